# Oscillator frequency depends on the time step

## Cause

Trap integration shortens the phase advance per step of a sine, so the tank runs slow by about (ωh)²/12. free.sp with the same parameters gave 4.0049 GHz at a 1 ps maximum step, 4.0043 GHz at 2 ps and 4.0000 GHz at 5 ps. A tracking run at 2 ps, calibrated at 5 ps, started 4 MHz further from 4 GHz than intended and drove the tuning voltage to −0.93 MHz of apparent detuning instead of +0.95 MHz.

## Fix

The free-running frequency (`fcal`) is calibrated with free.sp at the maximum step of the run that uses it. With matched calibrations the tracking run at 5, 2 and 1 ps ends at 0.946, 0.922 and 0.921 MHz of detuning, with a final timing error of 1.34, 1.38 and 1.39 ps.

Note that the whole transistor deck at 50 steps per cycle can carry the same shift of about −5 MHz. The oscillator bench that feeds the model must run at the step of the deck it is compared with.
