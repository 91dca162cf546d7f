# Model bench CPU time

The model bench costs 345 to 364 CPU s a corner on the cells with the short track gate, and CI runs it six times (three corners, and three more under the planted tracking-mirror fault). Its parts at tt on commit 9575fe8, from the bench's own prints (`signoff sim signoff/risinj.toml model --corner tt --samples 0 -j 1`, schematic):

| part | CPU s |
|---|---|
| 20 free-running runs (cpu_free_s) | 86.5 |
| detector, pump and filter decks (cpu_blocks_s) | 70.7 |
| injection run for the correction curve (cpu_curve_s) | 51.8 |
| loop model in Python, nearly all of it the two temperature ramps (model_cpu_s) | 41.5 |
| noise budget (noise_cpu_s) | 94.2 |

## Changes

The loop model's fast tracking cycle (Loop.track) runs in C. Each ramp is 2.5 million reference cycles each way, and the Python loop took about 21 CPU s for each of the two search-window edges. model/risinj/track.c holds the same operations in the same order and is built at first use with `cc -O2 -ffp-contract=off`, so no multiply-add is fused and every double comes out as in the Python loop. Python still takes up the temperature every 250 cycles as before. tests/test_loop.py compares the state, slips and flags of both loops, bit for bit, over locked, slipping and temperature-ramped runs. Where no C compiler builds the file, Loop.track runs its Python loop. The model part now takes about 6 CPU s, and every model figure is unchanged to its printed digits.

The noise budget reads the oscillator's impulse sensitivity from 12 kicks instead of 24. The kicks are 5.618 tank cycles apart, so 12 of them still spread over the whole cycle, and the third-order fit has 7 coefficients. Fitted to the first 12 kicks of the 24-kick run at tt, the ISF's rms stayed at 148.72 s/C, its values at the 8 bias points by at most 3.2 s/C, and its mean from −2.60 to −3.84 s/C, which only weights the pair's flicker noise (1.2 fs of the total). The kick run ends 16.9 ns earlier, at 31.35 ns instead of 48.21 ns, and takes about 20 CPU s less. The jitter moved by 1.3 fs at tt and 5.9 fs at ss_hot (below).

The detector deck is not changed. The det bench's shorter procedure gave an 8% lower slope, which moved the tracking bandwidth across its limit at tt (design note on the detector bench's CPU time), so the model's deck keeps four cycles a point with the first hold left out and is the same text as before.

## Figures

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

### Symptom

At ff_cold the bench gives no value for any of its rows, before and after these changes: "the fitted correction curve folds back, so an error would be over-corrected" (the same commands as above at ff_cold). It stops in the fit of the injection run, before the loop model and the noise budget, so neither change above is reached there.

### Cause and fix

The injection run and the fit are as on commit 9575fe8, so this comes with the short-gate cells. It was not traced further here, and no fix was made.

## Status

Not at the goal of about 250 CPU s a corner. What remains is transient time on the oscillator and the blocks at the 5 ps step (free-running runs, detector and pump decks, the correction curve) and the 1.25 ps kick run, whose step the jitter estimate needs.
