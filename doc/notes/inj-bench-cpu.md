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

The probe run kept its old end, because removing the extra cycle moved the ff_cold figures. Commit 579c9d2 ends the probe 1 ns after its tenth edge at every corner and reads exactly ten pulses (see Probe of ten cycles).

## What was not cut

- Settling cycles, spectrum cycles, step cycles, the start of the reference at 3 ns and the free-running windows set the figures and stay as they are. The windows were later shortened about the same centre (see Windows of the locked runs).
- The 5 ps step stays, because trap integration slows the tank by about 5 MHz at 5 ps and the shift grows with the square of the step (behav-trap-step.md). A longer step moves the control and every point.
- RELTOL of 2e-3 cut the Newton iterations of a 30 ns locked run by only 3% (22505 to 21864), so RELTOL stays at its default. KLU is already in use. ABSTOL and VNTOL were raised later (see Solver tolerances).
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

Each settling cycle removed is 4 ns in each of the five locked runs, 9 to 12 CPU s a corner at 0.45 to 0.6 CPU s per ns. It moves the ss_hot rise balance by about 0.1 MHz, which has 0.49 MHz to its limit, and at 12 cycles that balance fails and the −3 ps held voltage (−40.8 mV) falls outside the points at ss_hot (−37.8 to 136.5 mV), so the spur cannot be placed. The settling count therefore stays at 16. By the same trend the balances at 16 cycles are still moving by 0.015 to 0.1 MHz a cycle, all toward lower values. Longer runs were not made then. Runs of 60 cycles at tt were made later (design note on the injection bench's held-voltage settling).

Ending the strobe run at its last strobe plus the fit span would save under 2 ns (about 1 CPU s), and was not made. The bench therefore stays well above 200 CPU s a corner, because every deck that costs more than a few seconds sets a figure through its settling, window or end.

## Profile of the tt run on c380d9e

The decks of `signoff sim signoff/risinj.toml inj --corner tt --samples 0 -j 1` on commit c380d9e (schematic netlists) were run again in a copy of the run folder with `rusage all` added, two at a time. The machine carried a load of 5 to 7 on its 8 cores from other runs, so the CPU column is high against the bench's own cpu_s of 346.5 and 385.7 in two runs of the same commit. The Newton iterations do not depend on the load.

| run | simulated time (ns) | time points | Newton iterations | CPU (s) | figures it feeds |
|---|---|---|---|---|---|
| free_b4_z | 10 | 2044 | 7481 | 7.2 | band, control estimate, reference placement |
| free_b3_z | 10 | 2044 | 7447 | 10.6 | band |
| free_b4_p | 10 | 2044 | 7371 | 7.9 | kvco_mhz_per_v, reference placement against the control |
| strobes | 19 | 3868 | 14245 | 11.9 | tank_delay_ps and its range |
| probe0 | 67.5 | 13710 | 50864 | 52.2 | control_v, injection_shift_mhz, probe_runs, the control of every locked run |
| lock0, lock2 | 99.5 each | 20206, 20205 | 74786, 75138 | 66.9, 72.0 | their point, slope_mv_per_ps, detune_mhz_per_ps, spur_dbc and its two sides, the balance of the points' lock state |
| lock1 | 136 | 27614 | 102415 | 91.3 | as lock0, and beta, beta_up, beta_down, held_cm_v |
| other0, other1 | 83.6 each | 16983, 16982 | 63232, 63251 | 58.1, 51.9 | their point (other_*) and the balance of the other lock state |
| pump | 2 × 13 | 2 × 690 | | 10.2 | trk_gm_ns, loop_sense |

The five locked runs take 81% of the iterations, and their start and settling before the window take about two thirds of their simulated time. The held voltage is read while it still settles, so every run that feeds a balance has to repeat the same settling from time zero.

## Cuts on 579c9d2

### Probe of ten cycles

The probe ends 1 ns after its tenth reference edge and reads exactly ten pulses. Its detuning is read from the drift after pulses 7 to 9 and its lock test from the errors at pulses 7 to 10. The readings below cut the 579c9d2 probe run of each corner after each count of pulses. The last column is from the c380d9e runs, whose probe ended after 16 pulses at tt and ss_hot and 17 at ff_cold.

| corner | 8 pulses | 9 pulses | 10 pulses | 16 or 17 pulses |
|---|---|---|---|---|
| tt, detuning (MHz) and largest error change (ps) | −1.291, 1.19 | −1.313, 0.79 | −1.323, 0.54 | −1.329, 0.09 |
| ss_hot | −2.134, 1.52 | −2.210, 1.04 | −2.252, 0.72 | −2.295, 0.15 |
| ff_cold | −1.292, 0.94 | −1.306, 0.61 | −1.311, 0.41 | −1.299, 0.04 |

At eight pulses the ss_hot probe fails the lock test (1.5 ps a cycle) and a second probe would run, so the probe stops at ten. The centre moves by at most 0.043 MHz, which moves every point with it.

### Windows of the locked runs

The points read their held voltage, offset and detuning over cycles 18 to 21 instead of 16 to 23, and the other lock state over cycles 17 and 18 instead of 16 to 19. Each window keeps the middle of the old one, so the mean of a held voltage that still drifts changes only by the curvature of its decay. The spectrum of four cycles uses a Hann window, whose main lobe reaches two bins from the carrier against four for the Blackman-Harris window of the eight-cycle spectrum. Read from the c380d9e waves at tt, the short windows give balance_mhz_fall and balance_mhz_rise of +0.5385 and +0.2626 MHz against +0.5505 and +0.265 MHz and a spur of −44.75 against −44.68 dBc. The spur at each point changes by at most 0.01 dB. The reference steps of the centre run follow the shorter window, from cycle 22 on.

### Other lock state in the point's deck

Each run of the other lock state has the control of one point, so it runs after that point in the same ngspice process. `reset` restores the circuit to its start, and `alter` sets the reference of the second run. A second 8 ns run made this way is identical, sample by sample, to the same run in a deck of its own. Two 8 ns runs in one deck took 9.7 CPU s against 5.7 s for one, so each shared run saves about 1.8 CPU s of netlist parsing and expansion.

### Solver tolerances

The bench's own decks set ABSTOL to 1 nA and VNTOL to 0.1 mV (ngspice's defaults are 1 pA and 1 µV). RELTOL stays at 1e-3. The deck that the model bench takes from this bench keeps the defaults. On the first 25 ns of the c380d9e lock0 deck at tt, the tolerances took the Newton iterations from 18803 to 16673 and the CPU time from 15.6 and 15.5 s to 14.2 and 13.6 s (two pairs run side by side). The timing errors at the six pulses moved by at most 0.06 ps and the held voltage by 0.13 mV. Other settings of the same deck are below.

| ABSTOL, VNTOL, RELTOL | Newton iterations | largest error change (ps) | held voltage change at 25 ns (mV) |
|---|---|---|---|
| 1e-12, 1e-6, 1e-3 | 18803 | | |
| 1e-10, 1e-5, 1e-3 | 17746 | 0.017 | 0.06 |
| 1e-10, 1e-5, 2e-3 | 17272 | 0.042 | 0.07 |
| 1e-9, 1e-4, 1e-3 | 16673 | 0.057 | 0.13 |
| 1e-9, 1e-4, 3e-3 | 16209 | 0.070 | 0.31 |

### Lock check of the locked runs

A short window alone would let a slow slip pass the lock check (3 ps a cycle moves the error by 3 ps over two cycles, against WINDOW_DRIFT of 8 ps). Commit fb5daec therefore checks the error over twice the window, the cycles 14 to 21 for the points and 15 to 18 for the other lock state, and prints that span's drift as drift0_ps to drift2_ps. Its runs repeat every figure of 579c9d2 except the drifts, which read 0.219, 0.319 and 0.6074 ps at tt, 0.4622, 0.6139 and 1.079 ps at ss_hot, and 0.09437, 0.2028 and 0.6561 ps at ff_cold.

### CPU by part

The bench prints the CPU of its free-running runs, probes, locked runs, extension runs and pump run (cpu_free_s, cpu_probe_s, cpu_lock_s, cpu_extra_s, cpu_pump_s) beside cpu_s.

## Figures before and after

"Before" is `signoff sim signoff/risinj.toml inj --corner C --samples 0 -j 1` on commit c380d9e, "after" the same command on commit 579c9d2, both on the schematic netlists. At each corner the runs of the two commits went back to back (at tt the second run of c380d9e), with a load of 5 to 7 on the machine's 8 cores. The two tt runs of c380d9e agree to every printed digit.

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| spur_dbc | −44.68 | −44.74 | −45.76 | −45.83 | −45.88 | −45.83 |
| spur_plus3_dbc | −53.28 | −53.15 | −56.07 | −55.67 | −45.88 | −45.83 |
| spur_minus3_dbc | −44.68 | −44.74 | −45.76 | −45.83 | −48.86 | −48.96 |
| balance_mhz_fall | 0.5505 | 0.5403 | 0.1006 | 0.09386 | −0.0893 | −0.09733 |
| balance_mhz_rise | 0.265 | 0.2667 | 0.5098 | 0.4872 | −0.06646 | −0.07261 |
| beta | 0.2913 | 0.2921 | 0.2483 | 0.2489 | 0.2866 | 0.2869 |
| beta_up | 0.2518 | 0.2544 | 0.2131 | 0.2159 | 0.2364 | 0.2367 |
| beta_down | 0.3307 | 0.3299 | 0.2836 | 0.2818 | 0.3369 | 0.337 |
| slope_mv_per_ps | 16.78 | 16.83 | 14.86 | 14.9 | 17.41 | 17.45 |
| detune_mhz_per_ps | −0.2947 | −0.2941 | −0.2469 | −0.2467 | −0.2881 | −0.2876 |
| band | 4 | 4 | 5 | 5 | 3 | 3 |
| kvco_mhz_per_v | 131.2 | 131.2 | 151.8 | 151.8 | 142.9 | 142.9 |
| trk_gm_ns | 2054 | 2054 | 1937 | 1937 | 2365 | 2365 |
| held_cm_v | 0.6642 | 0.6642 | 0.5909 | 0.5908 | 0.748 | 0.7482 |
| loop_sense | 1 | 1 | 1 | 1 | 1 | 1 |
| control_v | −0.01944 | −0.0195 | −0.04378 | −0.04406 | −0.1002 | −0.1002 |
| probe_runs | 1 | 1 | 1 | 1 | 1 | 1 |
| injection_shift_mhz | −1.329 | −1.323 | −2.295 | −2.252 | −1.299 | −1.311 |
| detune0_mhz | −1.485 | −1.486 | −1.545 | −1.577 | −1.502 | −1.498 |
| offset0_ps | 6.891 | 6.897 | 8.421 | 8.54 | 5.804 | 5.778 |
| held0_mv | 110.6 | 110.6 | 122.1 | 123.3 | 74.26 | 73.77 |
| spur0_dbc | −43.63 | −43.62 | −43.08 | −42.9 | −43.62 | −43.64 |
| drift0_ps | 0.1572 | 0.06515 | 0.336 | 0.1359 | 0.07096 | 0.02715 |
| pol0 | 1 | 1 | 0 | 0 | 1 | 1 |
| detune1_mhz | −0.02231 | −0.02605 | −0.1695 | −0.2058 | 0.009474 | 0.01271 |
| offset1_ps | 2.105 | 2.107 | 2.921 | 3.033 | 0.9625 | 0.9401 |
| held1_mv | 34.48 | 34.27 | 41.6 | 42.58 | −5.192 | −5.798 |
| spur1_dbc | −59.94 | −59.87 | −57.3 | −56.5 | −58.88 | −58.92 |
| drift1_ps | 0.2292 | 0.09451 | 0.4595 | 0.188 | 0.1482 | 0.05921 |
| pol1 | 1 | 1 | 0 | 0 | 1 | 1 |
| detune2_mhz | 1.921 | 1.92 | 1.72 | 1.676 | 2.077 | 2.085 |
| offset2_ps | −4.645 | −4.666 | −4.794 | −4.645 | −6.564 | −6.622 |
| held2_mv | −82.48 | −83.49 | −74.08 | −73.05 | −140.4 | −141.9 |
| spur2_dbc | −42.31 | −42.32 | −43.81 | −44.04 | −41.69 | −41.67 |
| drift2_ps | 0.4462 | 0.1848 | 0.8484 | 0.3434 | 0.4801 | 0.1982 |
| pol2 | 1 | 1 | 0 | 0 | 1 | 1 |
| other_detune0_mhz | −1.49 | −1.492 | −1.537 | −1.57 | −1.504 | −1.5 |
| other_offset0_ps | 6.802 | 6.812 | 8.166 | 8.295 | 5.818 | 5.793 |
| other_held0_mv | 96.08 | 96.42 | 90.66 | 92.31 | 82.92 | 82.38 |
| other_pol0 | 0 | 0 | 1 | 1 | 0 | 0 |
| other_detune1_mhz | 1.917 | 1.917 | 1.714 | 1.669 | 2.075 | 2.084 |
| other_offset1_ps | −4.799 | −4.798 | −4.734 | −4.568 | −6.541 | −6.586 |
| other_held1_mv | −90.43 | −90.47 | −89.33 | −87.41 | −123.5 | −124.5 |
| other_pol1 | 0 | 0 | 1 | 1 | 0 | 0 |
| tank_delay_ps | 0.9272 | 0.9281 | 0.8243 | 0.8248 | 0.04446 | 0.0427 |
| tank_delay_min_ps | 0.7236 | 0.7238 | 0.5883 | 0.5889 | −0.1984 | −0.1987 |
| tank_delay_max_ps | 1.149 | 1.151 | 1.081 | 1.081 | 0.428 | 0.4246 |
| slope_rise_mv_per_ps | 16.08 | 16.1 | 14.86 | 14.9 | 16.7 | 16.71 |
| slope_fall_mv_per_ps | 16.78 | 16.83 | 13.95 | 13.97 | 17.41 | 17.45 |
| cpu_s | 346.5, 385.7 | 300.1 | 370.7 | 305.1 | 424.9 | 352.7 |
| cpu_free_s, cpu_probe_s, cpu_lock_s, cpu_pump_s | | 38.0, 23.6, 226.8, 11.6 | | 35.6, 20.5, 239.3, 9.7 | | 46.6, 28.1, 266.9, 11.1 |

The drifts in the table are the window's own on 579c9d2 (see Lock check of the locked runs). Every row is met before and after. The spur moves by at most 0.07 dB, the balances by at most 0.023 MHz (ss_hot, rising state) and β by at most 0.3%. The drift over the window falls because the window is shorter. No corner needed an extension run or a second probe.

## CPU

The bench's own cpu_s fell by 46 to 86 CPU s at tt (346.5 and 385.7 to 300.1), 66 at ss_hot and 72 at ff_cold, or 17 to 22%. The runs of the same command on commit dafb23d, whose decks equal those of 579c9d2, read 317.9, 271.3 and 339.3 s at tt, ss_hot and ff_cold (tt on fb5daec, the same bench), with every figure equal to 579c9d2's except the drifts. Those readings carry the load of other runs, so the work is also given as Newton iterations. The decks of the tt run on 579c9d2, run again with `rusage all` as in the profile above, took the following.

| deck | simulated time (ns) | time points | Newton iterations | CPU (s) |
|---|---|---|---|---|
| free_b4_z, free_b3_z, free_b4_p | 10 each | 2044 each | 6606, 6589, 6574 | 6.9, 7.5, 7.7 |
| free_strobes | 19 | 3868 | 12583 | 11.7 |
| probe0 | 40.0 | 8126 | 26642 | 20.8 |
| lock0 with other0 | 91.5 and 79.6 | 18582 and 16171 | 60666 and 52714 | 99.4 |
| lock1 | 128.0 | 25990 | 85317 | 68.7 |
| lock2 with other1 | 91.5 and 79.6 | 18581 and 16170 | 60734 and 52809 | 90.7 |

The ngspice decks of the tt run, the pump's apart, went from 11 to 8 processes, from 125,700 to 113,620 time points (−9.6%) and from 466,230 to 371,234 Newton iterations (−20.4%). The CI run on 000bb81 took 334.7 CPU s at tt, or about 0.65 ms an iteration once the pump run and the parsing of each deck are taken off. At that rate the saving is about 65 CPU s a corner, which is short of a 90 s cut.

## Candidates not taken

The figures below come from tt runs of the same command on working trees of c380d9e and 55e5f4c with each change.

- The strobes as a continuation of the oscillator gain's run (control 0.15 V), which is the same run up to 10 ns. At tt tank_delay_ps moved from 0.927 to 0.128 ps (range −0.32 to 0.82 ps), because the delay depends on where the tank's crossing falls against each strobe and the tank runs 20 MHz faster there. The strobes keep their own run at zero control.
- Four cycles for each reference step. At tt β moved by +1.1% (0.2944 against 0.2913, beta_down +1.4%) for about 8 ns of the centre run, which leaves little of the 2% that β may move.
- A probe of eight or nine pulses, for the lock test at ss_hot in the table above.
- Free-running runs ending at 8 ns. The oscillator gain read from 5 to 8 ns is 1 to 3% above the one read from 5 to 10 ns (132.7, 156.0 and 147.1 against 131.2, 151.8 and 142.9 MHz/V), and it sets the spacing of the points.
- A spectrum over two cycles with no window, centred like the others. The spur at the three tt points read 0.10, 0.45 and 0.25 dB from the four-cycle Hann reading.
- Fewer settling cycles. Each cycle moves a balance by up to 0.1 MHz (see Settling of the held voltage).

## Other lock state run without reset

### Symptom

With the other lock state run as a second `tran` in the point's deck, a tt run of the same command on a working tree of c380d9e moved other_held0_mv from 96.08 to 91.1 and other_held1_mv from −90.43 to −84.29, and balance_mhz_rise from 0.265 to 0.279. The same windows read from the c380d9e waves give 96.07 and −90.67 mV.

### Cause

A second `tran` in one ngspice process does not begin from the operating point. The tank started at 0.6963 V on tank_p, moving, against 0.6940 V at rest, so the run began from the first run's end.

### Fix

`reset` before the `alter` of the reference puts the circuit back to its start. The second run then matches a deck of its own in every sample.

## Where the time goes on f619767

The tt run of `signoff sim signoff/risinj.toml inj --corner tt --samples 0 -j 1` on commit f619767 (schematic) took 277.6 CPU s on this machine: 25.7 s of free-running runs, 19.4 s of probe, 225.0 s of locked runs with the other lock state, and 7.5 s of pump. The locked runs are 470 of the 645 ns simulated. A copy of the centre point's deck lengthened to 60 cycles, run with `rusage all`, shows why the CPU follows the simulated time so closely.

| quantity | value |
|---|---|
| time points (all at the 5 ps limit, none rejected) | 48,626 |
| Newton iterations a point | 3.28 |
| analysis time | 104.4 s |
| device load, factorisation, solve | 74.6, 10.9 and 3.4 s |
| equations | 1356 |
| transistors | 216 (pulse_gen 69, sampler 52, oscillator 27, cml_buf 15, bias 14, tank_buf 10, lpf 10) |

Every locked run reads a held voltage that is still settling, so its length sets the figures (design note on the injection bench's held-voltage settling).

## The probe as the lowest point

The first probe lands 1.31 to 2.25 MHz below the injected centre at the three corners (injection_shift_mhz), next to the lowest point at −1.5 MHz, and the bench ran that point again from the start. From commit f0d6106 the first probe runs for the point's 23 reference cycles and reads its first ten pulses, so its own reading is unchanged. When it holds lock at a detuning between −3 and −1 MHz, it serves as the lowest point, with its measured detuning as that point's target. The other lock state's run at −1.5 MHz keeps its control and gets a deck of its own. A second probe, or a first one outside that range, leaves the lowest point to a run of its own as before.

The runs of a corner go from 645 to 605 ns of simulated time, and from 115,000 to 106,874 time points at tt, about 7% fewer at each corner.

"Before" is `signoff sim signoff/risinj.toml inj --corner C --samples 0 -j 1` on commit f619767 and "after" the same command on commit f0d6106, run back to back at each corner on this machine, schematic netlists. The before runs repeat the CI run of f619767 to every printed digit except the CPU. Only the figures below moved. β and its two steps, balance_mhz_rise, balance_mhz_fall at tt and ss_hot, every figure of the other lock state, the centre and +2 MHz points, control_v, kvco, trk_gm, held_cm, loop_sense, pol and the tank delay repeat to every printed digit.

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| spur_dbc | −44.74 | −44.71 | −45.83 | −45.91 | −45.83 | −45.99 |
| spur_plus3_dbc | −53.15 | −53.15 | −55.67 | −56.05 | −45.83 | −45.99 |
| spur_minus3_dbc | −44.74 | −44.71 | −45.83 | −45.91 | −48.96 | −48.91 |
| balance_mhz_fall | 0.5403 | 0.5403 | 0.09386 | 0.09386 | −0.09733 | −0.09615 |
| slope_mv_per_ps | 16.83 | 16.93 | 14.9 | 14.55 | 17.45 | 17.58 |
| detune_mhz_per_ps | −0.2941 | −0.2936 | −0.2467 | −0.2473 | −0.2876 | −0.2862 |
| detune0_mhz | −1.486 | −1.311 | −1.577 | −2.293 | −1.498 | −1.301 |
| offset0_ps | 6.897 | 6.314 | 8.54 | 11.41 | 5.778 | 5.141 |
| held0_mv | 110.6 | 101.9 | 123.3 | 160.7 | 73.77 | 64.16 |
| spur0_dbc | −43.62 | −44.64 | −42.9 | −39.82 | −43.64 | −44.77 |
| drift0_ps | 0.219 | 0.2375 | 0.4622 | 0.3788 | 0.09437 | 0.1131 |
| cpu_s | 275.8 | 245.6 | 244.7 | 237.0 | 280.2 | 261.9 |
| cpu_probe_s plus cpu_lock_s | 238.9 | 211.2 | 212.8 | 203.0 | 241.3 | 217.9 |

slope_rise_mv_per_ps at ss_hot and slope_fall_mv_per_ps at tt and ff_cold follow slope_mv_per_ps, because the points lock in that state. The lowest point's own figures follow its new detuning, and the rows move by at most 0.16 dB (spur at ff_cold) and 0.0012 MHz (balance_mhz_fall at ff_cold). The free-running and pump parts scatter by 2 to 5 CPU s between runs of the same decks, so cpu_s carries that scatter on top of the saving.

## Candidates not taken on f619767

- `.option bypass=1` on the bench's decks. It took 17% off the analysis of 20 ns of the centre deck, but the tt bench read held0_mv 60.44 against 110.6 and balance_mhz_fall 0.1099 against 0.5403.
- Fewer settling cycles, a start from settled node voltages, and the other lock state as the continuation of a point's run (design note on the injection bench's held-voltage settling).
- The strobe run as the continuation of the chosen band's free run, through ngspice's snsave and snload. On a small RC deck the continued run did not fall on the uninterrupted run's time points, and the saving would be about 10 ns and one deck load, some 6 CPU s a corner.
