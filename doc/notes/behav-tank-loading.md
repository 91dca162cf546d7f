# Common-mode resistors loaded the tank

## Cause

The tank nodes were tied to vcm through 1 kΩ each, which is 2 kΩ differential across the 691 Ω loss. The loaded Q fell to about 8, and the swing at a 1.2 mA limiter dropped from 1.01 V to 0.72 V.

## Fix

The common-mode resistors are 100 kΩ, which loads the tank by less than 1%.
