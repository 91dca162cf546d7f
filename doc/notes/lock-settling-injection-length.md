# Settling injection: length of the tracking run

## Symptom

In `.ci/run` on commit 000bb81 the settling injection run at ss_hot was not locked by the rule (spread 2.12 ps, drift 1.59 ps), where at tt its drift was 0.95 ps. The control was still falling at about −19 mV/µs when the run ended, 250 ns after the pump's release. A plain run of the same bench on commit 73b697a (`python3 benches/lock.py --corner ss_hot --width 2 --folder build/run/before`, schematic) gives the same figures to their printed digits (spread 2.12318 ps, drift 1.58784 ps).

## Cause

The settling injection deck of that plain run was run again alone with its stop moved from 390 ns to 990 ns, and the rule was applied to its wave cut at each length. The pump is released at 140 ns.

| run ends at (ns) | spread (ps) | drift (ps) | locked | control over the last 20 ns (mV) |
|---|---|---|---|---|
| 390 | 2.12 | 1.59 | 0 | −21.97 |
| 440 | 1.40 | 0.96 | 1 | −22.88 |
| 515 | 0.93 | 0.77 | 1 | −24.22 |
| 590 | 0.93 | 0.83 | 1 | −25.50 |
| 690 | 1.14 | 0.97 | 1 | −27.05 |
| 715 to 865 | 1.09 to 1.27 | 1.03 to 1.10 | 0 | −27.39 to −29.17 |
| 890 | 1.12 | 0.91 | 1 | −29.47 |
| 990 | 0.82 | 0.59 | 1 | −30.57 |

After the release the control falls quickly by about 5 mV and then approaches −39.8 mV with a time constant of 0.92 µs (least-squares fit over 200 to 990 ns, 0.06 mV rms). That is the tracking loop's balance on the settling deck at ss_hot, 1.9 MHz below 4 GHz on the whole deck's tuning curve. The output error follows the control at 0.65 ps per mV, so the error creeps as long as the control ramps. Fitted over the same span, the error is a constant, a term with the control's 0.92 µs, a term of 34 ns from the release, and a wander of about ±0.3 ps with a period near 500 ns. Of the 1.59 ps of drift at 390 ns, the slow term gives 1.25 ps and the fast one 0.21 ps. The slow term's share falls to the rule's 1 ps at 590 ns, to 0.7 ps only at about 920 ns and to 0.5 ps at about 1.23 µs.

The tracking loop was therefore far from settled when the run ended. The run's 250 ns of tracking are about a quarter of its time constant at ss_hot.

## A longer run

On commit 412b9ed the run tracked for 450 ns after the release (`INJ_TRACK`), so that it ended at 590 ns, where the slow term's share of the drift has fallen to the rule's limit. The rule and the rest of the run were unchanged. At ss_hot the run's first 590 ns are those of the long run, which gives a drift of 0.83 ps and a spread of 0.93 ps there.

This passes at ss_hot by 0.17 ps, and only because the wander happens to subtract at that length. Lengths from 715 to 865 ns fail. A run that passes whatever the wander does must end at about 920 ns or later, which costs about 410 CPU s more a corner at ss_hot than the run of 590 ns. The balance itself, 1.9 MHz below 4 GHz on the settling deck, lies outside the injection bench's ±1 MHz on the whole deck (+0.51 MHz at ss_hot), which was not traced further.

## Check at ss_hot

The whole bench at ss_hot with the longer run (`python3 benches/lock.py --corner ss_hot --width 2 --folder build/run/after` on commit 0866138, schematic) locks the settling injection run, with a spread of 0.93 ps and a drift of 0.83 ps. The detuning tracks from +1.87 MHz to +0.004 MHz, where the shorter run ended at +0.48 MHz. The run took 495.5 CPU s against 305.4 s for 390 ns, on a busier machine (design note on the lock bench's CPU time).

The run's settled control and lock point place the deck injection runs. Their detuning stays at the +1 MHz that the bench sets when the settled one lies within 0.5 MHz of 4 GHz, and their lock point moves by 1.5 ps. Both deck injection states still correct the right way, with held voltages of −126.9 and −129.2 mV against −133.5 and −134.9 mV, and control slopes of −108.2 and −107.4 mV/µs against −111.0 and −110.0 mV/µs. The run's figures that are read against its final error move with it, because that error is now taken 200 ns later on the tracking ramp: the pull-in (`settle_inj_pull_in_ns`, the last cycle more than 5 ps from the final error) reads 152 ns against 44 ns, the settling time 148 ns against 48 ns, the start error 53.3 ps against 54.8 ps and the lock offset 609.2 ps against 607.7 ps. The figures of every run before the settling injection are the same as before.

## Check at ff_cold

At ff_cold the longer run does not lock (`python3 benches/lock.py --corner ff_cold --width 2 --folder build/run/after` on commit 0866138, schematic): spread 1.41 ps and drift 1.22 ps, against 1.59 and 1.29 ps for 390 ns. There the control falls at a steady 26 mV/µs from 220 ns to the end of the run (−99.3 mV over 220 to 260 ns, −107.5 mV over 540 to 580 ns), with no sign of slowing, and the error creeps by about 1.1 ps every 100 ns. The detuning passes 4 GHz and ends at −0.22 MHz, so the run still counts as tracked. The window's drift stays between 1.07 and 1.34 ps at every length from 440 to 590 ns, so no length within reach settles the run at ff_cold. The deck injection runs there move onto a lock point 2.0 ps later, and both states still correct the wrong way (held voltages −29.8 and −32.9 mV, control slopes +19.4 and +26.8 mV/µs at +1 MHz), as they did with the shorter run.

## Check at tt, and the run kept at 250 ns

At tt the longer run locks as well (same command, spread 1.42 ps, drift 0.83 ps) and tracks from +1.89 to +0.11 MHz, where the shorter run of the CI on 000bb81 ended at +0.64 MHz. The deck injection runs take the settled detuning when it lies 0.5 MHz or more from 4 GHz, and +1 MHz otherwise, so they moved from +0.64 MHz to +1 MHz. Their twin with the pump held then fell at 19.7 mV/µs where it had risen at 38.0 mV/µs, and the two states, read against it, moved the control by −0.7 and +4.9 mV/µs where they had moved it by −55.1 and −50.0 mV/µs. The falling state failed its sign, so the bench at tt passed five parts and locked was 0, where every part had passed.

The two states' own slopes changed much less than the twin's (about −20 and −15 mV/µs against −17 and −12 mV/µs), so the deck injection's verdict at tt rests on a twin whose slope over ten cycles moves by some 60 mV/µs for a 0.4 MHz step of its control. Until that reading is made robust, a longer settling injection fails lock at tt, while at ss_hot the bench fails on the β agreement whatever the settling injection gives. The run is therefore kept at 250 ns. The longer run is commit 412b9ed.
