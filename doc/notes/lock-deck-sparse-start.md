# Deck injection twin at ff_cold: no operating point on KLU

## Symptom

With the transient operating-point fallback switched off (design note on the bench runs' solver bounds), the lock bench's twin injection run at ff_cold (deck_inj_held, pump held) found no operating point in any of its four ways of starting, so both deck injection parts failed without a verdict (`python3 benches/lock.py --corner ff_cold --folder build/run/final` on commit 10d1720, schematic).

## Cause

In all four starts Newton, dynamic and true gmin stepping failed, and source stepping stopped on a singular matrix at a varactor's inner node (xdut.xosc.xtune.xca1p0.p2). Every start ran on KLU. Before, the fallback's transient operating point had solved these decks after its full 10 µs.

## Fix

A fifth start holds the tank as the first does, 40 mV apart about its common mode, and runs on Sparse 1.3 (`.option method=trap`), as the det bench does when KLU fails its operating point. The same deck with that start passed its operating point by source stepping in 14 CPU s and ran to its end (ngspice on a copy of the failed run's deck).
