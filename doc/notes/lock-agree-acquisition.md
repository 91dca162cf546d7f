# Model against the deck: the acquisition's control moves eight times the PFD's charge

## Symptom

`python3 benches/lock.py --corner tt --folder build/model/lock_tt` with the lock bench of commit 4b78735 (schematic, with the SIGNOFF_ variables of a sign-off run at tt) gives lock.agree_pct of 78.3. The injection runs agree within 1.4% (agree_inj_rising_pct 1.33, agree_inj_falling_pct 1.21, agree_inj_held_pct 1.35, largest correction of a pulse about 6 ps). The acquisition does not (agree_acq_pct 78.3). The CI run on 99ba318 gives 78.3, 87.8 and 83.0% at tt, ss_hot and ff_cold, set by acquisition at every corner.

In the deck's acquisition run the divided edge is placed 38.4 ps ahead of the twin's, and the PFD's up less down differs from the twin's by 29.5 ps a cycle. With 98.5 µA into 10.77 pF that is 0.27 to 0.35 mV a cycle, which is what the model gave (−3.56 mV over the twelve cycles). The deck's control, less the twin's, moves by −3.24, −2.53, −2.10 and −1.70 mV in the first four cycles after the pump is enabled, −14.53 mV over the twelve, and −0.08 mV in the last, falling by about a fifth a cycle. The model's filter (20.0 kΩ, 10.07 pF and 0.70 pF from an AC run of lpf alone) has a τ of 13 ns.

## Cause

The comparison did not compare like with like. The deck's control was read half a cycle after each reference edge, and the model's once the charge on C2 had shared out into C1, q/(C1 + C2). Each PFD pulse leaves a step across C2 that decays into C1 through R with τ, so the deck's reading holds R times the pump's mean current, built up with τ, and the model's reading does not. 29.5 ps of 98.5 µA every 4 ns is 0.73 µA, and through 20 kΩ that is 14.5 mV, the deck's −14.53 mV. The voltage across R in the deck run (vtune less xlpf.za and xlpf.zb) builds up to −12.6 mV over the twelve cycles, and the charge into C1 approaches 2.45 fC a cycle, the PFD's charge.

The twin was a second cause. It is placed at the settled PFD offset from the free run, but its divided edge sits 8.2 ps ahead of that offset at the enable (tt), so the two runs differ by 30.1 ps, not the 38.4 ps that the model was given.

## Fix

The model's control is read at the same instants as the deck's, and each run of the pair starts the model from its own divider placement, control and C1 voltage at the enable (attempt 3, commit 06105c2). lock.agree_pct is 18.65 at tt, 34.5 at ss_hot and 12.1 at ff_cold (schematic netlists of 48b294c, `python3 benches/lock.py --corner C --folder build/agree/a3_C`), so the row is met at tt and ff_cold and still missed at ss_hot.

What is left is the relaxation. The model's control settles faster than the deck's and passes zero in the last cycles, where the deck's is still falling. The filter as the pump sees it in the macro has 1.12 pF across vtune_p and vtune_n rather than 0.70 pF (attempt 1), which slows the model's relaxation but also lowers its first step, so the comparison with that filter is worse (25.5% at tt, replay on the waves of attempt 2). That run holds the tank at its common mode, while the varactors see the tank's 0.9 V swing in the deck, so their share of C2 in the deck is likely smaller than the AC run gives. The filter with the tank swinging has not been measured.

## Attempt 1: the filter as the loop sees it

An AC run of lpf with the pump enabled on the PFD (UP and DN low), vt_window, the top level's 15 fF wire loads on vtune_p and vtune_n, and tank_tune in the bench's band, with the control held at the acquisition control through 1 MH and the tank nodes held at the tank's common mode through 10 Ω. The model bench's fit gave R, C1 and C2, and the lock bench's model took them in place of lpf's. Run on a copy of commit 48b294c with the change, with the schematic netlists of that commit: `python3 benches/lock.py --corner tt --folder build/agree/a1_tt --width 2`.

| figure (tt) | lpf alone | with its loads |
|---|---|---|
| R (kΩ) | 20.0 | 20.1 |
| C1, C2 (pF) | 10.07, 0.70 | 10.08, 1.12 |
| τ (ns) | 13.1 | 20.2 |
| lock.agree_pct | 78.3 | 79.2 |

Between 2.5 and 80 MHz tank_tune and the pump add a flat 0.40 to 0.43 pF across the control, so the loaded filter has no second time constant in the loop's band. The injection comparisons gave 1.30, 1.19 and 1.35%, and every verdict of the bench was as before.

Not kept. The comparison still read the model's shared-out control, which does not depend on C2, and the row moved by 0.9 the wrong way.

## Attempt 2: reading after the enable's transient

The acquisition pair saves C1's nodes (xlpf.za, xlpf.zb). The comparison reads the ten cycles after the preroll of two, and the model starts from each run's state half a cycle before the first edge read: its control, C1's voltage and its own divider placement against the settled offset, measured there. The compared response is the response to the same starting phase step, for the reason given in the loop model manual. Run on a copy of commit 48b294c with the change: `python3 benches/lock.py --corner tt --folder build/agree/a2_tt --width 2`.

At the read the divided edge is 37.85 ps ahead in the placed run and 7.57 ps ahead in the twin. Over the ten cycles the deck's control moves by −8.77 mV less the twin's, and the model's by −2.36 mV. lock.agree_pct is 73.9 (injection 1.34, 1.22 and 1.35%), and every verdict is as before.

Kept. The deck's change still falls by about a fifth a cycle after the enable's kick is over, so the relaxation is not the enable's. Most of the gain comes from the twin's measured placement.

## Attempt 3: the model read as the deck is read

The model's control is read half a cycle after each reference edge, with the step that each pulse leaves across C2, instead of the shared-out control. A leading divided edge's first down pulse is charged before the first reading. The read goes back to the twelve cycles from the enable, with attempt 2's start from each run's own state and placement. Once the model is read as the deck is, the deck's relaxation after the enable is the filter's own, and reading later leaves the model to follow a relaxation from a state that its single time constant does not fit. On the waves of attempt 2, the same model gives 18.7% read from the enable and 25.9% read after the preroll (replays of the bench's comparison, not bench runs). Commit 06105c2, with the schematic netlists of 48b294c: `python3 benches/lock.py --corner tt --folder build/agree/a3_tt --width 4`.

| cycle from the enable | 1 | 2 | 3 | 4 | 6 | 8 | 10 | 12 |
|---|---|---|---|---|---|---|---|---|
| deck, placed less twin (mV) | −3.24 | −2.53 | −2.10 | −1.70 | −1.08 | −0.64 | −0.31 | −0.08 |
| model (mV) | −3.66 | −2.70 | −1.95 | −1.36 | −0.53 | −0.04 | +0.25 | +0.40 |

The largest difference is 0.60 mV in the eighth cycle, so agree_acq_pct is 18.65 and lock.agree_pct 18.65 at tt, against at most 20. Over the twelve cycles the deck moves by −14.53 mV and the model by −10.27 mV. The injection comparisons are as before (1.34, 1.22 and 1.35%), every other verdict is as before, and the bench took 1892 CPU s.

Kept. The filter of attempt 1 with this reading gives 25.5% from the enable and 27.8% after the preroll (replays on the waves of attempt 2), so lpf's filter stays.

At ss_hot and ff_cold the same bench gives 34.5 and 12.1% (agree_acq_pct; injection within 1.87 and 5.68%), with the twin 1.6 and 1.2 ps from its offset. At ss_hot deck_acq_ok is 0 with a count of 15 in one cycle. The change adds only two saved vectors to the pair, and the bench was not run at ss_hot without it on the same netlists, so whether that verdict is new is not known.
