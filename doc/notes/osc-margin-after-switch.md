# Coverage margin after the injection switch and sampler changes

## Symptom

With the 30 µm injection switch and its dummies, and the sampler coupled through 205 fF onto a fixed level, the oscillator bench gave osc.cover_high_ghz 4.125 at ss_hot (0.6% above the 4.10 GHz row) and osc.cover_low_ghz 3.726 at ff_cold (4.5% below 3.90 GHz). The architecture's revision keeps at least 1.5% at both ends, because the drawn bank adds capacitance to every band. Run: `signoff sim signoff/risinj.toml osc --corner tt,ss_hot,ff_cold --samples 0` on commit 4a56940 (schematic).

## Cause

Both blocks add capacitance on the tank nodes, which moved every band down by about 2.5%, so the top of the coverage lost its margin while the bottom gained.

## Fix

The fixed MIM across the tank (C5 in tank_tune) was cut from 4.9 × 4.85 µm to 4.4 × 4.4 µm, about 47.5 to 38.7 fF. The same bench then gives 3.693 to 4.285 GHz at tt, 3.621 to 4.239 GHz at ss_hot and 3.789 to 4.307 GHz at ff_cold, so the margins are 2.8% at the bottom (ff_cold) and 3.4% at the top (ss_hot). The band overlap is 39.5, 33.2 and 56.1% and Kvco 147.4, 157.3 and 149.2 MHz/V.
