# Deck runs released too early for their placement

## Symptom

In `.ci/run` on commit 7a9ccec the lock bench stopped at every corner after its free-running run at the settled control, with "PlacementError: edges: 2 edges, at least 3 needed". No deck run was made, so that run's CPU time (129.3 CPU minutes) leaves out about 24 minutes of deck runs.

## Cause

To save CPU time the deck runs had been released at 10 ns instead of 14 ns, and the free-running run that places their reference was cut to the same length. The reference's pad edges fall at about 0.4, 4.4 and 8.4 ns, and the placement reads the edges before the release from the divider's phase, so it needs three edges and found two.

## Fix

The release is back at 14 ns. The time was saved elsewhere: the settling acquisition run now starts 0.42 ns from lock at the PFD and lasts 1.05 µs (tt and ff_cold settled within 810 ns in that CI run), the settling injection run tracks for 200 ns, and the free-running and fit runs last 12 ns.
