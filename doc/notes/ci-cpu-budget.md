# CI CPU time against the budget

## Symptom

`.ci/run` in a fresh clone of commit 575794a took 248.3 CPU minutes and 59.8 minutes wall on 8 cores, against a budget of 150 CPU minutes. Det sample 27 at tt ran into the sign-off's 30-minute time-out, and the other 29 samples took 2063 CPU s, 71 s each on average against about 50 s for a sample that solves every operating point (design note on the detector bench's CPU time).

## Cause

Apart from the lock bench, the largest waste was ngspice's transient operating point. It ran on KLU failures in the det deck (design note on the pump sweep) for up to the full time-out, and its cost lands in whichever sample hits it. The CI's CPU count does not include the timed-out sample, whose ngspice was stopped rather than waited for, so 248.3 minutes understates what the run spent by about 30 minutes.

## Changes

The fallback is off in every bench run except the noise budget's decks, where ten steps of 10 ns remain (design note on the solver bounds), and the det deck runs again on Sparse 1.3 where KLU fails its operating point. No bench's structure, time step or simulated time changed, so every other cost is as before.

## Figures

Each bench's own CPU print (cpu_s), in CPU s. "CI" is the run of 575794a; "before" is `signoff sim signoff/risinj.toml BENCH --corner C --samples 0 -j 1` on an export of 575794a on this machine; "after" is the same command on commit 489afd8, except det at tt and the 30 samples, which ran on commit 0338893, and sample 18, run alone on commit 8cf62a5. At most two ngspice runs went at once. The machine was shared with other runs throughout, so single figures scatter by about 10%.

| bench | corner | CI | before | after |
| --- | --- | --- | --- | --- |
| osc | tt, ss_hot, ff_cold | 122, 118, 131 | | 119.1, 115.1, 129.3 |
| det | tt | | 52.35 | 56.31 |
| det | ss_hot, ff_cold | | | 48.26, 52.73 |
| det, 30 samples at tt | | 2063 for 29, sample 27 stopped at 30 minutes | | 1591 for 29 (47 to 63 each), sample 18 78 |
| pump | tt, ss_hot, ff_cold | | | 94.7, 95.3, 88.9 |
| inj | tt, ss_hot, ff_cold | 351, 384, 343 | | 301, 347, 283.3 |
| model | tt | 423 | 461.4 | 364.4 |
| model | ss_hot, ff_cold | 419, 478 | | 379.4, 428.3 |
| pwr | tt | 946 | | 718.6 (logic run 593.6) |

The "after" runs are `signoff sim signoff/risinj.toml BENCH --corner CORNERS --samples 0` with -j 2 for osc, det and pump and -j 1 for the others, and the 30 samples `--samples 30 -j 2`. Every row figure they print equals the README's to its printed digits: coverage 3.726 to 4.225, 3.654 to 4.199 and 3.808 to 4.265 GHz, overlap 20.33, 14.33 and 46.26%, offset −1.513, −2.735 and −0.9484 ps, spur −32.88, −32.0 and −36.01 dBc, jitter 215.52, 192.41 and 213.88 fs, track_bw 156.55, 123.9 and 243.65 kHz, and power 13.6361 mW. The lock and logic benches were not run here, and the tune bench only on the schematic (`signoff sim signoff/tank_tune.toml tune --corner tt,ss_hot,ff_cold --schematic --samples 0 -j 2`, which ran through at every corner in 22 to 29 CPU s a corner), because the drawn block was not built in this worktree.

No bench was made faster for a run that converges, and the spread between the before and after figures of the model bench at tt (461.4 and 364.4 s, the same runs) is the load of other runs on the machine. The samples and corners run as before, and the gain is in runs that no longer wait on the fallback: the stopped sample (1800 s) and, most likely, part of the CI's average of 71 s a sample.

## Estimate of the whole CI

With the lock bench at about 1500 s a corner, the benches above at the figures of this note, the planted faults rerunning det (about 55 s a corner) and model (about 420 s a corner) at every corner, and about 600 s for the pump, tune and logic benches and the builds, CI comes to about 11,600 CPU s, or 194 CPU minutes. That is still 44 minutes over the budget. The model bench is the largest remaining item after the lock bench (about 2500 s with its fault reruns: per corner about 100 s of free-running runs, 85 to 100 s of block runs, whose det deck alone takes about 50 s, 50 to 70 s for the injection curve, 45 to 50 s of Python for the loop model's ramp, and 90 to 140 s for the noise budget), followed by the 30 det samples (about 1670 s).

## After the bench cuts on the short-gate cells

The det bench now runs three cycles a phase point, and the model bench runs the loop model's tracking cycle in C and reads the oscillator's impulse sensitivity from 12 kicks (design notes on the detector bench's and the model bench's CPU time). The power bench was not changed (design note on the power bench's CPU time), nor were the osc, inj, pump, tune and logic benches. Each bench's own cpu_s, in CPU s, from the runs named in those notes:

| bench | runs in CI | before (9575fe8) | after (b47dfec) |
| --- | --- | --- | --- |
| det, tt, ss_hot, ff_cold | 3 | 48.6, 45.5, 53.8 | 37.4, 34.4, 44.7 |
| det, 30 samples at tt | 30 | 1400 in all | 1241 in all |
| det under strobe_pmos_width | 3 | the patch did not apply | 43.2, 36.2, 46.1 |
| model, tt, ss_hot | 2, and 2 under track_mirror_ratio | 345.0, 364.3 | 325.8, 301.8 |
| model, ff_cold | 1, and 1 under track_mirror_ratio | stops in its correction-curve fit, not printed | the same |
| pwr, tt | 1 | 677.5 | unchanged |

With the lock bench at 1200 CPU s a corner (3600 s), osc at 360 s, inj at 947 s (design note on the short track gate), pump, tune, logic, the builds and the tests at about 600 s, the failing model run at ff_cold taken at about 215 s (its free-running, block and curve parts at the other corners), and the figures above, CI comes to about 9,730 CPU s before and 9,350 CPU s after these changes, that is 162 and 156 CPU minutes. The det runs under the fault are counted at the det bench's corner figures in the "before" sum. That is still over the 150-minute budget. The largest items left are the lock bench, the 30 det samples and the model bench's measurement runs, and the inj bench was not cut.

## Det bench on the pump's input stage

The det bench's main run now carries cpump's input stage alone, and the pump's sweep runs on the whole deck in a run of its own. The polarity latch now starts low, which moves det.offset_ps at ss_hot from +0.9779 to +0.8043 ps and three of the 30 samples at tt by +0.07 to +0.13 ps. Every other offset is as before within 0.01 ps, and every verdict is unchanged (design notes on the detector bench's CPU time and on the polarity latch at the start, with the commands and commits of the runs).

| det runs in CI | CI of f619767 | after, 683c69b |
|---|---|---|
| tt, ss_hot, ff_cold | 45.88, 42.67, 54.13 | 30.19 to 40.15, 26.67 to 29.13, 33.27 to 36.30 |
| 30 samples at tt, in all | 1376.8 | 1065.6 |
| strobe_pmos_width at tt and ff_cold | 52.23, 54.56 | 34.22, 42.89 |

The "after" runs shared the machine with other work. Runs of the old and new bench made one after the other took 0.80, 0.64 and 0.78 of the old CPU at tt, ss_hot and ff_cold. At those ratios the det bench's 36 runs in CI come to about 1,320 CPU s against about 1,670 (the fault run at ss_hot, which stops on its settling check and prints no CPU, taken at 45 s), which saves about 6 CPU minutes. A run still takes about 30 CPU s at tt, against 15 s in the plan.

## Injection bench on f619767

The inj bench took 286, 275 and 314 CPU s at tt, ss_hot and ff_cold in the CI run of f619767, and the locked runs take about 80% of it. From commit f0d6106 the first probe runs as long as a point and serves as the lowest point, which takes 40 ns of the 645 ns simulated at each corner (design note on the injection bench's CPU time). `signoff sim signoff/risinj.toml inj --corner C --samples 0 -j 1` on commits f619767 and f0d6106, back to back at each corner on this machine, gives:

| corner | before (CPU s) | after (CPU s) | time points before | time points after |
|---|---|---|---|---|
| tt | 275.8 | 245.6 | 115,000 | 106,874 |
| ss_hot | 244.7 | 237.0 | 114,986 | 106,863 |
| ff_cold | 280.2 | 261.9 | 117,176 | 109,028 |

The balances repeat the CI run's to 0.0012 MHz, the spur to 0.16 dB, and β to every printed digit. The goal of 180 CPU s a corner was not reached. Each locked run reads a held voltage that still settles, and the balances move by 0.05 to 0.1 MHz for each settling cycle removed, while 180 CPU s needs about ten fewer in each of the five locked runs (design note on the injection bench's held-voltage settling). The other benches and the whole CI were not run on f0d6106.

## Model bench on commit f619767

CI ran the model bench at 299, 287 and 340 CPU s at tt, ss_hot and ff_cold, and again at each under the planted tracking-mirror fault, about 1850 CPU s in all. Since commit 0a23c10 its detector deck and correction-curve runs converge on 1 nA and 0.1 mV, and its PFD current is averaged over two cycles after one (design note on the model bench's CPU time). Each corner, run before (an export of f619767) and after (dc1b906) one after the other with `signoff sim signoff/risinj.toml model --corner C --samples 0 -j 1`:

| corner | CI cpu_s | before | after | changed parts before | changed parts after |
| --- | --- | --- | --- | --- | --- |
| tt | 299.4 | 258.9 | 246.2 | 105.4 | 95.0 |
| ss_hot | 286.6 | 255.2 | 244.2 | 99.7 | 92.4 |
| ff_cold | 340.2 | 300.6 | 293.4 | 119.5 | 103.5 |

The changed parts are cpu_blocks_s and cpu_curve_s. Every figure that a row judges stayed within 0.64% of f619767's (handover_settle_us at ff_cold), and every verdict is as before. Under the fault (the patch applied to exports of f619767 and 0a23c10, `make netlists`, the same command) track_bw read 112.66, 94.907 and 147.67 kHz before and 112.86, 95.061 and 147.60 kHz after, so the row still fails at tt and ss_hot.

The saving is about 12 CPU s a run, some 70 CPU s of CI, well short of the 150 CPU s a corner aimed at. handover_settle_us moves by 2% for 15 fs of the switch pull at tt, which holds the free-running runs, the injection run and the detector deck to what they simulate today (design note on the handover's settling as a threshold figure). `.ci/run` was not run.

## CI on 40e9976

Two more cuts went in with the bench cuts above. The power bench's logic deck runs on KLU, which ran it in 153.6 CPU s against 325.5 on Sparse 1.3 (`signoff sim signoff/risinj.toml pwr --corner tt --samples 0 -j 1` on 6966aad against the CI run of f619767). Sparse 1.3 is run when KLU fails, because KLU once stalled at the deck's first reference edge. The two solvers start ref_div4 in different phases, so the logic's window holds 0.0888 mW instead of 0.1046 and total_mw reads 13.902 instead of 13.918 mW. The lock bench's beat runs walk once through the tank's phase in eight strobes instead of sixteen (design note on the settling acquisition in phase).

`.ci/run` in a fresh clone of 40e9976 with an empty HOME took 155.4 CPU minutes and 36.9 minutes wall on 8 cores, every part of every bench run. Each bench's own CPU print, in CPU s:

| bench | f619767 (CI) | 40e9976 (CI) |
| --- | --- | --- |
| lock, tt, ss_hot, ff_cold | 1907, 1862, 2500 | 1446, 1348, 1736 |
| det, tt, ss_hot, ff_cold | 45.9, 42.7, 54.1 | 38.0, 34.1, 39.7 |
| det, 30 samples at tt | 1377 | 991 |
| model, tt, ss_hot, ff_cold | 299, 287, 340 | 282, 274, 323 |
| inj, tt, ss_hot, ff_cold | 286, 275, 314 | 276, 264, 274 |
| osc, tt, ss_hot, ff_cold | 131, 127, 143 | 138, 127, 142 |
| pwr, tt | 506 | 297 |
| logic | 34 | 29 |
| model under track_mirror_ratio, three corners | not read | 851 |
| det under strobe_pmos_width, tt and ff_cold | not read | 83 |

Part of the fall from f619767 is the machine's load. That run shared the machine with other work in its last ten minutes, and the same decks scatter by 10 to 25% with load. The lock bench at ff_cold also found its operating points on the first start in three runs that needed the sixth on f619767, because its settled control moved by 1.6 mV.

Every verdict stayed as it was. The lock bench passes every part at tt, misses the settling injection at ss_hot, and misses both settling runs and both ten-cycle injection runs at ff_cold, as on f619767. The figures that moved are det.offset_ps at ss_hot (+0.98 to +0.80 ps, the latch's start), the spur at ss_hot and ff_cold (−45.83 to −45.91 and −45.99 dBc), and the 30 samples' mean −3σ (−3.028 to −3.016 ps).

The budget is still missed by 5.4 CPU minutes. The runs left read held voltages and thresholds that still settle, so a shorter run moves a met row (design notes on the injection bench's held settling, on the det bench's CPU time and on the handover's settling as a threshold figure). Two cuts with no such effect were tried and not kept: a relative tolerance of 2e-3 in a ten-cycle deck injection run cut its Newton iterations by 3% only, and maximum steps of 100 and 200 ps in the settling acquisition in phase moved its PFD offset by 1.3 ps.
