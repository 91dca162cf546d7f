# Oscillator bench CPU time

## Symptom

The oscillator bench takes about 280 CPU seconds a corner with 10 ns runs (cpu_s of `signoff sim signoff/risinj.toml osc --corner C`: 283, 261 and 305 s at tt, ss_hot and ff_cold, commit 49f3d33), against a budget of about one CPU minute. It runs 40 transients, one for each band at five control voltages, at about 0.7 CPU s per simulated ns.

## Cause

Each run needs its settling. The varactor gate and well nodes sit behind 20 kΩ and 10 kΩ bias resistors, and the large-signal swing moves their mean voltage for several nanoseconds after the operating point. At tt, the frequency over 4 to 8 ns is still about 1.5 MHz above that over 6 to 10 ns, and over 2.5 to 6.5 ns it is 3 to 6 MHz above that over 4 to 10 ns.

The window of 4 to 10 ns also held two trk strobes (at 5 and 9 ns) where the 250 MHz rate gives one and a half. Each strobe loads the tank with the sampler's hold capacitors, and a 2 ns piece with a strobe reads about 7 MHz below one without.

## Attempts

- KLU as the linear solver cut the analysis time of one run by 27% (6.4 s against 8.8 s at tt), but at ss_hot 3 of the 40 runs stopped at the first time step ("Timestep too small", node band0 or inj_g). The same runs pass with the default solver, so the bench keeps it.
- A window of 1.5 to 5 ns read 6 to 15 MHz above the window of 4 to 10 ns.
- The bench now measures over 4 to 8 ns, one strobe period, which removes the strobe bias and a fifth of the time: cpu_s is 248, 230 and 266 s at tt, ss_hot and ff_cold (commit 839b450). Kvco at tt and ss_hot moved by about 2% against the 10 ns runs, which is the size of the settling error that remains.

## Status

Not fixed. The remaining route is fewer runs: the ±0.42 V points are needed only at the two bands that end the coverage and at the band nearest 4 GHz, which would take the bench to 28 runs, still over the budget.
