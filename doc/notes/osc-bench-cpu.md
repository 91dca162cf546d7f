# Oscillator bench CPU time

## Symptom

The oscillator bench takes about 300 CPU seconds a corner (cpu_s of `signoff sim signoff/risinj.toml osc --corner C`: 283, 261 and 305 s at tt, ss_hot and ff_cold with the 7.5 nH tank, commit 49f3d33), five times the budget of one CPU minute. It runs 40 transients of 10 ns, one for each band at five control voltages, at about 0.9 CPU s per simulated ns.

## Cause

Each run needs its 4 ns of settling. The varactor gate and well nodes sit behind 20 kΩ and 10 kΩ bias resistors, and the large-signal swing moves their mean voltage over a few nanoseconds after the operating point. Measured over 1.5 to 5 ns instead of 4 to 10 ns, the frequency reads 6 to 15 MHz high (tt, ss_hot and ff_cold, at the coverage ends and at the band nearest 4 GHz), which is more than a tenth of a band step.

## Attempts

- KLU as the linear solver cut the analysis time of one run by 27% (6.4 s against 8.8 s at tt), but at ss_hot 3 of the 40 runs stopped at the first time step ("Timestep too small", node band0 or inj_g). The same runs pass with the default solver, so the bench keeps it.
- A shorter window, above, gives a biased frequency.

## Status

Not fixed. The remaining route is fewer runs: the ±0.42 V points are needed only at the two bands that end the coverage and at the band nearest 4 GHz, which would take the bench to 28 runs, about 210 CPU seconds, still over the budget.
