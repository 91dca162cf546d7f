# Tuning overlap at ss_hot

## Symptom

The tune bench on the extracted layout of tank_tune (`signoff run signoff/tank_tune.toml`, cells and layout of commit 1a1b1b9) gives tune.overlap_min_pct −17.99% at ss_hot against at least 10%, while tt gives 15.13% and ff_cold 100.6%. The worst pair is bands 3 and 4 at every corner.

## Cause

At ss_hot the pair's reach toward each other over the search window is 49.2 MHz against a 60.0 MHz step, where tt has 61.7 against 53.6 MHz. The small-signal gain falls to 105 MHz/V from 123 at tt, and the step of the switched bank grows. The schematic run shows the same trend (−0.64% at ss_hot against 37.55% at tt), so most of it is the varactor's C–V slope at 125 °C and the slow corner, not the layout. The transient osc bench has not been run at ss_hot on these cells.

## Fix

Not made. The pair 3 and 4 is the bank's major carry, where bit 2 switches in and bits 0 and 1 out, and its step is the largest at every corner. A larger varactor share of the tank or a trimmed bit 2 would be needed, and the small-signal reading runs about 9.5 points above the transient one at tt (doc/tune.rst), so the margin must be taken on the small-signal figure.
