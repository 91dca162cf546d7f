# Deck runs released too early for their placement

## Symptom

In `.ci/run` on commit 7a9ccec the lock bench stopped at every corner after its free-running run at the settled control, with "PlacementError: edges: 2 edges, at least 3 needed". No deck run was made, so that run's CPU time (129.3 CPU minutes) leaves out about 24 minutes of deck runs.

## Cause

To save CPU time the deck runs had been released at 10 ns instead of 14 ns, and the free-running run that places their reference was cut to the same length. The reference's pad edges fall at about 0.4, 4.4 and 8.4 ns, and the placement reads the edges before the release from the divider's phase, so it needs three edges and found two.

## Fix

The release is back at 14 ns. In `.ci/run` on commit b0e23f9 the time was sought elsewhere instead: the settling acquisition from 0.42 ns for 1.05 µs, 200 ns of tracking in the settling injection run, and 12 ns free-running and fit runs. That run took 155.1 CPU minutes, and at tt the settling acquisition then missed the lock rule (settled at 776 ns, drift 2.6 ps over the last 200 ns) and the settling injection run was not locked either, where 1.2 µs and 250 ns had held both. Those two runs are back at 1.2 µs from 0.45 ns and 250 ns, and the 12 ns free-running and fit runs stay.
