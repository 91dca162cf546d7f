# Injection run from a 50 ps error

## Symptom

With each run's reference placed from a free-running preroll, the injection run at tt started with the tank's zero crossing about 50 ps after the first injection instant (97 ps from the final lock point by the bench's own measure). It did not lock in 0.6 µs. Every reference cycle held 16 output cycles, but the timing error wandered by 74 ps over the last 50 cycles, and the free-running detuning grew from 1.4 to 1.9 MHz. This was the third sign-off run of .ci/run in a fresh clone, on the commit that followed 7b711eb.

## Cause

A start near the midpoint between the two lock states, which lie 125 ps apart, pulls in slowly, because the injection's restoring force is smallest there. The pump was released 40 ns after injection started, while the held voltage was still large, so the tracking loop integrated the pull-in transient and moved the control away from 4 GHz.

## Fix

The two-run lock bench places the reference from its own runs and starts the settling injection run at least 50 ps from the lock point, with the pump held for the pull-in time from the midpoint between the lock states. At tt the settling run pulled in from 51.7 ps within 60 ns, and the pull-in from the midpoint (58.6 ps) took 48 ns, so the hold is 12 reference cycles until the other corners are measured. The whole-deck runs of `make lock-deck` start from 55 ps with the same hold, and have not been run yet.
