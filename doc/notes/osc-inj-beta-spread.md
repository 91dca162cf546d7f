# Injection strength follows the switch's overdrive

## Symptom

With inj_switch at W = 14 µm (nf = 4, nfet_01v8_lvt, half-size dummies), one 40 ps gate pulse removes a different share of a 10 ps timing error at each corner. β was measured as the change in the later zero crossings for errors of +10 and −10 ps, against a run without the pulse, with the oscillator at band 3 and the control at vcm. The pulse has 15 ps edges and is driven through 50 Ω.

| corner | on-resistance (Ω) | β, 40 ps pulse | β, pulse of that corner |
|---|---|---|---|
| tt | 135 | 0.28 | 0.28 (40 ps) |
| ss_hot | 273 | 0.14 | 0.20 (59 ps) |
| ff_cold | 78 | 0.43 | 0.40 (36 ps) |

The pulse widths of the last column are those measured for pulse_gen (doc/notes/inj-pulse-width.md).

## Cause

The switch's source and drain sit at the tank's common mode of about 0.75 to 0.9 V, so its gate overdrive is the supply less that and less its threshold. The on-resistance therefore changes by a factor of 3.5 between ss_hot and ff_cold, and β follows it. The wider pulse of the slow corner makes up only part of that.

## Fix

Not fixed in the switch alone. β must be held by the pulse, either by a width trim from the logic or by a pulse_gen delay that is starved from the bias cell so that its width rises as the switch weakens. Sizing the switch can only move the whole range, and W = 14 µm puts tt at 0.28.
