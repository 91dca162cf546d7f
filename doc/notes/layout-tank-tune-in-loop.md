# The drawn tuning network in the macro's benches

## Symptom

With tank_tune's layout key in the macro's configuration, every macro bench simulates the extracted block. On the first drawing (a channel router's layout, 634 fF of wiring, C5 cut to 2.18 µm) and the schematic without its estimated wire loads (commit ba6ffd3), `signoff sim signoff/risinj.toml osc --corner C --samples 0 -j 1` and, at the crossings, `signoff sim benches/crossings.toml osc --corner C --samples 0 -j 1` gave:

| corner | band_overlap (%) | coverage (GHz) |
|---|---|---|
| tt | 8.9 | 3.748 to 4.130 |
| ss_hot | −2.4 | 3.699 to 4.128 |
| ff_cold | 34.5 | 3.804 to 4.148 |
| ss, 1.71 V, −40 °C (ss_cold) | 7.1 | 3.798 to 4.193 |
| ff, 1.89 V, −40 °C, res and cap high (ff_cold_rc_high) | 7.7 | 3.609 to 4.023 |

The tune bench on the same block read −17.75% at ss_hot (`signoff sim signoff/tank_tune.toml tune --corner ss_hot`), from a step of 61.0 MHz between bands 3 and 4 against 50.2 MHz of reach. The schematic that the macro had been judged on held every one of these rows.

## Cause

The wiring was not in the sizing. The track packer ran each net across the block, so each varactor gate node carried 17 to 19 fF in series with its coupling MIM, which took about 9% off Kvco. The switch nodes carried as much as the bit's own MIM (15.8 fF against 13.7 fF on bit 0), so bit 1 removed 2.2 to 2.3 times the capacitance of bit 0 and the 3→4 step, the bank's major carry, outgrew the two bands' reach at the slow corners. At ss_hot the varactors' reach over the search window was only about one band step even on the schematic without wiring (small-signal), so no layout alone could give 10% there.

## Fix

- tank_tune is drawn again in two mirrored halves: each varactor group under its coupling MIMs in one well, each switch under its MIM pair, metal4 tank buses merged into the MIM top plates and the two tank ports side by side (doc/layout.rst). The script takes every size from the schematic netlist, so LVS matches whatever the schematic holds. The extracted wiring is 442 fF, of which 28.5 fF lies across the tank with the other nets at AC ground.
- The coupling MIMs grow from 7 to 9.5 µm square, so more of the varactors' swing reaches the tank.
- The bank is sized on the extracted block, so that every step at ss_hot follows the same smooth rise with frequency, and large enough for the span that the crossings need.
- C5 is 2.8 µm square. It centres the coverage between the two worst crossings, ff_cold_rc_high at the top and ss_hot_rc_low at the bottom, whose ends move by about 3% with the MIM corner.
- Kvco at the tracking balance rose by about a fifth, so the tracking transconductor's output mirror divides by 30 instead of 24 (cpump, design note on the tracking bandwidth). The crossover is then met at tt and ss_hot and missed at ff_cold (287.8 kHz).

The coupling MIM's size was chosen between the tune bench's overlap at ss_hot and the lock bench's settling tank. At 10 µm (commit 8827886) tune_overlap read 18.07% at ss_hot, but the behavioural settling tank's β fell 10.4% below the whole deck's at tt (`signoff run signoff/risinj.toml`), outside the lock bench's 10%, so lock_typical failed. At 9 µm the β error was −6.7% with C5 at 2.75 µm and −8.5% with C5 at 2.9 µm, but tune_overlap fell to 12.4%. At 9.5 µm with C5 at 2.8 µm the β error is −1.0% and tune_overlap 15.5% (β runs of the lock bench with `--beta-only` and tune runs, `signoff sim` at tt and ss_hot). The β error moves by several points with C5 alone, so its agreement at tt rests on where 4 GHz falls within the band.

## Not fixed

The two-run lock bench no longer locks at tt (`signoff run signoff/risinj.toml` on bb9d7d6): every part passes but the settling injection, whose tracking leaves a drift of 1.128 ps over the last 50 reference cycles against the lock rule's 1 ps. At 10 µm the same bench failed on settle_beta alone, and with the tracking mirror back at 24:1 (b15ee3a) the drift was 1.113 ps and the model bench's pump run at ff_cold found no operating point, so the mirror stays at 30:1. The first drawing, with 10 µm coupling MIMs, C5 at 3.2 µm and a 36:1 mirror, locked at tt in band 5 with a drift of 0.860 ps, but its coverage ended at 4.057 GHz at ff_cold_rc_high. The ramp row at ff_cold, which starts at a search-window edge at −40 °C, gives no slip on the drawn block, and it was not run on the first drawing.

The figures after the fix are in the README, doc/tune.rst and doc/crossings.rst.
