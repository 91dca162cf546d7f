# Drift room against the oscillator's temperature drift

With injection on, the band is fixed and the tracking loop follows temperature with the control alone. The room it has is the tuning of the band that holds 4 GHz between the edge of the search window (vtune_p − vcm = ±0.13 V) and the tracking limit (±0.42 V). The oscillator bench prints it as drift_room_low_mhz (toward lower frequency) and drift_room_high_mhz (toward higher frequency).

| figure (MHz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| drift_room_low_mhz | 78.3 | 81.4 | 53.8 |
| drift_room_high_mhz | 100.4 | 70.7 | 87.1 |

These come from `signoff sim signoff/risinj.toml osc --corner C` on commit 839b450 (schematic).

The oscillator's own drift was measured once in a plain deck of the bench (every load on the tank, the tt process, 1.8 V, band 5, zero control, measured over 4 to 8 ns like the bench), run at six temperatures:

| temperature (°C) | −40 | 0 | 27 | 60 | 90 | 125 |
|---|---|---|---|---|---|---|
| frequency (GHz) | 4.0211 | 4.0185 | 4.0177 | 4.0176 | 4.0183 | 4.0196 |

With the oscillator bench's ideal 20 µA bias the frequency moves by 3.5 MHz over the range. The bias cell's own drift is not included. The model bench's frequency table, whose oscillator runs on the bias cell, gives the drift with it (design note on the tracking bandwidth). The kit's cap_mim_m3_1 model has no temperature coefficient, and the coil model is fixed, so this drift holds only the transistors and the varactors. The drift was not measured at the ss or ff process.
