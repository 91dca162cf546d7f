# Injection strength on the 7.5 nH tank

## Symptom

With the tank moved to a 7.5 nH coil, the inj bench read β of 0.50, 0.36 and 0.58 at tt, ss_hot and ff_cold (up and down steps 0.56 and 0.43 at tt), against 0.2 to 0.3 and ±10% of tt. The figures come from `signoff sim signoff/risinj.toml inj --corner tt,ss_hot,ff_cold --samples 0` on commit 3445666 (schematic).

## Cause

The tank capacitance fell from 583 to 690 fF to 195 to 232 fF, while the injection switch and the pulse stayed as they were. One pulse of the same switch removes a larger share of the tank's energy, so β rose by about 1.8 times. The spread between the corners is the one of finding F2 in the design review. The pulse is 1.25 times wider at ss_hot and 0.73 times at ff_cold, while the on-resistance of the lvt switch rises about twice as fast at ss_hot (higher threshold, 1.59 V of gate, 125 °C) and falls at ff_cold.

## Fix

The switch is an nfet_01v8_lvt in series with a res_high_po on each side. The poly carries most of the on-resistance, and it moves with the corner far less than the MOS does (about +18% at ss_hot and −17% at ff_cold, head and body together, temperature included), so the wider pulse at ss_hot and the narrower one at ff_cold are no longer paired with a conductance that moves the same way. Nothing in the cell depends on the corner. The half-size dummies on the tank nodes are kept. They are driven by inj_g itself, so they add to the gate's common-mode coupling instead of cancelling it, but without them the det bench keeps a 1 ps step at ff_cold (see the note on its time step).

| attempt | commit | β tt | β ss_hot | β ff_cold | ss_hot / tt | ff_cold / tt |
|---|---|---|---|---|---|---|
| 14 µm lvt with dummies | 3445666 | 0.50 | 0.36 | 0.58 | 0.72 | 1.16 |
| 7 µm lvt, no dummies | 0836ab9, netlist edited | 0.29 | not run | not run | | |
| 20 µm lvt between two res_high_po of 5.73 × 0.65 µm | 7a03516 | 0.318 | 0.268 | 0.340 | 0.84 | 1.07 |
| 30 µm lvt between two res_high_po of 5.73 × 2.05 µm | 3a2e45d | 0.255 | 0.234 | 0.256 | 0.92 | 1.00 |
| as above, with 7 µm dummies on the tank nodes | 9cd3f53 | 0.243 | 0.233 | 0.233 | 0.96 | 0.96 |

Each figure is the mean of the bench's up and down steps (20 ps reference steps on the centre point), from `signoff sim signoff/risinj.toml inj --corner CORNER --samples 0` on the schematic. The up and down steps still differ (0.33 and 0.18 at tt), because the correction is not linear in the timing error at 20 ps. The spread of the tracking gain also needs the detector slope on the injected tank, which is not held yet (see the note on the held voltage).

The new switch loads the tank slightly more. The osc bench on commit ddd7270 reads a coverage of 3.667 to 4.244, 3.591 to 4.192 and 3.765 to 4.273 GHz and an overlap of 39.9, 31.1 and 54.0% at tt, ss_hot and ff_cold, against 3.689 to 4.277, 3.616 to 4.228 and 3.785 to 4.302 GHz on commit 3445666, so every osc row keeps at least 2.2% of margin. Those osc runs had no dummies on the switch. With the dummies back (commit 9cd3f53) the osc bench at ss_hot reads 3.560 to 4.143 GHz with band 7 holding 4 GHz and an overlap of 32.9%, so tune_high is met with 1.0% of margin, under the 1.5% that the revision asks for before the drawn bank adds its capacitance. osc was not run again at tt and ff_cold.
