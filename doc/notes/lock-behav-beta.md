# β of the behavioural tank against the real oscillator

## Symptom

At tt the whole deck gives β = 0.115 near its lock point (pull-in from the pulse centre, pump held, reference at 16 free-running periods), and the behavioural tank of the settling run gives 0.172 with the same transistor pulse generator and injection switch, 49% more against the 10% allowed. The two lock points differ by 10 ps (467.4 and 477.1 ps after the pad edge). The limiter knee of the behavioural core was tried as a fitting knob: 0.02, 0.05 and 0.15 V gave a β near 1 (the error settled within two pulses), 0.172 and 0.208, so no knee reaches 0.115.

## Cause

Not known yet. The behavioural core is a tanh current across the tank, and its centre tap is held at the real tank's mean common mode, 0.666 V. The real pair draws its tail current through the centre tap and conducts on both sides while the switch shorts the tank, so it answers the pulse differently. The real β also depends on the side from which the error approaches (0.25 from below against 0.115 from above in the first runs at tt), so only runs from the same start can be compared.

## Fix

Not fixed yet. The bench prints both figures (deck_beta, settle_beta) and their difference, and the lock bench fails while they differ by more than 10%. A core built from two square-law devices on a tail current source, fitted to the common mode and swing, is the next thing to try.

At ss_hot the whole deck's pull-in from the pulse centre, pump held and the reference at 16 free-running periods, drifted by about 3.5 ps a cycle from −9.8 ps through the midpoint into the other state within 17 cycles, so no β was read there. Not fixed yet.
