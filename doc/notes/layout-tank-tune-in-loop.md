# The drawn tuning network in the macro's benches

## Symptom

With tank_tune's layout key added to the macro's configuration, so that the oscillator bench simulates the extracted block with C5 cut to 2.18 µm, `signoff sim signoff/risinj.toml osc --corner C --samples 0 -j 1` on a working tree of commit 65a6026 gives:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band_overlap (osc.overlap_min_pct, %) | 8.9 | −2.4 | 35.8 |
| tune_high (osc.cover_high_ghz, GHz) | 4.102 | 4.096 | 4.120 |
| Kvco at the window (MHz/V) | 114.9 | 117.1 | 119.5 |
| band holding 4 GHz | 6 | 6 | 5 |

The schematic with its wire-load estimates gives 20.3, 14.3 and 46.3% of overlap and 4.225, 4.199 and 4.265 GHz at the top (the same bench on commit a26b45a), so band_overlap fails at tt and ss_hot and tune_high at ss_hot on the drawn block.

With the extracted block in the macro, under the top level's own loads and bias, three more cases were seen failing in runs whose figures are not recorded:

- At ff, 1.89 V and −40 °C with res and cap high, the top band stays below 4.10 GHz within the tracking limits.
- At ss, 1.71 V and −40 °C, the search windows of bands 3 and 4 leave a hole, as at ss_hot.
- At ff_cold, a band 4 accepted at the upper edge of the search window at −40 °C cannot follow the drift to 125 °C inside the tracking limits, so the ramp row fails. The schematic holds it.

## Cause

The extraction gives 634 fF of wiring capacitance in the block against the 28 fF of the schematic's estimated wire loads (28 nets at 1 fF). The varactor gate nodes carry most of it, in series with the coupling MIMs, so less of the varactor's swing reaches the tank and Kvco falls by about 9% at tt. The bank's switch nodes carry the rest, which moves the band step. C5 was cut by the 30.9 fF of differential wiring, which raises every band, so 4 GHz now sits in band 6 at tt and the top of the coverage comes from band 7 alone.

## Fix

Not made yet. The macro keeps the schematic with its wire-load estimates and C5 at 4.4 µm, so its rows are judged as before, and the drawn block is not in its benches. The block's own configuration records the mismatch (lvs), the overlap at ss_hot and the planted via fault as open. The varactor share and the bank's bit 2 must be resized for the drawn wiring, with the gate nodes' wiring kept short, before the block goes back in the loop.
