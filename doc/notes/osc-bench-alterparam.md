# Band bits that did not change between runs

## Symptom

In the first oscillator bench, bands 0 and 4 gave the same frequency, as did bands 3 and 7, and the control voltage had no effect.

## Cause

The bench changed all parameters of a run with one `alterparam b0=.. b1=.. b2=.. dv=..` line. ngspice 45 applies only the first assignment of such a line and ignores the rest without a warning.

## Fix

benches/osc.py writes one `alterparam` line per parameter before each `reset`.
