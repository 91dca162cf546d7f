# Start-up kick and the operating point at ff_cold

## Symptom

In `.ci/run` on commit dfa303b the lock bench stopped at ff_cold in its first band run (band 2, zero control): gmin and source stepping failed with a singular matrix at an internal node of a tank_tune MIM capacitor, and the MIM model's expression then overflowed (cosh out of range), so ngspice gave up at the first time point. The same failure stopped the whole-deck preroll at ff_cold earlier (lock runs manual).

## Cause

The decks start the oscillator with `.ic` on the tank nodes, 20 mV either side of 0.6 V, because a kick across the coil would be shorted at dc. At ff_cold the tank's common mode is 0.50 V, so the operating point was forced 100 mV away from its own solution, and Newton's steps ran out of the MIM model's range. The failed deck, rerun with the kick centred at 0.50 V or at 0.55 V, runs through, and with no kick at all the oscillator still starts from the deck's own asymmetry within 2 ns.

## Fix

The kick is centred at 0.55 V, within 50 mV of the tank's common mode at every corner. With it, the band and free-running decks of that CI run (tt bands 2, 4 and 5, ss_hot bands 2, 5 and 6, ff_cold bands 2 and 5, and the free-running runs at tt and ss_hot) all run through.

This was not enough. In `.ci/run` on commit 45773af the ff_cold band 4 deck failed in the same way with the kick at 0.55 V. Rerun with the kick centred at 0.50 V it runs through, and with no kick at all it fails as well.

## Second fix

Which start converges is close to chance. The failed band 4 deck of that run, and the band 5 deck beside it, were tried with these starts, each one run to its first time point at ff_cold:

| start | band 4 | band 5 |
|---|---|---|
| tank held at 0.55 V, 40 mV apart (the deck as it was) | fails | converges |
| the same, without KLU | converges | fails |
| the same, without the plain Newton step (noopiter) | fails | converges |
| tank held at 0.50 V, 40 mV apart | converges | not run |
| tank guessed (.nodeset) at 0.50 or 0.55 V, or at 0.57 and 0.53 V, no kick | converges | not run |
| tank guessed at 0.60 V, or no guess and no kick | fails | not run |
| tank guessed at 0.53 V and a 1 mA current pulse across it | converges | fails |
| the same, without the plain Newton step | converges | fails |
| the same, without KLU | converges | converges |

With the guess at 0.53 V and the current pulse (KLU on), tt band 4, ss_hot band 6 and ff_cold bands 2 to 4 started oscillating within 0.5 ns (1.6 to 1.9 V peak to peak). The whole deck's operating point is fragile because the varactor model's charge expression (log cosh) overflows as soon as a Newton step leaves its range, and no single start was found that converges in every band.

The lock decks therefore carry four starts (lock_decks.starts): the tank held near its common mode, the tank guessed at 0.53 V with a current pulse across it, the tank held at 0.50 V, and the guess and pulse without the plain Newton step. The next start is run only when the operating point of the last one failed, its log is kept as ngspice.startN.log, and the bench prints start_way_RUN for every run that needed one. A run whose every start fails still fails the bench. With the ladder, `python3 benches/lock.py --corner ff_cold` on commit 701899c got through its band search, free-running runs and fit; band 4, beta_deck and free0 needed the second start.

The det bench's mismatch sample 23 stopped in the same way in its own oscillator run (band 6), where the kick is a current pulse and not an `.ic`. The det bench now tries the same guess at 0.53 V (with KLU, then without) when its oscillator run's Newton steps leave the model's range; sample 23's band 6 deck of that run converges with the guess. The osc and inj benches do not have the ladder.
