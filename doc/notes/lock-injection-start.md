# Injection run from a 50 ps error

## Symptom

With each run's reference placed from a free-running preroll, the injection run at tt started with the tank's zero crossing about 50 ps after the first injection instant (97 ps from the final lock point by the bench's own measure). It did not lock in 0.6 µs. Every reference cycle held 16 output cycles, but the timing error wandered by 74 ps over the last 50 cycles, and the free-running detuning grew from 1.4 to 1.9 MHz. This was the third sign-off run of .ci/run in a fresh clone, on the commit that followed 7b711eb.

## Cause

A start near the midpoint between the two lock states, which lie 125 ps apart, pulls in slowly, because the injection's restoring force is smallest there. The pump was released 40 ns after injection started, while the held voltage was still large, so the tracking loop integrated the pull-in transient and moved the control away from 4 GHz.

## Fix

Not fixed yet. The lock bench keeps a fixed reference delay, which starts the injection run about 10 ps from its lock point at tt, and the run locks. The handover of the architecture holds the pump for 64 cycles (1 µs) after injection starts, and that hold has to be built into the injection run, and checked from a 50 ps start, before the run meets its specified starting error.
