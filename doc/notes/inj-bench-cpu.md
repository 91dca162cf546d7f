# Injection bench CPU time

The injection bench costs about 300 CPU seconds a corner. Nearly all of it is transient time on the loaded oscillator at the 5 ps maximum step, and most of that is settling under injection that the figures depend on.

## Where the time goes

Each deck of the tt run of `signoff sim signoff/risinj.toml inj --corner tt --samples 0 -j 1` on commit 0bb82a7 (schematic netlists) was timed alone with `/usr/bin/time ngspice -b inj.sp` in a copy of its run folder. The machine was shared with other runs, so single timings scatter by about 10%.

| run | simulated time (ns) | CPU (s) |
|---|---|---|
| free-running, bands 5, 4 and 2 at zero control and band 5 at 0.15 V | 4 × 10 | 5.3 to 5.9 each, 22.3 in all |
| probe of the injected centre, 16 cycles | 67.5 | 31.8 |
| locked, −1.5, +2 and +4 MHz (24 cycles) | 3 × 99.5 | 43.7, 44.0, 40.9 |
| locked at the centre with both reference steps (34 cycles) | 139.5 | 66.8 |
| extension at +5.8 MHz | 99.5 | 40.0 |
| sum | 644.9 | 290 (cpu_s of the bench run 310.1) |

A deck costs 1.6 s before its transient starts (parsing and subcircuit expansion, with 0.1 s for the operating point) and about 0.45 CPU s per simulated ns after it. The step is held at 5 ps throughout (6104 points over 30 ns, none rejected), with 3.7 Newton iterations a point. Device evaluation takes 71% of the analysis time, factorisation 10% and the solve 3%.

By simulated time at tt, the start-up and 16 settling cycles of the five locked runs take 52%, their spectrum windows 25%, the probe 10%, the reference steps 6% and the free-running runs 6%. The extension runs vary with the corner (one at tt, two at ss_hot, none at ff_cold).

## Changes

The band nearest 4 GHz is found with walk_band from band 4, as in the detector bench, instead of search_band from bands 2 and 5. The walk stops once two adjacent bands straddle 4 GHz, so it runs 2, 3 and 2 bands at tt, ss_hot and ff_cold where the search ran 3, 3 and 4. Only the chosen band's run feeds the figures, and the chosen band is the same.

The centre run with the reference steps reads nothing after the error at its last pulse, so it now ends 1 ns after that pulse's reference edge instead of 0.5 ns after one more edge. Its pulse falls 0.42, 0.53 and 0.66 ns after the edge at ff_cold, tt and ss_hot.

| corner | runs | simulated time (ns) | cpu_s, 0bb82a7 | cpu_s, 7484849 |
|---|---|---|---|---|
| tt | 10 to 9 | 644.9 to 631.4 | 310.1 | 292.0 |
| ss_hot | 11 | 744.3 to 740.8 | 330.1 | 330.5 |
| ff_cold | 10 to 8 | 555.3 to 531.8 | 258.7 | 252.4 |

From the cost per deck and per ns above, the saving is about 8, 2 and 14 CPU s at tt, ss_hot and ff_cold, which is within the scatter of single cpu_s readings on a shared machine. Every other figure the bench prints is unchanged to its four printed digits at all three corners, and every waveform is identical to the old one up to the new end of its run.

## Probe run end at ff_cold

### Symptom

With the probe run ended 1 ns after its sixteenth edge as well, tt and ss_hot were unchanged but ff_cold moved: control_v from 0.1282 to 0.1283 V, injection_shift_mhz from −0.1106 to −0.1263, detune1_mhz from 0.0703 to 0.0850 and beta from 0.2651 to 0.2650.

### Cause

The probe reads its detuning and lock test from its last four pulses. Its run ends 0.5 ns after a seventeenth edge, and at ff_cold that edge's pulse falls 0.42 ns after the edge, so the old probe counted 17 pulses there and 16 at tt and ss_hot. Ending the run early took the ff_cold reading one cycle back.

### Fix

The probe run keeps its old end. The corner-dependent extra cycle remains in the probe at ff_cold, because removing it moves that corner's figures.

## What was not cut

- Settling cycles, spectrum cycles, step cycles, the start of the reference at 3 ns and the free-running windows set the figures and stay as they are.
- The 5 ps step stays, because trap integration slows the tank by about 5 MHz at 5 ps and the shift grows with the square of the step (behav-trap-step.md). A longer step moves the control and every point.
- RELTOL of 2e-3 cut the Newton iterations of a 30 ns locked run by only 3% (22505 to 21864), so the solver tolerances stay at their defaults. KLU is already in use.
- Saving only the probed vectors (`save`) left the waveforms identical but did not reduce the CPU time.
- The points of the lock state and the extension runs set the spur and the printed points, so none is dropped or moved.
