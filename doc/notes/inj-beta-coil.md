# Injection strength on the 7.5 nH tank

## Symptom

With the tank moved to a 7.5 nH coil, the inj bench reads β of 0.50, 0.36 and 0.58 at tt, ss_hot and ff_cold (up and down steps 0.56 and 0.43 at tt), against 0.2 to 0.3. The figures come from `signoff sim signoff/risinj.toml inj --corner tt,ss_hot,ff_cold --samples 0` on commit 3445666 (schematic).

## Cause

The tank capacitance fell from 583 to 690 fF to 195 to 232 fF, while the injection switch and the pulse stayed as they were. One pulse of the same switch removes a larger share of the tank's energy, so β rose by about 1.8 times. The spread between the corners is the one the review of the first lock describes (F2), since the pulse width still comes from inverter delays and the switch's on-resistance follows mobility.

## Fix

Not fixed yet. The switch is to be scaled down together with the scheme that holds β over the corners, because a smaller switch alone keeps the 1.6 to 1 spread.
