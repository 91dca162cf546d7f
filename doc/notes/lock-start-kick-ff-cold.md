# Start-up kick and the operating point at ff_cold

## Symptom

In `.ci/run` on commit dfa303b the lock bench stopped at ff_cold in its first band run (band 2, zero control): gmin and source stepping failed with a singular matrix at an internal node of a tank_tune MIM capacitor, and the MIM model's expression then overflowed (cosh out of range), so ngspice gave up at the first time point. The same failure stopped the whole-deck preroll at ff_cold earlier (lock runs manual).

## Cause

The decks start the oscillator with `.ic` on the tank nodes, 20 mV either side of 0.6 V, because a kick across the coil would be shorted at dc. At ff_cold the tank's common mode is 0.50 V, so the operating point was forced 100 mV away from its own solution, and Newton's steps ran out of the MIM model's range. The failed deck, rerun with the kick centred at 0.50 V or at 0.55 V, runs through, and with no kick at all the oscillator still starts from the deck's own asymmetry within 2 ns.

## Fix

The kick is centred at 0.55 V, within 50 mV of the tank's common mode at every corner. With it, the band and free-running decks of that CI run (tt bands 2, 4 and 5, ss_hot bands 2, 5 and 6, ff_cold bands 2 and 5, and the free-running runs at tt and ss_hot) all run through.

This is not enough. In `.ci/run` on commit 45773af the ff_cold band 4 deck failed in the same way with the kick at 0.55 V. Rerun with the kick centred at 0.50 V it runs through, and with no kick at all it fails as well, so at ff_cold the operating point needs the tank held close to its own level. A start that converges in every band at ff_cold is not built yet. The settling deck already centres its kick on the measured common mode.

The det bench's mismatch sample 23 stopped in the same way in its own oscillator run (band 6), where the kick is a current pulse and not an `.ic`. That case was not looked into.
