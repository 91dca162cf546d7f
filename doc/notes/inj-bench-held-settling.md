# Injection bench held-voltage settling

## Symptom

The inj bench reads each point's held voltage over cycles 18 to 21 of its run, and each point of the other lock state over cycles 17 and 18. The tracking balances move with that window by 0.05 to 0.1 MHz a cycle, so they are read on a slow transient. The bench cannot be cut to 180 CPU s a corner by settling its locked runs for fewer cycles. At tt (278 CPU s on this machine, 0.48 CPU s per simulated ns of locked runs) that needs about 205 ns less, or about ten settling cycles fewer in each of the five locked runs. With eight settling cycles the points fail the bench's lock check, and with ten balance_mhz_fall reads 1.39 MHz against 0.54 MHz.

## Cause

Three slow parts of the deck set the held voltage after the start.

1. The held nodes. The hold capacitor shares its charge with the pump's input pair once a cycle, so vs_p − vs_n follows the sampled tank at about 0.88 to 0.9 a cycle, a time constant of 8 to 10 reference cycles. It starts at zero (both held nodes at 0.75 V), and the first pulses, 29 ps from the lock point, drive it well past its settled value at the points away from the balance (156 mV at cycle 3 at the −1.5 MHz point, settling toward 107 mV).
2. The sampler's input. Each coupling capacitor (200 fF) is biased through 230 kΩ of res_high_po, about 46 ns, from a divider node of about 90 ns. When the oscillator starts, the tank's common mode falls, and sin_p and sin_n (0.57 and 0.61 V at the first pulse) climb back to about 0.672 V through the whole run. Their difference, which adds to the held voltage, depends on the point.
3. The tuning network's bias ladder. Oscillation shifts the wells' bias, and vhi1 climbs from 0.975 V at the first pulse to 1.004 V over about 100 ns, which moves the free-running frequency and with it the timing error (2.11 ps at cycles 18 to 21 of the centre point, 1.79 ps at cycle 56). This part runs the same course at every point, to 0.01 mV.

## Readings of longer runs

The tt decks of `signoff sim signoff/risinj.toml inj --corner tt --samples 0 -j 1` on commit f619767 (schematic) were copied with 60 reference cycles (the centre point without its reference steps) and read by the bench's own locked_figures, state_balance and spur_at_offsets with the window moved. At the bench's windows each copy repeats the bench's figures to within one unit of the last printed digit.

| first window cycle, points (4 cycles) | balance_mhz_fall | spur_dbc |
|---|---|---|
| 8 | the lock check fails (9.9 ps over 8 cycles) | |
| 10 | 1.389 | not placed |
| 14 | 0.812 | −43.55 |
| 18 (the bench) | 0.540 | −44.74 |
| 22 | 0.403 | −45.48 |
| 30 | 0.294 | −46.17 |
| 40 | 0.266 | −46.41 |
| 50 | 0.268 | −46.43 |

| first window cycle, other lock state (2 cycles) | balance_mhz_rise |
|---|---|
| 9 | 0.960 |
| 13 | 0.483 |
| 17 (the bench) | 0.267 |
| 21 | 0.162 |
| 29 | 0.089 |
| 37 | 0.077 |
| 55 | 0.093 |

Settled, the tt balances are about 0.27 MHz (falling state) and 0.08 MHz (rising state), against the bench's 0.54 and 0.27 MHz, and the spur is about 1.7 dB lower. The held voltage at +2 MHz still moves by 0.1 mV a cycle at cycle 56. ss_hot and ff_cold were not run this way.

## Starts tried

- The slow nodes set at their settled values by .ic (held nodes, sin_p, sin_n, the divider node, vhi1 and vlo1) and the first pulse placed at the lock point, at the centre point and at +2 MHz. Within 3 ns of the start the tank's common-mode step pulled vhi1 back to 0.975 V and sin_p to 0.585 V, and at cycle 18 the centre point's held voltage read −1.3 mV against 19.7 mV settled.
- The other lock state as the continuation of a point's run, the reference moved by half a tank period after cycle 10. The held voltage fell from 134.5 to 31.8 mV as pol changed, recovered at about 0.9 a cycle and read about 72 mV at cycles 17 and 18 against 96.4 mV in the state's own run.

## Status

Not fixed. A read of the settled held voltage changes the balance rows' reference figures, and at the held voltage's own rate it costs more cycles than the bench runs now, unless every point starts from a settled state. That needs a decision on the bench's procedure, as for the detector bench (design note on the detector bench's held-voltage settling).
