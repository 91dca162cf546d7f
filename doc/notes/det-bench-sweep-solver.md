# Detector bench pump sweep on KLU

## Symptom

In the CI runs on commits 91e5f70 and 575794a, mismatch sample 27 of the det bench at tt never finished. It stayed in the pump's DC sweep until the sign-off's 30-minute time-out, and the offset_mismatch row read "gave no value" for it.

## Cause

Sample 27 was run alone: the tt header of a mismatch run with its seed set to 27 (signoff numbers sample n with seed n at --seed 0), the cells of the same run folder, and `python3 benches/det.py` with the SIGNOFF_ variables that signoff sets, on commit 575794a with the solver bounds of the design note on the bench runs' solver bounds. It then stopped after 48 CPU s instead of running on. The sweep's first point (−0.16 V) failed plain Newton, gmin stepping of 100 steps and source stepping, which is where ngspice had fallen back on its transient operating point before. That fallback is a transient of 10 µs with the sources held, whose step ngspice cuts by 8 at every failed Newton solve, so with KLU failing it crawls. The nodes that did not converge were the tracking transconductor's din, op and on in cpump.

The sweep's points were then solved one at a time on copies of that deck, without the main run, with the held nodes forced at the run's held common mode (0.7625 V).

| solver | points of 17 solved from a cold start | sweeps from 0 V, each point from the last |
|---|---|---|
| KLU (the deck's `.option method=trap klu`) | 10 | up to +0.16 V runs through, down fails at −0.02 V |
| Sparse 1.3 | 17 (3 of them by source stepping after gmin stepping failed) | both run through |

With KLU a point fails even when it starts from the solution 20 mV away, so the failure follows the linear solver, not the circuit. The currents that both solvers find agree to within 10 pA.

The seven runs of the design note on the detector bench's CPU time that fell back on the transient operating point, and needed 100 gmin steps, were very likely the same failure.

## Operating point of the deck

With the fallback switched off, the 30-sample run at tt (`signoff sim signoff/risinj.toml det --corner tt --samples 30 -j 2` on commit 0338893) stopped in sample 18 at the deck's first operating point: Newton, gmin stepping and source stepping all failed on KLU. The same operating point on Sparse 1.3 converges by plain Newton. With the default fallback, an `op` of that deck on KLU was still in its transient operating point after 598 CPU s, when it was stopped, so the CI run's sample 18 very likely spent that time too.

## Fix

The deck switches to Sparse 1.3 (`option sparse` in its .control section) for the pump sweep and the leakage point. The main transient keeps KLU, which is faster there. The 100 gmin steps stay, so the sweeps that converged before take the same path.

A deck whose operating point fails on KLU runs again on Sparse 1.3 throughout (`.option method=trap` without klu), and its first log is kept as det.klu.log. The model bench's detector run does the same. Every other run keeps KLU, so its figures are unchanged: tt, samples 1 and 2 read as on commit 575794a to every printed digit.

Sample 27, run alone as above on commit 0338893, runs through in 51 CPU s: offset_ps 0.05162, gm_us 1.739, pump_offset_ps 0.4704. Without the 100 gmin steps it also runs through, with every sweep current within 8 pA of the run with them.
Sample 18, run alone in the same way, fails on KLU and runs through on Sparse 1.3 in 78 CPU s, the failed attempt included: offset_ps −1.969, gm_us 1.537.

## Offset under mismatch

The 30 samples at tt, 29 from the run above and sample 18 from its own run, both with the bench of this note (schematic netlists of commit 575794a), give det.offset_ps a mean of −1.545 ps and a σ of 1.216 ps (sample standard deviation, as signoff takes it). Mean −3σ is −5.194 ps and mean +3σ +2.104 ps, so offset_mismatch is still not met. The extremes are sample 3 (−5.312 ps) and sample 6 (+1.080 ps).
