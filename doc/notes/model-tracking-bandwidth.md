# Tracking bandwidth far below its row

## Symptom

The loop model puts the tracking loop's unity-gain frequency well under the specification's 140 kHz at every corner. `signoff sim signoff/risinj.toml model --corner C --samples 0 -j 1` with the model bench of commit b7dab42 (run on commits d684a55 at tt and 850344b at ss_hot and ff_cold, schematic netlists) gives:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| G, pump current per MHz of detuning (µA/MHz) | 0.0403 | 0.0251 | 0.0626 |
| G against tt | 1 | 0.62 | 1.56 |
| crossover at the balance (kHz) | 94.5 | 51.6 | 161.4 |
| crossover at −0.84 V and +0.84 V (kHz) | 66.2 and 105.0 | 34.0 and 28.7 | 56.5 and 153.7 |
| Kvco at −0.84 V and +0.84 V (MHz/V) | 110.9 and 174.9 | 102.3 and 86.4 | 54.0 and 145.6 |

The phase margin is above 90° everywhere, because the crossover lies far below the filter's zero at 800 kHz.

## Cause

The architecture sized G at 0.087 µA/MHz from a held amplitude equal to the tank swing (0.83 V) and 1 µS of transconductance. The detector bench's slope (13.8 mV/ps at tt) gives a held amplitude A = slope / (2π · 4 GHz) of 0.55 V, and the pump's transconductance at the held common mode (0.76 V) is 0.86 µS at gm_sel 01, against 0.97 µS at the pump bench's 0.6 V. Together with β of 0.30 on the real tank this halves G.

Over the corners G spreads from 0.62 to 1.56 of its tt value, outside the 0.75 to 1.33 of the architecture's revision (changes 1 and 16). The transconductance's replica of the injection switch moves gm by 0.61 and 1.52 of tt (523 and 1312 nS against 864), while β, A and Kvco stay within 20%.

At the tracking limits the varactor's gain changes, by 0.35 to 1.11 of its value at the balance, and the crossover there moves by about the same ratios.

## Fix

Not fixed. At tt G must grow by about 2.1 for the worst point to reach 140 kHz, and over the corners it must stay within about 0.8 to 1.2 of tt. The varactor sets a second limit: at ff_cold Kvco at −0.84 V is 0.35 of its value at the balance, so no G puts both points inside 140 to 260 kHz, which span a ratio of 1.86. Three changes were tried in turn, each on top of what the one before kept. The figures come from the model bench at each corner (`signoff sim signoff/risinj.toml model --corner C --samples 0 -j 1`, model with parameters measured on the schematic), run on copies of the tree whose netlists equal the commits named.

## Transconductance size and spread (kept, c147da0)

The constant-gm cell's resistor is one res_high_po instead of two replicas of the injection switch, and the output mirror is 24:1 instead of 48:1 (design note on the tracking transconductance). The transconductance at the held common mode grows by 2.08 at tt, and its spread narrows from 0.61 to 1.52 of tt to 0.91 to 1.22.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| G (µA/MHz) | 0.0838 | 0.0778 (0.93) | 0.1050 (1.25) |
| crossover at the balance (kHz) | 201.5 | 165.1 | 276.3 |
| crossover at −0.84 V and +0.84 V (kHz) | 139.4 and 225.2 | 106.7 and 89.7 | 95.0 and 262.6 |
| track_bw_khz | 139.4 | 89.7 | 95.0 |
| track_pm_deg | 98.6 | 97.6 | 94.1 |
| handover_settle_us | 1.47 | 2.09 | 1.59 |
| jitter_fs | 176.2 | 199.4 | 208.1 |

ramp_slips is 0 at every corner. The row moves toward its band at every corner and no other model row changes its verdict. The pump bench keeps the PFD stage within ±7.6% over the control range, and the det bench at tt reads −1.473 ps (design note on the tracking transconductance). The row still misses, because the spread of G·Kvco at the balance (0.82 to 1.37 of tt) and the varactor's compression at the tracking limits together span more than 1.86.

## Tracking limits against the drift room (kept, 7854854)

trk_hi and trk_lo move from vcm ± 0.42 V to vcm ± 0.30 V (vt_window's ladder, R1 and R6 111.3 µm, R2 and R5 31.7 µm), and the loop model's track_limit follows. A DC run of bias and vt_window puts the comparators' trip points at ±0.306 V at tt, ±0.290 V at ss_hot (1.71 V) and ±0.320 V at ff_cold (1.89 V), because the ladder divides vdd.

The oscillator bench was run on a copy with extra control points (±0.20, ±0.25, ±0.30 and ±0.34 V, `signoff sim signoff/risinj.toml osc --corner C --samples 0 -j 1`, cells of 48b294c) and summarised at each limit with the bench's own code. The oscillator's drift is read from the frequency table of the model bench's runs in the first section (the band holding 4 GHz, −40 to 125 °C, control fixed), which includes the bias cell. The oscillator has not changed since.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| drift room below and above the window at ±0.30 V (MHz) | 50.5 and 56.2 | 49.9 and 46.8 | 41.0 and 49.8 |
| the same at ±0.25 V (MHz) | 36.7 and 39.2 | 35.1 and 34.4 | 32.0 and 35.5 |
| oscillator drift over −40 to 125 °C, lower and upper half of the control (MHz) | 13.8 to 14.7 and 20.3 to 22.4 | 7.2 to 7.9 and 4.4 to 4.6 | 23.9 to 24.9 and 28.5 to 35.4 |
| coverage at ±0.30 V (GHz) | 3.716 to 4.238 | 3.648 to 4.211 | 3.800 to 4.266 |
| overlap at the search window (%) | 39.5 | 33.2 | 56.1 |

At ±0.25 V the room above the window at ff_cold (35.5 MHz) clears the drift there (up to 35.4 MHz) by only 0.1 MHz, so ±0.30 V is the closest limit that keeps a margin. The model bench (`signoff sim signoff/risinj.toml model --corner C --samples 0 -j 1` on a copy with the cells and the model of 7854854) gives:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| crossover at the balance (kHz) | 201.5 | 165.1 | 276.3 |
| crossover at −0.60 V and +0.60 V (kHz) | 156.3 and 217.7 | 138.0 and 125.5 | 158.8 and 280.8 |
| Kvco at −0.60 V, the balance and +0.60 V (MHz/V) | 123.8, 157.7, 169.5 | 130.9, 154.9, 119.6 | 89.7, 152.8, 155.1 |
| track_bw_khz | 156.3 | 125.5 | 280.8 |

ramp_slips is 0 and no trk flag is raised in either ramp at every corner, and the handover figures do not change. The row is met at tt. At ss_hot the varactor's compression toward +0.60 V still costs 23%, and at ff_cold G is too high for the balance and the upper limit (276 and 281 kHz). The oscillator bench and the injection bench still take the tracking limit as ±0.42 V (benches/osc.py, benches/inj.py, model/risinj/tuning.py), and the logic bench's parameter sets in tests/cases carry track_limit 0.42, so those need the new value.

## Varactor gain toward the tracking limits (kept, 3cf1bd3)

The varactor network has two offset groups, each seeing Voff − (vtune_p − vtune_n)/2 between gate and well. The offset divider (Rref1 to Rref5) moves the groups from 0.15 and 0.75 V to 0.10 and 0.80 V, with the same total resistance and no added device. The lower group then keeps its C-V slope further toward −0.60 V at ff_cold, the upper group further toward +0.60 V at ss_hot, and the gain at the balance falls by 10 to 16%. Three offset pairs were run through the oscillator bench on copies with control points at ±0.30 V (cells of 48b294c, `signoff sim signoff/risinj.toml osc --corner C --samples 0 -j 1`):

| offsets (V) | overlap_min_pct, tt, ss_hot, ff_cold | Kvco at the window (MHz/V) | drift room at ±0.30 V, ff_cold, below and above (MHz) |
|---|---|---|---|
| 0.15 and 0.75 (before) | 39.5, 33.2, 56.1 | 147, 157, 149 | 41.0 and 49.8 |
| 0.05 and 0.75 | 19.0, 15.9, 42.0 | 127, 139, 137 | 49.6 and 38.2 |
| 0.10 and 0.80 | 20.3, 14.3, 46.3 | 127, 135, 140 | 46.6 and 39.8 |
| 0.05 and 0.80 | 9.9, 5.3, not run | 116, 126 | not run |

The last pair misses band_overlap and was dropped. Coverage keeps at least 2.1% of margin at every corner for the other two, at ±0.42 V and at ±0.30 V. The model bench on copies with both earlier changes (its pump sweep widened from ±0.12 to ±0.16 V, because the pair at 0.05 and 0.75 V put a held voltage at −0.120 V at ss_hot) gives:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0.05 and 0.75 V: crossover at −0.60 V, the balance and +0.60 V (kHz) | 156.5, 158.5, 186.1 | 124.2, 145.6, 115.2 | 207.2, 225.4, 220.1 |
| 0.10 and 0.80 V: the same (kHz) | 156.6, 160.0, 182.7 | 123.9, 144.4, 126.5 | 187.6, 243.6, 209.8 |
| 0.10 and 0.80 V: Kvco at −0.60 V, the balance and +0.60 V (MHz/V) | 129.0, 131.7, 149.5 | 119.2, 137.8, 121.5 | 107.0, 137.6, 119.3 |
| 0.10 and 0.80 V: oscillator drift, upper half of the control (MHz) | 22.9 to 24.4 | 3.3 to 3.5 | 37.9 to 39.9 |

The pair at 0.05 and 0.75 V raises the oscillator's drift at ff_cold to 38.7 to 40.9 MHz above the window, past its 38.2 MHz of room at ±0.30 V, and lowers the worst crossover at ss_hot to 115.2 kHz, so it was not kept. The pair at 0.10 and 0.80 V puts tt and ff_cold inside the row and leaves ss_hot 1.6 kHz lower. Its drift at ff_cold (37.9 to 39.0 MHz between the window and +0.60 V) stays under the 39.8 MHz of room, by about 1 MHz. It is kept. On it the det bench at tt gives −1.513 ps and the injection bench at tt (`signoff sim signoff/risinj.toml inj --corner tt --samples 0 -j 1`) a spur of −32.88 dBc, as before.

With all three changes (commits c147da0, 7854854 and 3cf1bd3) the model bench (`signoff sim signoff/risinj.toml model --corner C --samples 0 -j 1` on a copy equal to 3cf1bd3, schematic) gives:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| G (µA/MHz) | 0.0806 | 0.0771 (0.96) | 0.1035 (1.28) |
| crossover at −0.60 V, the balance and +0.60 V (kHz) | 156.6, 160.0, 182.7 | 123.9, 144.4, 126.5 | 187.6, 243.6, 209.8 |
| track_bw_khz | 156.6 | 123.9 | 243.6 |
| track_pm_deg | 99.6 | 100.4 | 98.1 |
| handover_settle_us | 0.09 | 1.94 | 1.36 |
| jitter_fs | 215.5 | 192.4 | 213.9 |

ramp_slips is 0 at every corner and handover_min_pulse_pct stays above 93%. The same runs with the pump sweep at ±0.12 V gave 156.6 kHz at tt and 244.3 kHz at ff_cold, and stopped at ss_hot on the held voltage of −0.120 V, which is why the sweep now reaches 0.16 V.

## Where the row stands

The row is met at tt and ff_cold and missed at ss_hot, where the worst point is the lower tracking limit. The remaining cause is the spread of G, 0.96 and 1.28 of tt at ss_hot and ff_cold, while the row allows a ratio of 1.86 over every point and corner. Much of it is the cell resistor's process corner (res_high at ss_hot, res_low at ff_cold), which any poly-referenced transconductance inherits, and the pair's gm/ID, which moves with temperature. Scaling G alone cannot help: the ratio of the highest point (ff_cold at the balance) to the lowest (ss_hot at −0.60 V) is 1.97. A transconductance referred to a resistor that does not follow the kit's resistor corner, or a gm_sel setting chosen from a measured corner, would be needed. The planted fault on the tracking mirror (tests/faults/track_mirror_ratio.patch) halves G. On a copy of 3cf1bd3 with the patch applied, the model bench at tt gives track_bw 80.1 kHz and handover_settle 0.09 µs, and the bench's model on the first change's parameters with G halved gives 3.2 µs at ss_hot. The fault is therefore caught by track_bw and no longer by handover_settle.
