# Lock bench: every part at every corner, and its CPU

## Design

The lock bench has six parts that `locked` needs: the β agreement (`settle_beta`), the settling acquisition (`settle_acq`), the settling injection (`settle_inj`), the deck acquisition (`deck_acq`) and the deck injection in both lock states (`deck_inj_rising`, `deck_inj_falling`). The band choice, the free-running runs, the behavioural fit and the prerolls serve every part, and a failure there stops the bench with exit 1. After them each part is judged on its own. A part whose run fails in ngspice, or whose figures can't be read, fails with its reason on stderr, and the parts after it still run. Where a later part lacks an earlier part's figure it starts from the preset: the deck runs take the acquisition and injection presets and a PFD offset of zero when the settling runs gave none, and print `deck_from_preset_settle_acq` or `deck_from_preset_settle_inj`. Injection is placed from the whole deck's lock point when the settling β run gave none.

The bench prints `<part>_ok` for all six, `parts_passed`, and `locked`, and on stderr one line naming the parts that passed and failed. Every ngspice run prints `cpu_<run>_s`, and every part `cpu_part_<part>_s` (the runs that serve it alone). The comparison with the model runs last. When its precondition fails (the divided edge crosses the reference edge over the compared cycles) it prints why on stderr, `agree_pct` is not printed, and its row fails.

## Runs after the sampler's change

Plain runs of the lock bench as signoff runs it, one corner at a time with two runs at once, other work sharing the machine: `python3 benches/lock.py --corner C --folder build/run/final` on commit 10d1720 (schematic netlists, the sampler with its short track gate).

| part | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, whole deck at zero control | 4, 4.0021 GHz | 5, 4.0035 GHz | 3, 4.0150 GHz |
| β, whole deck (early, late) | 0.294 (0.235, 0.353) | 0.235 (0.143, 0.327) | 0.303 (0.280, 0.325) |
| β, settling deck (early, late), against whole | 0.299 (0.263, 0.335), +1.9%, passes | 0.261 (0.212, 0.310), +11.0%, fails | 0.326 (0.318, 0.335), +7.9%, passes |
| settling acquisition in phase | locked, settled in 584 ns, spread 0.41 ps, drift 0.12 ps, −16.8 mV, PFD offset 5.2 ps | locked, settled in 748 ns, spread 0.90 ps, drift 0.81 ps, −23.8 mV, PFD offset 8.5 ps | not locked: settled in 780 ns, spread 1.76 ps, drift 1.23 ps, −116.2 mV, PFD offset −0.1 ps |
| settling injection from +1.9 MHz | detuning to 3.23 MHz, not locked (drift 1.78 ps), fails | detuning to 3.45 MHz, not locked, fails | detuning to 3.41 MHz, not locked (drift 1.49 ps), fails |
| deck acquisition | 16 counts (margin 118 ps), −179 mV/µs, passes | 16 counts (margin 107 ps), −230 mV/µs, passes | 16 counts (margin 118 ps), −109 mV/µs, passes |
| deck injection, held voltage rising and falling | +166, +163 mV, both the wrong way | +260, +242 mV, both the wrong way | no verdict: the twin with the pump held failed its operating point in all four ways of starting, so both states fail |
| comparison with the model | precondition fails (deck +1.07 ps, model −25.64 ps) | precondition fails (deck −4.93 to +20.54 ps) | precondition fails (deck −8.56 to +7.95 ps) |
| locked | 0 | 0 | 0 |

| CPU s (part) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band choice, free running, fit, prerolls | 169 | 181 | 243 |
| β (both β runs) | 167 | 178 | 222 |
| settling acquisition (sampler runs, preroll and run in phase) | 283 | 263 | 399 |
| settling injection | 253 | 266 | 265 |
| deck acquisition (free run, run and twin) | 246 | 183 | 215 |
| deck injection (both states and the held twin) | 248 | 217 | 229 |
| the model's block runs | 75 | 76 | 83 |
| total | 1441 | 1363 | 1655 |

The CI run on 575794a took 2329, 2197 and 2893 CPU s, with 969, 920 and 951 s in the 4 GHz acquisition and 458 s in one band run at ff_cold that fell back on the transient operating point, which the solver bounds now stop.

At ff_cold the twin of the deck injection runs (pump held from the operating point) found no operating point in any of its four ways of starting once the transient operating point was bounded, so the two deck injection parts there failed without a verdict of their own, and the bench went on to the comparison. The acquisition in phase at ff_cold misses the rule's drift by 0.23 ps, as on commit 1303f09 (design note on the settling acquisition in phase). The settling injection and the deck injection runs that ran fail at every corner by tracking away from 4 GHz, and the comparison with the model fails its precondition. The β agreement fails at ss_hot on the early tank's decay (design note on β at ff_cold: the real tank corrects an early tank more weakly).

## Runs with the longer settling injection

Plain runs of the lock bench, one corner at a time with two runs at once, other work sharing the machine: `python3 benches/lock.py --corner C --width 2 --folder build/run/after` on commit 0866138 (schematic netlists). There the settling injection tracked for 450 ns, which the bench has since gone back from (design note on the settling injection's length). Every figure before the settling injection equals that of the same command on commit 73b697a at ss_hot and ff_cold, and that of the CI run on 000bb81 at tt, whose settling injection tracks for 250 ns as the bench now does. With 250 ns every part at tt passes and locked is 1 (CI run on 000bb81). The settling injection at ss_hot is not locked (spread 2.12 ps, drift 1.59 ps), nor at ff_cold (spread 1.59 ps, drift 1.29 ps, tracking to +0.47 MHz), and the deck injection parts at both corners keep the verdicts of the table.

| part | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, whole deck at zero control | 4, 4.0020 GHz | 5, 4.0029 GHz | 3, 4.0153 GHz (band 5 ran on its sixth start) |
| β, whole deck (early, late) | 0.294 (0.235, 0.353) | 0.229 (0.130, 0.328) | 0.298 (0.257, 0.339) |
| β, settling deck (early, late), against whole | 0.300 (0.264, 0.336), +2.0%, passes | 0.260 (0.217, 0.302), +13.2%, fails | 0.306 (0.265, 0.346), +2.5%, passes |
| settling acquisition in phase | locked, settled in 596 ns, spread 0.18 ps, drift 0.01 ps, −16.1 mV, PFD offset 5.2 ps, passes | locked, settled in 748 ns, spread 0.92 ps, drift 0.68 ps, −23.7 mV, PFD offset 8.5 ps, passes | not locked: settled in 492 ns, spread 1.67 ps, drift 1.46 ps, −108.4 mV, PFD offset −0.7 ps, fails |
| settling injection from +1.9 MHz | to +0.11 MHz, locked (spread 1.42 ps, drift 0.83 ps), passes | to +0.004 MHz, locked (spread 0.93 ps, drift 0.83 ps), passes | to −0.22 MHz, not locked (spread 1.41 ps, drift 1.22 ps), fails |
| deck acquisition | 16 counts (margin 118 ps), −180 mV/µs, passes | 16 counts (margin 107 ps), −230 mV/µs, passes | 16 counts (margin 120 ps), −113 mV/µs, passes |
| deck injection at +1 MHz, rising and falling | held −49.2 and −50.8 mV, −0.7 and +4.9 mV/µs, rising passes, falling the wrong way | held −126.9 and −129.2 mV, −108.2 and −107.4 mV/µs, both pass | held −29.8 and −32.9 mV, +19.4 and +26.8 mV/µs, both the wrong way |
| comparison with the model | precondition fails (deck −0.09 to +3.13 ps) | precondition fails (deck −4.99 to +20.62 ps) | precondition fails (deck +14.65 ps, model −5.87 ps) |
| parts passed, locked | 5, 0 | 5, 0 | 2, 0 |

| CPU s (cpu_part_*, and the runs that serve every part) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band choice, free running, fit, prerolls, deck free run | 256.5 | 245.9 | 467.7 |
| β (both β runs) | 223.4 | 203.4 | 272.6 |
| settling acquisition (sampler runs, preroll and run in phase) | 360.4 | 374.4 | 548.4 |
| settling injection | 498.4 | 495.5 | 563.9 |
| deck acquisition (run and twin) | 208.8 | 190.5 | 242.9 |
| deck injection (both states and the held twin) | 318.9 | 301.0 | 394.6 |
| the model's block runs | 98.9 | 99.0 | 99.3 |
| total | 1965.2 | 1909.6 | 2589.5 |
