# Model bench CPU time

The model bench measures the loop model's parameters on transistor decks at the corner and then runs the loop model and its noise budget. CI runs it six times, at the three corners and again at each under the planted tracking-mirror fault. On commit 73b697a it cost 334 to 381 CPU s a corner at tt, depending on the load of other runs on the machine.

## Cost by part

The parts at tt on commit 73b697a, from the bench's own prints (`signoff sim signoff/risinj.toml model --corner tt --samples 0 -j 1`, schematic, a lightly loaded machine) and from each deck of that run timed again on its own:

| part | runs | CPU s |
|---|---|---|
| free-running oscillator (cpu_free_s) | 20 decks of 7 ns at 5 ps, each about 1.6 s of loading and 3.7 s of transient | 97.7 |
| detector, pump and filter (cpu_blocks_s) | detector deck about 49, pump deck 37 to 45 (10 runs, each after a reload of about 1 s), filter 0.3 | 86.3 |
| correction curve (cpu_curve_s) | free-running run of 10 ns (7.1) and injection run of 104 ns (54) | 56.6 |
| loop model (model_cpu_s) | two temperature ramps, seven handovers | 6.9 |
| noise budget (noise_cpu_s) | kick run of 31.35 ns at 1.25 ps (50), tank noise (6), edge run (3), 16 stage decks (20, each 1.1 s of loading and 0.3 s of analyses), pump and sampler (1.7) | 85.8 |
| whole bench (cpu_s) | | 333.8 |

Loading a deck costs 1.1 to 1.6 CPU s, nearly all of it in setting up the kit's devices (the models alone load in 0.25 s), so the 46 ngspice runs of a corner spent about 60 CPU s loading.

## What the rows need

The rows read jitter_fs, track_bw_khz, track_pm_deg, ramp_slips, handover_settle_us and handover_min_pulse_pct. Three of them leave little room in the runs behind them:

- handover_settle_us moves by about 3% for 20 fs of switch pull, which is the curve's lag less the strobe delay, and the strobe delay is the mean strobe step of all 20 free-running runs. Read from the same runs cut at 6.5 ns, the handover settling went from 1.068 to 1.376 µs at tt. The free-running runs therefore keep their count, length and step, and must give the same waves.
- track_bw_khz follows β from the curve. One pulse fewer at the end of the injection run moved β from 0.2764 to 0.2826 and the tracking bandwidth from 265.69 to 259.26 kHz at tt, so the injection run is not changed.
- jitter_fs is 57% the tail's current noise through the pushing (at tt, in power), read from a tail step 26.35 ns into the kick run. The varactor bias still drifts then, so the step keeps its time and the run keeps its length.

The pump runs reach no row. The transconductance at gm_sel 1 is the detector's own, the pump runs only scale it to the other codes, and the PFD current sets the PLL bandwidth alone, because the handover holds with the pump off.

## Changes

The 20 free-running runs go into two decks of ten. Each run after the first sets the band by alterparam, reloads the circuit with reset, sets the control by alter and the temperature by `option temp`, so each transient starts from a fresh load (below, Transient after a transient). The control is altered after the reset and not made a parameter, because a parameter's value differed from the same number written in the source in the last bit and moved four runs by up to 26 Hz. All 20 waves at tt are equal, bit for bit, to those of separate decks. A deck in which an operating point fails is run again key by key with the existing ways of finding it. A reset costs about 0.7 CPU s against 1.6 s for a new ngspice.

The free-running run before the curve ends at 4.5 ns instead of 10 ns. Only its first strobe, at 3.54 ns at tt, and the tank crossings before it are read, and the tank phase found there is the same to the last bit.

The pump runs follow one another by alter, without the pump deck's reset and reload. The PFD runs give the same currents to within 1e-7. The tracking transconductances come from operating points with both clocks low instead of cycle averages of 13 ns transients, and they differ from those by at most 0.15% (at gm_sel 3), so gm_ns_0, gm_ns_2 and gm_ns_3 moved by up to 0.13%.

The temperature ramp keeps the tuning fit of each temperature it meets. The ramp comes back down through the temperatures it went up through, so half of its 20,000 cubic fits a ramp were repeats. Its slips, flags and final control are the same doubles as before.

The noise budget reads all 16 reference-path stages in one deck. Every stage's input and node holds are in the deck at once, each through a noiseless resistor (`noisy=0`) of 1 mΩ while its stage is read and 1 TΩ otherwise, and vref is altered to the level the edge finds. The node capacitances at tt are equal to 0.1 aF and the noise currents to 7.5e-6 of those of the 16 separate decks.

A kick run at 2.5 ps steps instead of 1.25 ps was tried (commit 3a57b09), 100 steps a tank cycle instead of the 200 that timing needs. Compared at each corner on the same parameters, the pushing read 0.6%, 0.4% and 1.4% lower and the impulse sensitivity's rms 0.7%, 0.2% and 0.1% higher at tt, ss_hot and ff_cold, and the jitter fell by 0.35%, 0.23% and 0.68%, for about 25 CPU s a corner. It was reverted (commit d5197f4), because it moves the jitter row and breaks the rule of 200 steps a cycle for jitter. The kick run keeps 1.25 ps steps, so the jitter figures of the after columns below are those of the reverted step and the bench at d5197f4 reads the before column's jitter.

The detector deck and the injection run are not changed.

## Figures

"Before" is commit 73b697a and "after" commit b8a0551, both `signoff sim signoff/risinj.toml model --corner C --samples 0 -j 1` on the schematic. The before runs at ss_hot and ff_cold and the second before run at tt ran on an export of 73b697a with the same netlists. The loop model's figures are estimates from the model with parameters measured on the schematic, and the jitter is an estimate from simulated sensitivities and device noise.

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| jitter_fs | 214.94 | 214.18 | 224.71 | 224.20 | 180.60 | 179.37 |
| track_bw_khz | 265.69 | 265.69 | 227.44 | 227.44 | 374.22 | 374.22 |
| track_pm_deg | 103.39 | 103.39 | 105.52 | 105.52 | 102.26 | 102.26 |
| ramp_slips | 0 | 0 | 0 | 0 | 0 | 0 |
| handover_settle_us | 1.068 | 1.068 | 2.248 | 2.248 | 1.256 | 1.256 |
| handover_min_pulse_pct | 93.746 | 93.746 | 94.341 | 94.341 | 93.471 | 93.471 |
| noise_pushing_mhz_per_ma | −36.196 | −35.979 | −34.105 | −33.968 | −25.536 | −25.186 |
| noise_isf_rms_s_per_c | 148.89 | 149.97 | 160.80 | 161.19 | 143.41 | 143.61 |
| pfd_ua | 98.604 | 98.604 | 102.5 | 102.5 | 101.2 | 101.2 |
| gm_ns_3 | 2771.2 | 2774.6 | 2739.2 | 2746.4 | 3226.7 | 3229.3 |

Apart from the transconductances of gm_sel 0, 2 and 3, every figure that the bench measures before the loop model is the same. The parameter files of the before and after runs hold the same doubles at every corner, but for those transconductances and the last bits of the PFD current. Every verdict is as before: the tracking bandwidth misses its 260 kHz limit at tt and ff_cold, and every other row is met.

The bench's own CPU prints, in CPU s, scatter by up to 25% with the load of other runs (load average 5 to 6 on 8 cores for all but the first tt run, at about 0.4):

| part | tt before | tt before, loaded | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|---|
| cpu_free_s | 97.7 | 120.8 | 105.2 | 119.6 | 107.4 | 96.5 | 114.7 |
| cpu_blocks_s | 86.3 | 87.9 | 73.4 | 76.9 | 78.4 | 86.0 | 65.6 |
| cpu_curve_s | 56.6 | 66.9 | 63.4 | 61.9 | 73.5 | 59.2 | 70.9 |
| model_cpu_s | 6.9 | 7.3 | 5.4 | 6.3 | 5.7 | 6.1 | 6.0 |
| noise_cpu_s | 85.8 | 97.2 | 55.1 | 85.5 | 60.5 | 116.4 | 104.3 |
| cpu_s | 333.8 | 380.5 | 303.0 | 350.6 | 325.8 | 364.7 | 361.9 |

The changed parts were therefore also timed in pairs, the old code of 73b697a and the new of 3e3a79c one after the other on the tt parameters and netlists of the first before run, by a script that calls each part's function and reads the process's and children's CPU, twice over:

| part | first pair, before | first pair, after | second pair, before | second pair, after |
|---|---|---|---|---|
| free-running runs (tuning) | 106.3 | 95.3 | 132.4 | 105.8 |
| pump runs (pump_runs) | 45.0 | 18.4 | 37.5 | 16.5 |
| noise budget (budget) | 96.6 | 59.9 | 98.6 | 61.0 |
| loop model (model_figures) | 9.2 | 9.2 | 10.5 | 7.5 |

Together with the free-running run before the curve (7.1 against 3.3 CPU s, timed alone) the saving is 78 CPU s in the first pair and 92 in the second, about 85 CPU s a corner at tt. The free-running runs saved 11 and 27 CPU s, against about 12 expected from the reloads alone, so the second pair's share there is mostly load. The free-running runs and the injection run, which did the same work before and after, took up to 20% more in the after runs at ss_hot and ff_cold than in the before runs, so those totals fell by less than the saving.

At ff_cold the noise budget costs about 45 CPU s more than at tt. The stage deck's DC sweeps there need gmin stepping at their first points and many Newton steps near the balance, and the one deck took 44.5 CPU s against 61.7 for the 16 separate decks of 73b697a, timed one after the other on the ff_cold netlists. The sweeps were not changed.

## Transient after a transient

### Symptom

A second transient of the free-running deck in the same ngspice, after `destroy all` and with nothing changed, started from another operating point (tank_p at 0.05 V and tank_n at 1.12 V instead of both at 0.69 V) and read the frequency 3 MHz low. An `op` between the two transients and the Sparse 1.3 solver instead of KLU gave the same.

### Cause and fix

The operating point of a later analysis starts from the state the last transient left, and the oscillator's Newton steps from there end elsewhere. It was not traced further. Each run after the first is preceded by a reset, which reloads the circuit. The pump deck runs its transients and operating points one after another without a reset, and its currents agree with those of reloaded runs to within 1e-7. The noise budget's stage deck reads its stages one after another too, within 7.5e-6 of separate decks.

## Earlier round: loop model in C and 12 kicks

The loop model's fast tracking cycle (Loop.track) runs in C. Each ramp is 2.5 million reference cycles each way, and the Python loop took about 21 CPU s for each of the two search-window edges. model/risinj/track.c holds the same operations in the same order and is built at first use with `cc -O2 -ffp-contract=off`, so no multiply-add is fused and every double comes out as in the Python loop. Python still takes up the temperature every 250 cycles as before. tests/test_loop.py compares the state, slips and flags of both loops, bit for bit, over locked, slipping and temperature-ramped runs. Where no C compiler builds the file, Loop.track runs its Python loop. The model part now takes about 6 CPU s, and every model figure is unchanged to its printed digits.

The noise budget reads the oscillator's impulse sensitivity from 12 kicks instead of 24. The kicks are 5.618 tank cycles apart, so 12 of them still spread over the whole cycle, and the third-order fit has 7 coefficients. Fitted to the first 12 kicks of the 24-kick run at tt, the ISF's rms stayed at 148.72 s/C, its values at the 8 bias points by at most 3.2 s/C, and its mean from −2.60 to −3.84 s/C, which only weights the pair's flicker noise (1.2 fs of the total). The kick run ends 16.9 ns earlier, at 31.35 ns instead of 48.21 ns, and takes about 20 CPU s less. The jitter moved by 1.3 fs at tt and 5.9 fs at ss_hot (below).

The detector deck is not changed. The det bench's shorter procedure gave an 8% lower slope, which moved the tracking bandwidth across its limit at tt (design note on the detector bench's CPU time), so the model's deck keeps four cycles a point with the first hold left out and is the same text as before.

"Before" is commit 9575fe8 and "after" commit b47dfec, both `signoff sim signoff/risinj.toml model --corner C --samples 0 -j 1` on the schematic (the before runs at ss_hot and ff_cold on an export of 9575fe8 with the same netlists). The loop model's figures are estimates from the model with parameters measured on the schematic, and the jitter is an estimate from simulated sensitivities and device noise. The machine was shared with other runs, and the block and free-running parts, which did not change, scattered by up to 25% between runs.

| figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| jitter_fs | 213.65 | 214.95 | 218.82 | 224.71 |
| noise_pushing_mhz_per_ma | −35.798 | −36.196 | −32.563 | −34.105 |
| noise_isf_rms_s_per_c | 148.72 | 148.89 | 160.56 | 160.80 |
| track_bw_khz | 265.59 | 265.59 | 227.33 | 227.33 |
| track_pm_deg | 103.39 | 103.39 | 105.51 | 105.51 |
| ramp_slips | 0 | 0 | 0 | 0 |
| handover_settle_us | 1.068 | 1.068 | 2.224 | 2.224 |
| handover_min_pulse_pct | 93.746 | 93.746 | 94.341 | 94.341 |
| model_cpu_s | 41.5 | 6.5 | 40.5 | 5.8 |
| noise_cpu_s | 94.2 | 75.7 | 92.7 | 82.8 |
| measure_cpu_s (unchanged parts) | 209.3 | 243.5 | 231.1 | 213.2 |
| cpu_s | 345.0 | 325.8 | 364.3 | 301.8 |

Every verdict is as before: at tt the tracking bandwidth misses its 260 kHz limit in both runs, and every other row is met. The parts that changed save about 35 CPU s in the model and 10 to 20 CPU s in the noise budget a corner. The tt run after the change met a heavier load than the one before, so its unchanged parts took 34 CPU s more and its total fell by less than the saving.

The jitter moved by 1.3 fs at tt and 5.9 fs at ss_hot, against 675 fs or more to the 900 fs stretch goal. Nearly all of it is the tail's pushing, which is read from a step in the tail current after the last kick. With 12 kicks that step comes at 26.4 ns instead of 43.2 ns, while the varactor bias behind tank_tune's resistors is still settling (design note on the tuning table read high by short runs), so the frequency change it reads holds more of that drift, 1.1% more at tt and 4.7% more at ss_hot.

## Correction curve at ff_cold

On commit 9575fe8 the bench gave no value at ff_cold, because the fitted correction curve folded back. On commit 73b697a it runs through at ff_cold (design note on the correction curve across the lock state's edge).

## Deck by deck on commit f619767

CI ran the bench at 299, 287 and 340 CPU s at tt, ss_hot and ff_cold on commit f619767, six times in all with the tracking-mirror fault. Each deck of a tt run on this machine (`signoff sim signoff/risinj.toml model --corner tt --samples 0 -j 1`) was run again alone with ngspice's `rusage all`:

| deck | timepoints | Newton iterations | CPU s |
| --- | --- | --- | --- |
| one free-running run of 7 ns (of 20) | 1444 | 5248 | 4.4 (1.3 loading) |
| detector deck, 88.85 ns, pump sweeps, leakage | 18,066 | 68,063 | 38.7 |
| pump deck, two PFD runs of 33 ns and eight operating points | 3678 | 19,805 | 12.2 |
| free-running run before the curve, 4.5 ns | 926 | 3420 | 3.3 |
| injection run of the curve, 104 ns | 21,116 | 78,350 | 51.0 |
| kick run, 31.35 ns at 1.25 ps | 25,222 | 75,782 | 45.8 |
| tank .noise deck, edge run, stage deck, pump and sampler .noise | | | 4.7, 2.3, 6.1, 0.9, 0.5 |

At ff_cold the stage deck takes 35 to 44 CPU s. Its DC sweeps there need about 15 Newton iterations a point, and every operating point (five a stage: the first point of each sweep, the balance, .noise and the AC run) falls back to gmin stepping at about 620 iterations.

The transient decks spend about 2 ms a timepoint, three quarters of it loading the kit's devices at 3.3 to 3.8 iterations a point. A device bypass (`.option bypass=1`) took 21% off the free-running run's transient but moved its strobe step by 385 fs, and saving only the probed vectors gave no measurable gain.

## What the rows pin

handover_settle_us is a threshold figure (design note on the handover's settling as a threshold figure). At tt a change of 15 fs in the switch pull, that is in the strobe delay or the curve's lag, moves it by 2%, at ff_cold 20 fs and at ss_hot 50 fs, and the detector offset has about 40 fs. The free-running runs, the injection run and the detector deck therefore keep what they simulate. The kick run keeps its length and step too, because the tail step at 26.35 ns sets 57% of the jitter at tt and its reading moves with the varactor bias's drift. Runs that were tried and not kept, at tt unless named:

| change | effect |
| --- | --- |
| strobe delay from the home band's 13 runs, the other bands found by a walk | strobe delay −15, +34 and −39 fs at tt, ss_hot and ff_cold; handover_settle_us about −4% at ff_cold |
| free-running runs converging on 1 nA and 0.1 mV | 9.5% fewer iterations; strobe delay −0.4 fs at tt and −28 fs at ff_cold, handover_settle_us −3.5% there (commit 6da610c, reverted in 0a23c10) |
| detector deck with 5 warm-up cycles instead of 10 | 12% less CPU; offset −0.56 to −0.10 ps, slope +7% |
| detector deck with 3 warm-up cycles, or 3 cycles a point | the bench stops (held voltage does not settle; too few pulses) |
| kick run converging on 1 nA and 0.1 mV | 4.8% fewer iterations; pushing −3.0%, jitter −1.7% |
| stage deck searching its balance at 50 mV, 2 mV and 0.2 mV | the same figures; no gain at tt, 21% more CPU at ff_cold, because each sweep's first point is a fresh operating point |
| stage deck with 1 ohm holds instead of 1 mohm | no gain |

## Solver bounds and the PFD average

The detector deck and both runs of the correction curve now converge on currents of 1 nA and voltages of 0.1 mV (`abstol=1e-9 vntol=1e-4`), as the injection bench's decks do. That takes 7.5% of the detector deck's Newton iterations off (68,063 to 62,983) and 12% of the injection run's (78,350 to 68,911). The free-running runs and the kick run keep ngspice's defaults.

The PFD current is averaged over two reference cycles after one, instead of six after two. The pump deck then takes 11,866 iterations and 1458 timepoints instead of 19,805 and 3678. The current reads 0.29%, 0.26% and 0.50% lower at tt, ss_hot and ff_cold, and only the PLL's bandwidth and phase margin take it. The tracking transconductances are operating points and did not move.

"Before" is commit f619767 and "after" commit 0a23c10, both `signoff sim signoff/risinj.toml model --corner C --samples 0 -j 1` on the schematic (the before runs on an export of f619767, which printed the CI run's figures to the last digit). Commit dc1b906, which only moves a function, printed the same figures as 0a23c10.

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| jitter_fs | 214.94 | 215.00 | 224.71 | 224.67 | 180.60 | 180.59 |
| track_bw_khz | 265.69 | 266.04 | 227.44 | 227.46 | 374.22 | 374.03 |
| track_bw_khz at the balance, lower and upper limit | 223.23, 226.64, 265.69 | 223.52, 226.93, 266.04 | 227.44, 191.87, 197.67 | 227.46, 191.89, 197.69 | 374.22, 288.63, 327.75 | 374.03, 288.50, 327.60 |
| track_pm_deg | 103.39 | 103.41 | 105.52 | 105.52 | 102.26 | 102.25 |
| pll_bw_mhz | 2.4469 | 2.4406 | 3.0925 | 3.0855 | 2.3546 | 2.3448 |
| pll_pm_deg | 58.936 | 58.926 | 57.959 | 57.980 | 55.823 | 55.773 |
| ramp_slips | 0 | 0 | 0 | 0 | 0 | 0 |
| handover_settle_us | 1.068 | 1.064 | 2.248 | 2.252 | 1.256 | 1.264 |
| handover_min_pulse_pct | 93.746 | 93.744 | 94.341 | 94.338 | 93.471 | 93.485 |
| beta | 0.27637 | 0.27616 | 0.24495 | 0.24506 | 0.24908 | 0.24909 |
| kvco_mhz_per_v | 129.54 | 129.54 | 140.89 | 140.89 | 137.67 | 137.67 |
| g_ua_per_mhz | 0.11228 | 0.11242 | 0.11424 | 0.11425 | 0.15399 | 0.15393 |
| a_mv | 672.76 | 673.05 | 597.42 | 597.78 | 708.62 | 707.20 |
| det_offset_ps | −0.56235 | −0.56385 | 1.0946 | 1.1001 | 0.50358 | 0.50551 |
| curve_lag_ps | 0.41783 | 0.42008 | 0.36993 | 0.36878 | 0.18498 | 0.17978 |
| pfd_ua | 98.604 | 98.319 | 102.5 | 102.24 | 101.2 | 100.7 |

The free-running runs did not change, and the strobe delay is the same double as before. The largest change of a row's figure is 0.64% (handover_settle_us at ff_cold), and of any judged figure 0.42% (pll_bw_mhz at ff_cold). Every verdict is as before.

Each corner's before and after ran one after the other on the same netlists, with the machine shared by other runs (load average 1 to 9 on 8 cores):

| part (CPU s) | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| cpu_free_s (not changed) | 71.3 | 79.9 | 75.1 | 76.5 | 86.1 | 85.9 |
| cpu_blocks_s | 52.5 | 45.5 | 49.7 | 44.9 | 59.1 | 51.6 |
| cpu_curve_s | 52.9 | 49.5 | 50.0 | 47.5 | 60.4 | 51.8 |
| model_cpu_s (not changed) | 6.3 | 5.3 | 5.1 | 6.5 | 4.7 | 5.3 |
| noise_cpu_s (not changed) | 75.5 | 65.6 | 74.9 | 68.4 | 89.9 | 98.4 |
| cpu_s | 258.9 | 246.2 | 255.2 | 244.2 | 300.6 | 293.4 |

The changed parts save 10 to 16 CPU s a corner, about 5%. The parts that did not change moved by up to 12% with the load, as much as the saving.

## Status

Not at the goal of 150 CPU s a corner, and not reachable with every row's figure within 2% of f619767's. The free-running runs, the injection run, the detector deck and the kick run, about 200 CPU s at tt with their loading, keep what they simulate (above), and the noise budget's other decks, the pump and filter runs, the other loadings and the model take about 50 CPU s more. A bench near 150 CPU s needs a handover figure that follows its parameters smoothly (design note on the handover's settling as a threshold figure) and shorter detector and injection runs, which move other rows too: half the detector deck's warm-up moved the slope by 7%, and one pulse fewer in the injection run moved β by 2.2% and track_bw by 2.4% (earlier round, above).
