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

## The amplitude's pull on the whole deck

The mechanism was tested with one injection pulse on the free-running whole deck and a twin run without it. Both runs are alike until the pulse's reference edge, so the difference of their crossings after the pulse is the pulse's own effect. That difference is fitted from 150 ps after the pulse's centre as a step plus the frequency's pull times the integral of the amplitude lost, where the amplitude is the peak of each half cycle. The step then holds the pulse's first-order phase step, and the pull is read in Hz per volt of differential peak amplitude. The recovery time is the integral of the amplitude lost over its deepest value. Runs of this kind at several places of the pulse (a scratch script on the decks of commit 73b697a, schematic, pulse and twin each with one reference edge and the control at the injection preset) gave:

| corner | pulse after the crossing (ps) | amplitude lost (mV) | step (ps) | pull (MHz/V) | recovery (ns) |
|---|---|---|---|---|---|
| tt | −20.1 | 40 | −5.00 | −46.5 | 0.46 |
| tt | +23.0 | 43 | +4.74 | −45.8 | 0.48 |
| tt | +43.3 | 132 | +4.32 | −50.8 | 0.39 |
| ss_hot | −0.7 | 6 | +0.14 | not resolved | |
| ss_hot | −19.9 | 33 | −4.21 | −48.9 | 0.48 |
| ss_hot | +22.7 | 36 | +4.19 | −48.2 | 0.47 |
| ss_hot | +43.0 | 111 | +3.83 | −48.9 | 0.38 |
| ss_hot | −61.7 | 161 | −0.79 | −45.9 | 0.34 |
| ff_cold | 0.0 | 7 | +0.14 | not resolved | |
| ff_cold | +44.2 | 134 | +4.45 | −18.9 | 0.40 |
| ff_cold | −60.7 | 192 | −1.31 | −26.4 | 0.33 |

The fits leave 0.002 to 0.10 ps rms. The real tank's frequency rises as its amplitude falls, by 46 to 51 MHz/V at tt and ss_hot and by 19 to 27 MHz/V at ff_cold. A pulse on the crossing gives no phase step and takes out 6 to 7 mV, and the loss grows about as the square of the pulse's distance from the crossing. Whichever side the pulse falls, the lost amplitude makes the tank run fast for about half a nanosecond, so its effect adds to the correction of a late tank and takes from that of an early one. At 20 ps from the crossing it moves the phase by about 0.2 ps a pulse, against a first-order step of 4.2 to 5.0 ps.

The behavioural tank has little pull of its own (−3 to +8 MHz/V in the bench runs below), as expected of its linear capacitance, but its amplitude recovers more slowly. In the same kind of runs on the settling deck at ss_hot, with the fit of the plain run on commit 73b697a below and the pull and restore zero, the recovery time is 0.79 to 0.84 ns against 0.47 ns on the whole deck, and a pulse 26 ps after the crossing takes out 83 mV against 36 mV on the whole deck 23 ps after it. A pull put into the behavioural tank alone would therefore act on about four times the integral of lost amplitude that it acts on in the whole deck.

## Attempt 3: the amplitude's pull and recovery in the behavioural tank

The behavioural tank reads its amplitude from the tank voltage and the coil's inductive current, so that the reading holds while the switch shorts the tank. Its target frequency moves by a pull times the amplitude's departure from its 100 ns mean, and the limiter's drive is scaled by (1 − restore × that departure). A free-running tank has no departure, so the fits of frequency, swing and divider delay are as before. The lock bench measures both coefficients in its fit with two runs:

- pull_deck repeats the whole deck's free-running run at zero control with injection on for its second reference edge, that edge moved so that the pulse's centre falls 20 to 35 ps after a crossing. The free-running run is its twin.
- pull_settle does the same on the settling deck's first guess, with the fit run at zero control as its twin.

The pull in the expression is the whole deck's pull times the ratio of the expression's linear term to the whole deck's. restore is the first guess's recovery time over the whole deck's, less one, over the swing, because the added drive shortens the recovery by 1 + restore × swing. The bench prints `deck_pull_*`, `settle_first_pull_*`, `settle_pull_mhz_per_v` and `settle_restore_per_v`. The change is in commits d291dad to 41ac053.

`python3 benches/lock.py --corner C --beta-only --folder build/run/final` on commit 41ac053 (schematic) gave:

| corner | pull (MHz/V) | pulse after the crossing (ps) | amplitude lost (mV) | recovery, whole deck (ns) | recovery, first guess (ns) | restore (1/V) | pull in the expression (MHz/V) | CPU of the two runs (s) |
|---|---|---|---|---|---|---|---|---|
| tt | −50.4 | 28.5 | 68 | 0.436 | 0.824 | 0.99 | −53.5 | 30.0 |
| ss_hot | −50.3 | 20.1 | 29 | 0.492 | 0.811 | 0.77 | −53.7 | 28.7 |
| ff_cold | −26.8 | 34.8 | 87 | 0.451 | 0.827 | 0.90 | −27.8 | 29.5 |

The β runs of the same runs follow, with the plain runs of commit 73b697a before the change (the same command with `--folder build/run/base`).

| corner | commit | whole deck, early, late, β | settling deck, early, late, β | settling against whole |
|---|---|---|---|---|
| tt | 73b697a | 0.235, 0.353, 0.294 | 0.264, 0.336, 0.300 | +2.0% |
| tt | 41ac053 | 0.235, 0.353, 0.294 | 0.202, 0.351, 0.276 | −5.9% |
| ss_hot | 73b697a | 0.130, 0.328, 0.229 | 0.217, 0.302, 0.260 | +13.2% |
| ss_hot | 41ac053 | 0.130, 0.328, 0.229 | 0.185, 0.317, 0.251 | +9.5% |
| ff_cold | 73b697a | 0.257, 0.339, 0.298 | 0.265, 0.346, 0.306 | +2.5% |
| ff_cold | 41ac053 | 0.257, 0.339, 0.298 | 0.291, 0.318, 0.305 | +2.1% |

The whole deck's β runs did not change. The settling deck's β agrees within 10% at all three corners, but not because its decays now follow the whole deck's:

- At ss_hot the early decay moves from 0.217 to 0.185 and the late one from 0.302 to 0.317, against 0.130 and 0.328 on the whole deck. The mechanism accounts for about a third of the early tank's difference there, and the mean passes by 0.5 points.
- At tt the early decay moves from 0.264 to 0.202, past the whole deck's 0.235, and the mean moves from +2.0% to −5.9%.
- At ff_cold the mean was already within 10% on these cells (+2.5%), with both decays within 0.008 of the whole deck's. After the change the early decay reads 0.291 and the late one 0.318, against 0.257 and 0.339, so both moved away from the whole deck's while the mean stayed.

The same runs on the commits before 755cb9b, which read each half cycle's peak as if the time points were evenly spaced, gave −6.5% at tt and +2.1% at ff_cold (5e850f0) and +8.9% at ss_hot (d291dad), with restore 0.1% to 1% apart from the figures above. At ss_hot that moved the mean by 0.6 points.

β runs alone at ss_hot, with the fit and prerolls of the plain run on 73b697a and the behavioural tank of d291dad (a scratch script), show how far the reading moves with the two coefficients:

| behavioural tank at ss_hot | early | late | β | against the whole deck |
|---|---|---|---|---|
| coil current sensed, pull and restore zero | 0.209 | 0.319 | 0.264 | +15.2% |
| restore 1.0, no pull | 0.185 | 0.321 | 0.253 | +10.3% |
| restore 1.0, pull −59.8 MHz/V in the expression | 0.157 | 0.309 | 0.233 | +1.6% |

The coil's sense source and the amplitude reading, acting on nothing, moved the settling deck's β by 2 points from the plain run on 73b697a. A pull 11% above the bench's with a recovery 10% faster reads 8 points below the bench's run. The recovery is matched at one amplitude loss, while the whole deck's recovery shortens from 0.47 to 0.34 ns as the loss grows from 35 to 160 mV, which the added drive does not follow. The two runs cost 28.7 to 30.0 CPU s a corner, above the 20 s aimed for, and the whole deck's run alone takes 16 to 18 s.

### Twins at ff_cold

The first plain run at ff_cold on d291dad stopped in the fit with "FitError: the runs differ by 0.125 ps before the pulse, more than 0.1 ps". The settling deck's pulse run and its twin start alike, but the behavioural deck's runs wander apart by up to 0.13 ps before the pulse, while the whole deck's stay within 0.02 ps. Runs that start another way differ by many ps, so commit 5e850f0 allows 0.5 ps.

## Outcome of attempt 3

The real tank's frequency does follow its amplitude, with the sign that weakens the early tank's correction, and a behavioural tank given the whole deck's pull and recovery meets the 10% agreement at all three corners (−5.9%, +9.5% and +2.1%). The miss is narrowed at ss_hot but not explained: the early decay there is still 0.055 above the whole deck's, the early decay at tt now falls below the whole deck's, both decays at ff_cold moved away from the whole deck's, and the pass at ss_hot is smaller than the 2 points by which an inert change moved the reading.

A whole plain run at tt (`python3 benches/lock.py --corner tt --folder build/run/full` on commit 41ac053) passes all six parts and locks. Its settling injection run, which uses the same behavioural tank, locks and tracks the detuning from 1.89 to 0.59 MHz. Its comparison with the model is not printed, because the divided edge leads on the deck and lags in the model, as in the CI run on 000bb81. The bench took 1886 CPU s. The whole bench was not run at ss_hot or ff_cold with the change, nor was `signoff sim`.

