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

## Settling of the held voltage

The bench at commit b0f90fa was run on the schematic netlists with `signoff sim signoff/risinj.toml inj --corner tt,ss_hot,ff_cold --samples 0 -j 3 --out build/inj_0`, with PARALLEL set to 1 for that run only, so that no more than three decks ran at once. Every deck is simulated on its own, so PARALLEL does not change the figures. The machine was shared with other runs (load above 8 on 8 cores), so the cpu_s readings are higher than the single-corner readings above.

| corner | band | runs | simulated time (ns) | cpu_s | β | balance_mhz_rise | balance_mhz_fall | spur_dbc |
|---|---|---|---|---|---|---|---|---|
| tt | 4 | 11 | 645 | 422.1 | 0.291 | +0.265 | +0.551 | −44.68 |
| ss_hot | 5 | 11 | 644 | 403.8 | 0.248 | +0.510 | +0.101 | −45.76 |
| ff_cold | 3 | 12 | 655 | 458.4 | 0.287 | −0.066 | −0.089 | −45.88 |

Each tt deck of that run was then timed in a copy of its folder with `/usr/bin/time ngspice -b`, three at a time on the same shared machine.

| run | simulated time (ns) | CPU (s) |
|---|---|---|
| free-running, bands 3 and 4 at zero control and band 4 at 0.15 V | 3 × 10 | 6.5, 7.3, 6.5 |
| strobes | 19 | 10.4 |
| probe | 67.5 | 34.7 |
| lock0, lock2 (−1.5 and +2 MHz) | 2 × 99.5 | 60.7, 65.0 |
| lock1, centre with both reference steps | 136.0 | 82.3 |
| other0, other1 (other lock state) | 2 × 83.6 | 47.3, 49.2 |
| pump | 2 × 13 | 8.6 |
| sum | 644.5 | 378.4 |

The locked runs take 304 CPU s of the 378, at about 0.6 CPU s per simulated ns on the loaded machine.

No corner needed an extension run, and every corner held lock on its first probe. The five locked runs take 502 ns of the 645 ns at tt, and their 16 settling cycles with the start-up before the first edge take 335 ns of that.

The held voltage has not settled when the window opens. Over the window it still moves at every point, fastest at the points far from the balance, while the timing error moves by less than 0.8 ps.

| corner | lock0 | lock1 | lock2 | other0 | other1 |
|---|---|---|---|---|---|
| tt | −1.1 | −2.3 | −5.0 | +0.2 | −4.5 |
| ss_hot | −3.2 | −5.0 | −8.0 | −1.4 | −6.6 |
| ff_cold | +0.5 | −0.9 | −4.1 | −0.6 | −6.3 |

The table gives the mean change of the held voltage per reference cycle (mV) across each run's window (cycles 16 to 23, or 16 to 19 for the other lock state).

A shorter settling count was read from the same waves, because a locked run with fewer cycles is identical to the longer one up to its end. The bench's own locked_figures, state_balance and spur_at_offsets were applied to each run with the window moved earlier. The centre point was read from lock1 before its reference steps. At 16 cycles this reading repeats the bench's figures to every printed digit. β cannot be read this way, because its steps would move with the window.

| settling cycles | tt rise / fall (MHz) | tt spur (dBc) | ss_hot rise / fall (MHz) | ss_hot spur (dBc) | ff_cold rise / fall (MHz) | ff_cold spur (dBc) |
|---|---|---|---|---|---|---|
| 16 | +0.265 / +0.551 | −44.68 | +0.510 / +0.101 | −45.76 | −0.066 / −0.089 | −45.88 |
| 15 | +0.306 / +0.604 | −44.42 | +0.613 / +0.174 | −45.35 | −0.011 / −0.074 | −45.96 |
| 14 | +0.355 / +0.667 | −44.13 | +0.729 / +0.259 | −44.93 | +0.056 / −0.054 | −46.07 |
| 12 | +0.484 / +0.833 | −43.44 | +1.016 / +0.471 | not placed | +0.235 / +0.002 | −46.35 |

Each settling cycle removed is 4 ns in each of the five locked runs, 9 to 12 CPU s a corner at 0.45 to 0.6 CPU s per ns. It moves the ss_hot rise balance by about 0.1 MHz, which has 0.49 MHz to its limit, and at 12 cycles that balance fails and the −3 ps held voltage (−40.8 mV) falls outside the points at ss_hot (−37.8 to 136.5 mV), so the spur cannot be placed. The settling count therefore stays at 16. By the same trend the balances at 16 cycles are still moving by 0.015 to 0.1 MHz a cycle, all toward lower values. Longer runs were not made, so the settled balances are not known.

Ending the strobe run at its last strobe plus the fit span would save under 2 ns (about 1 CPU s), and was not made. The bench therefore stays well above 200 CPU s a corner, because every deck that costs more than a few seconds sets a figure through its settling, window or end.
