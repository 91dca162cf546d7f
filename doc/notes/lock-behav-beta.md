# β of the behavioural tank against the real oscillator

## Symptom

With β read from reference steps in lock (note "β of the whole deck read from its start-up drift"), the settling deck's tanh-limited tank gives β = 0.586 at tt against 0.531 for the whole deck, 10.4% above it against the 10% that the lock bench allows. At ss_hot it gives 0.447 against 0.429 (+4.2%). Runs: `python3 benches/lock.py --corner tt --beta-only` and `--corner ss_hot` on commit b9fc3c2 (schematic).

## Attempts

Each attempt below reran the settling β deck of that tt run with one change, pump held, reference at 16 free-running periods, 20 ps steps.

| change to the behavioural tank | β (up, down) | swing (V) |
|---|---|---|
| as built: tanh knee 0.05 V | 0.602, 0.570 | 0.897 |
| knee 0.025 V | 0.590, 0.564 | 0.898 |
| knee 0.1 V | 0.580, 0.587 | 0.893 |
| knee 0.3 V, limiter current 0.42 mA | 0.567, 0.601 | 1.132 |
| 5 Ω in series with the tuning capacitance | 0.591, 0.570 | 0.775 |
| 12 Ω in series | 0.559, 0.580 | 0.652 |
| 30 Ω in series | 0.392 (pull-in only) | 0.464 |
| the whole deck's β run moved from zero control to the injection preset, as the settling deck's (whole deck 0.538, 0.520) | 0.602, 0.570 (+10.8%) | 0.897 |
| the transistor core (vco_core) in place of the limiter, pull-in read | 0.597 against the tanh tank's 0.644 | 1.262 |

The limiter's shape moves β by about 2%, and a series loss moves it only by collapsing the swing, so neither matches the real tank. The real core gives the same β as the limiter. A run with the real tuning network (tank_tune) across the tanh-limited core stopped at its first steps in ngspice (cosh out of range at a varactor node), so the network's own share was not measured.

## Cause

Not isolated. What is left is the tuning network, whose varactors change their capacitance over the cycle while the behavioural capacitance is linear, so the switch may see a different capacitance near the crossing than the one that sets the frequency.

## Fix

Not fixed. The lock bench keeps its 10% check and fails at tt by 0.4 points.
