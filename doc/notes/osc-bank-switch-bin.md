# Bank switch fingers with no model bin at ff_cold

## Symptom

With the bank scaled for the 7.5 nH coil, the oscillator deck at ff_cold stopped before the first transient with "Fatal: u0 at current temperature is not positive" and "Pclm is not positive" for xtune.xm2 (nfet_01v8, L = 0.15 µm, W = 6 µm in two fingers of 3 µm). tt and ss_hot ran.

## Cause

A finger of 3 µm at L = 0.15 µm falls into a BSIM4 bin of the kit whose parameters turn invalid at −40 °C and the ff process, as in the design note on model bins.

## Fix

The bank switches keep 4 µm fingers: W = 4, 8 and 16 µm in 1, 2 and 4 fingers for bits 0, 1 and 2. The oscillator bench then runs at all three corners.
