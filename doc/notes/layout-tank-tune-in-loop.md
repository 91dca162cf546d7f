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

- tank_tune is drawn again in two mirrored halves: each varactor group under its coupling MIMs in one well, each switch under its MIM pair, metal4 tank buses merged into the MIM top plates and the two tank ports side by side (doc/layout.rst). The script takes every size from the schematic netlist, so LVS matches whatever the schematic holds. The extracted wiring is 453 fF, of which 30.3 fF lies across the tank with the other nets at AC ground.
- The coupling MIMs grow from 7 to 10 µm square, so more of the varactors' swing reaches the tank. The tune bench's reach over the search window at ss_hot rose from 50 to 63 MHz.
- The bank is sized on the extracted block: every step at ss_hot now follows the same smooth rise with frequency (49.5 to 65.4 MHz on the tune bench), and the bits are 8% larger than the first sizing on the new drawing, for the span that the crossings need.
- C5 is 2.75 µm square. It centres the coverage between the two worst crossings, whose ends move by about 3% with the MIM corner.
- Kvco at the balance rose by about 19% at tt in the model bench, so the tracking transconductor's output mirror divides by 30 instead of 24 (cpump, design note on the tracking bandwidth).

The figures after the fix are in the README, doc/tune.rst and doc/crossings.rst.
