# Settling acquisition still drifting after 700 ns

## Symptom

The settling run of the lock bench at tt (behavioural oscillator and divider, every other block on transistors) started 0.45 ns from lock at the PFD and did not meet the lock rule at 700 ns. Every reference cycle held 16 output cycles, but over the last 50 cycles the timing error spread by 11.5 ps and its mean moved by 11.5 ps between the halves. The PFD error fell from 72 ps at 220 ns to 16 ps at 700 ns, and the control from 13.4 to 8.4 mV between 500 and 719 ns, without settling.

## Cause

The static phase offset of the PLL follows the control, because the PFD stage of the pump has an output conductance (design note on the steering gain, and the first finding of the review of the first lock), so the loop settles along a slow tail. The behavioural divider adds up to one time step (5 ps) of edge jitter through its adc_bridge, seen as ±2 ps on the ck_p to fb_i delay, which the PLL filters and which does not cause the drift.

## Fix

Not fixed yet. The pump's PFD current over the control range is being reworked, and the settling run will be repeated on it.
