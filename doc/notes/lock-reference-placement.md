# Reference placed from the source's delay

## Symptom

A run of the lock bench whose reference was placed to put the injection pulse centre on a tank crossing started 32.5 ps early at tt, every time. This was the first β run of the two-run lock bench on the whole deck.

## Cause

The placement set the delay of the reference source to the time wanted for the pad crossing. The pad crosses half the supply half-way through the source's 50 ps edge, and the 50 Ω source then charges the pad, so the crossing trails the source's delay by about 32 ps.

## Fix

The bench measures that lag from its own free-running run (the pad crossings less the source's edges) and takes it off every delay that it places.
