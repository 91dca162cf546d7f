# Tracking of the wrong sign with the rising crossing on the pulse

## Symptom

The first settling run of the two-run lock bench at tt locked injection with the tank's rising crossing on the pulse centre, from 51.5 ps away and 2 MHz above 4 GHz, and pulled in within 60 ns with the pump held. Once the pump was released into tracking at 180 ns, the control rose from 19.8 to 24.4 mV in 300 ns, so the free-running detuning grew instead of shrinking, and the run failed the bench's tracking rule although its timing met the lock rule.

## Cause

This is the state in which the polarity bit of the sampler is wrong (the ninth finding of the review of the first lock): the rising crossing on the pulse centre puts ck_n's edge on the other side of the latch's window, so the chopper leaves the held voltage with the wrong sign.

## Fix

Not fixed yet in the sampler. The settling run now starts with the falling crossing on the pulse centre, the state of the first lock, and the ten-cycle deck runs check the sign of tracking in both states, so the rising state fails the lock bench until the sampler's repair lands.

The polarity latch that followed gave both states the same sign, but the wrong one. The chopper's sense was reversed afterwards (design note on the sign of the tracking loop).
