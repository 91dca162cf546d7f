# Behavioural varactor built on ddt()

## Cause

The first varactor was a B-source with `i = C(vtune)·ddt(v(tank_p,tank_n))`. It did not act as a lossless capacitor under trap and fed energy into the tank. With a 1.4 mA limiter the swing reached 1.54 V, above the 0.92 V that the limiter can deliver into the loaded tank. The frequency also moved by 10 MHz between limiter currents of 1.1 and 1.4 mA, and at 1.4 mA Kvco read 34 MHz/V against the 145 MHz/V written into the expression.

## Fix

The variable charge is kept on a real 0.1 pF capacitor. A B voltage source drives it with the tank voltage times `sqrt(C/0.1 pF)`, and its current, sensed by a 0 V source, is fed back across the tank through the same gain. The integrator then handles the charge like any other capacitor. free.sp now reads 1.19 V peak at 1.4 mA and a Kvco of 142.4 MHz/V between vtune 0 and 0.1 V.
