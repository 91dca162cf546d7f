# Narrow multi-finger pfet_01v8 fails in ngspice

## Symptom

ngspice stopped with "Fatal: Vsat at current temperature is not positive" (or "u0 is not positive") for the transconductor tail legs.

## Cause

pfet_01v8 at L = 1 with fingers of 0.42 or 0.5 µm and nf of 3 or more (W 2.94 nf 7, W 1.5 nf 3, W 2 nf 4) falls into a model bin with invalid parameters in the combined library. The same finger width with nf = 1 or 2 simulates normally.

## Fix

The tail legs are single-finger devices (W 3.5, 1.5 and 5.25, L 1). Keep narrow pfet_01v8 at L = 1 to one or two fingers, or check the geometry in a one-line deck first.
