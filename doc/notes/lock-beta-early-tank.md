# β at ff_cold: the real tank corrects an early tank more weakly

## Symptom

In the CI run on commit 575794a the settling deck's β at ff_cold was 0.287 against 0.256 on the whole deck, 12.2% above it against the 10% that the lock bench allows. A plain run of the same bench gives the same miss (`python3 benches/lock.py --corner ff_cold --beta-only --acq-4ghz` on commit f8dd776, schematic, whose β runs and decks are those of 575794a): 0.276 against 0.245 (+12.6%) when read as before.

## Cause

The β runs lock by injection for 12 cycles, step the reference 20 ps late for five cycles and back. The late step leaves the tank early on its pulses, and the step back leaves it late. Read on their own, the two decays of that run are:

| run (ff_cold) | tank early | tank late | mean |
|---|---|---|---|
| whole deck | 0.195 | 0.295 | 0.245 |
| settling deck | 0.253 | 0.299 | 0.276 |

The late tank decays alike on both decks (within 1.4%). The early tank decays at 0.20 a cycle on the whole deck and at 0.25 to 0.27 on the behavioural tank, and that side alone makes the miss. The error before the step is flat on the whole deck at ff_cold (−1.84 to −1.75 ps over the last five settling cycles), so a drift of the lock point is not the cause there.

At tt and ss_hot the lock point does drift on the whole deck: its last four errors before the step run from 2.82 to 2.03 ps at tt and from −6.43 to −7.93 ps at ss_hot. Read on their own, the two steps take that drift with opposite signs (0.239 and 0.345 at tt, 0.142 and 0.400 at ss_hot, plain runs of commit 575794a, `python3 benches/lock.py --corner C --width 1`), which hid the asymmetry there. The bench now reads β from one fit of each whole run: a line for the drifting lock point, the start's own decay, and one ratio for each step's decay (model/risinj/injection.py, step_beta). Applied by the bench of commit f51500f to the waves of the same runs:

| corner | whole deck, early and late | settling deck, early and late | β, whole and settling | settling against whole |
|---|---|---|---|---|
| tt | 0.267, 0.297 | 0.258, 0.266 | 0.282, 0.262 | −7.1% |
| ss_hot | 0.179, 0.251 | 0.198, 0.245 | 0.215, 0.221 | +2.8% |
| ff_cold | 0.202, 0.303 | 0.268, 0.309 | 0.252, 0.289 | +14.7% |

The fit leaves 0.11 to 0.36 ps rms. The whole deck corrects an early tank more weakly than a late one at every corner, by 10% at tt, 29% at ss_hot and 33% at ff_cold, and the behavioural tank follows only part of that (3%, 19% and 13%). An effect of even order in the error makes that difference. The likely source is the conversion of amplitude to phase in the real tank: a 20 ps error puts the switch on the tank about half a radian from the crossing, where it takes out amplitude as the square of the error, and the real varactors turn the amplitude's recovery into phase of one sign whatever the error's sign. The behavioural tank's tuning capacitance is linear, so it has none. That mechanism was not tested by a run.

The settling deck's reading moves with the behavioural divider's delay, although its pump is held in the β runs: the divider and the PFD still switch, and their supply current reaches the tank. With the delay set from the prerolls (design note on the behavioural divider's delay), a run that differs from the ff_cold run above only in that delay, 21 ps shorter, gives 0.263 for the early tank and 0.268 for the late one (rms 0.21 ps), against 0.202 and 0.303 on the whole deck (`python3 benches/lock.py --corner ff_cold --folder build/run/new2 --width 1` on commit 1303f09). Its mean is 5.2% above the whole deck's and passes, but only because its late side now reads 12% low where the early side reads 30% high. The late decay's ratio moved by 0.04 with a change that does not touch the injection, so a single β at ff_cold is good to about that much.

## Fix

Not mended. β is now the mean of the early and the late decay from the one fit, with both printed (`deck_beta_up`, `deck_beta_down` and the same for the settling deck, with `*_beta_fit_rms_ps`), so that the drift no longer moves the figure. On the runs of commit 575794a the verdicts are those of the old reading at all three corners, and ff_cold fails the 10% agreement by 4.7 points. On commit 1303f09 ff_cold passes it by the offsetting errors above, so the pass is not a mend. Mending it needs a behavioural tank whose frequency follows its amplitude as the real tank's does, fitted at the corner.

With the sampler's short track gate (commit 10d1720, design note on the lock bench's parts) the whole deck's early and late decays are 0.235 and 0.353 at tt and 0.143 and 0.327 at ss_hot, and the settling deck's 0.263 and 0.335, and 0.212 and 0.310. The β agreement passes at tt (+1.9%) and fails at ss_hot (+11.0%), again on the early tank.
