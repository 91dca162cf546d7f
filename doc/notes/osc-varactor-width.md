# Wide varactors lose their tuning at 4 GHz

## Symptom

The first tank_tune had one cap_var_lvt of W = 60 µm, L = 0.5 µm on each side. The oscillator bench at tt measured a Kvco of −23 MHz/V, with the wrong sign, and a differential swing of only 0.86 V peak for 2.5 mA.

## Cause

The kit model puts the gate poly resistance in series with the varactor, and that resistance grows with W/L. At 4 GHz a W = 60 µm device has a quality factor of 1.1 at 0 V and 0.2 at 0.8 V, so its effective capacitance falls as the bias moves toward accumulation instead of rising. Narrow fingers are much better, but even W = 4 µm, L = 0.5 µm gives a Q of only 2 to 4 between 0.3 and 0.8 V (AC analysis of one device at 4 GHz, tt).

| W × L (µm) | C at 0 V (fF) | Q at 0 V | C at 0.8 V (fF) | Q at 0.8 V |
|---|---|---|---|---|
| 60 × 0.5 | 26.7 | 1.1 | 10.4 | 0.2 |
| 8 × 0.5 | 7.2 | 19 | 30.4 | 2.7 |
| 4 × 0.5 | 4.1 | 32 | 16.7 | 3.9 |
| 2 × 0.5 | 2.5 | 41 | 9.1 | 5.0 |

## Fix

The varactors are built from repeated W = 4 µm, L = 0.5 µm instances. The remaining varactor loss is the main reason the swing is below the coil-only estimate, so the varactor area is kept to what Kvco needs.
