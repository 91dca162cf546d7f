# Detector bench time step at ff_cold

## Symptom

With the injection switch of commit 3a2e45d, the det bench at ff_cold runs far slower than at the other corners. ngspice keeps a step of about 1 ps over the whole run instead of the 5 ps it takes elsewhere, and the first 6 ns of the bench's sweep cost 140 to 180 CPU s against 8 s with the former switch. At tt and ss_hot the bench takes 38 and 22 CPU s and reads det.offset_ps +2.03 and +0.69 (against +1.90 and +0.60 on commit 3445666), from `signoff sim signoff/risinj.toml det --corner CORNER --samples 0` on commit ddd7270 (schematic).

## Cause

Not found. The det bench hangs the switch on a copy of the stand-in tank, fed through 50 Ω from behavioural sources. Copies of the deck's first 6 ns gave:

| switch in the det deck | CPU s |
|---|---|
| 14 µm lvt with half-size dummies (commit 0836ab9) | 8 |
| the same without the dummies | 149 |
| 30 µm lvt between two res_high_po (commit 3a2e45d) | 179 |
| the same with 5 fF on each inner node | 179 |
| the same with plain 190 Ω resistors | 162 |
| 30 µm lvt alone, no dummies | 157 |
| as above, with 10 fF on each inner node or on inj_g | 143 |

The slow runs step finely from the start, not only around the pulses, and neither the poly model nor the inner nodes' capacitance is the cause. Only the half-size dummies on the tank nodes (gate on inj_g) made the step long again (8.3 CPU s for the same 6 ns with the switch of commit 3a2e45d).

## Fix

The dummies (7 µm lvt on each tank node) are back in the switch, beside the series resistors. The full det bench at ff_cold then runs in 35 CPU s and reads det.offset_ps −0.42 and a slope of −11.65 mV/ps. Without them it stopped at its 900 s limit. Why the dummies help was not found.
