# β from two reference periods on the whole deck

## Symptom

The first way of measuring β in the lock bench locked the whole deck, pump held, with the reference period 2 ps above and below 16 free-running periods, and took β from the two locked errors. At tt neither run settled in 16 reference cycles (68 ns). The run at the long period drifted by 0.65 ps a cycle to the end, and the two runs cost 487 CPU s together.

## Cause

The runs started at the pulse centre (32.5 ps early, see the design note on the reference placement), 17 ps from the lock point and a further 8 ps from the shifted equilibrium that a 2 ps error per cycle gives at β 0.25. From there the pull-in takes longer than 16 cycles, and a run long enough to settle twice would cost over 8 CPU minutes a corner.

## Fix

β is taken from one pull-in at zero detuning instead: the steps of the timing error between pulses shrink by 1 − β each, and their geometric limit gives the lock point. One 12-cycle run from the pulse centre serves, for the real oscillator and for the behavioural one alike.
