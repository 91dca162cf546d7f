# Kvco spread over the corners

## Symptom

After the tank moved to the 7.5 nH coil, with the varactor offsets of 0.2 and 0.6 V, the oscillator bench gave kvco_mhz_per_v = 160.5, 142.4 and 138.5 at tt, ss_hot and ff_cold (schematic, the first sizes for the 7.5 nH coil with 3 µm fingers and a 0.9 mA tail, which were not committed). The tracking gain follows Kvco, and its other factors already spread by about ±10%, so Kvco should stay within ±8% of tt.

## Cause

Each varactor chain sees its offset less vtune_p − vcm. The cap_var_lvt transition is steep and moves with process and temperature. In the tuning tables, the steepest part of the band nearest 4 GHz lies between +0.13 and +0.42 V at ff_cold and between −0.42 and −0.13 V at ss_hot, while tt sits near the peak of the summed slope. With two offsets 0.4 V apart the summed slope has a peak, so both corners lose gain.

## Fix

The offsets are spread to 0.15 and 0.75 V (divider Rref1 to Rref5 of 7.71, 30.87, 15.43, 30.87 and 7.71 µm, the same 92.6 µm in all, so the same current). The summed slope is then close to flat over the shift between corners, and the varactor fingers are widened from 3 to 4.2 µm to bring the gain back up.

Kvco at the band nearest 4 GHz from two-point runs of the bench's deck at ±0.13 V (bands 5, 6 and 3 at tt, ss_hot and ff_cold, schematic, 3 µm fingers):

| offsets (V) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0.2 and 0.6 | 160.8 | 142.5 | 138.5 |
| 0.1 and 0.6 | 148.3 | 130.2 | 129.4 |
| 0.15 and 0.65 | 140.8 | 132.7 | 126.9 |
| 0.1 and 0.7 | 121.7 | 119.8 | 115.2 |
| 0.05 and 0.75 | 104.0 | 105.2 | 105.2 |
| 0.15 and 0.75 | 117.3 | 117.9 | 116.2 |

With the final sizes, `signoff sim signoff/risinj.toml osc --corner C` gives 153.0, 153.1 and 145.6 MHz/V at tt, ss_hot and ff_cold (commit 839b450), so ss_hot is 0.1% above tt and ff_cold 4.8% below. The band that holds 4 GHz, and so the point where Kvco is read, moves between corners (bands 5, 5 and 3, centred at 4.018, 3.981 and 3.981 GHz), which alone changes Kvco by about 3% for each 1% of frequency. With fingers of 4.05 µm and the 10 ns runs of the former bench the same command gave 144.4, 152.5 and 145.6 MHz/V, with tt on band 4.

Each offset is still shared by one chain with its gate on vtune_n and one with its well on vtune_p, so the common mode of the control still cancels to first order.
