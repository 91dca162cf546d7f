# Deck injection twin at ff_cold: no operating point on KLU

## Symptom

With the transient operating-point fallback switched off (design note on the bench runs' solver bounds), the lock bench's twin injection run at ff_cold (deck_inj_held, pump held) found no operating point in any of its four ways of starting, so both deck injection parts failed without a verdict (`python3 benches/lock.py --corner ff_cold --folder build/run/final` on commit 10d1720, schematic).

## Cause

In all four starts Newton, dynamic and true gmin stepping failed, and source stepping stopped on a singular matrix at a varactor's inner node (xdut.xosc.xtune.xca1p0.p2). Every start ran on KLU. Before, the fallback's transient operating point had solved these decks after its full 10 µs.

## Fix

A fifth start holds the tank as the first does, 40 mV apart about its common mode, and runs on Sparse 1.3 (`.option method=trap`), as the det bench does when KLU fails its operating point. The same deck with that start passed its operating point by source stepping in 14 CPU s and ran to its end (ngspice on a copy of the failed run's deck).

## Band 5 at ff_cold

In the .ci/run on commit 000bb81 the lock bench stopped at ff_cold in its band choice: band 5's deck failed its operating point in all five starts, the Sparse one included (source stepping stopped on a singular matrix at another varactor's inner node), so the corner gave no value. A sixth start repeats the Sparse one with ngspice's transient operating point allowed ten steps of 10 ns (`optran 1 1 1 10n 100n 0`), as the noise budget's decks have. That deck, a copy of the failed band 5 run, passed its operating point through the transient operating point and ran to its end in 31 CPU s. The fallback stays bounded by its count of steps, so a deck that still fails does so in seconds.

The whole bench at ff_cold now runs through its band choice with it (`python3 benches/lock.py --corner ff_cold --width 2 --folder build/run/before` on commit 73b697a, schematic). Band 5 failed its operating point in its first five starts, each on a singular matrix at xdut.xosc.xtune.xca1p0.p2, and ran on the sixth, which took 107.3 CPU s with the five failed starts. The search went on to band 3 (4.0153 GHz), as before. free0 ran on its third start, and free2 and deck_inj_held on their second, after the same singular matrix on KLU.
