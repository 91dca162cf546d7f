# Coverage margin lost to the fixed MIM

## Symptom

On the 2.5 nH tank the oscillator bench gave cover_high_ghz = 4.120 at ss_hot and cover_low_ghz = 3.898 at ff_cold (schematic, the run of .ci/run on commit 7b711eb). The tuning range must keep 1.5% beyond 3.90 and 4.10 GHz at every corner, because the drawn bank adds capacitance to every band, so the top at ss_hot missed by 1.0% and the bottom at ff_cold by 1.45%.

## Cause

The small-signal capacitance across the tank at 4 GHz (AC analysis of each part with the rest of the tank removed, tt) was 583 fF at band 7 and zero control, and 398 fF of it was one fixed cap_mim_m3_1 (C5). The kit's MIM capacitance moves by +11.5% at cap_high and −11% at cap_low, so C5 alone moved the frequency by about 3.5% at ss_hot and ff_cold. The same analysis at the coverage ends gave a total shift of +43 fF at ss_hot (C5 +46 fF) and −56 fF at ff_cold (C5 −44 fF, the bank −12 fF). The core, the coil and the buffers moved by less than 1.5 fF together. A larger band step alone cannot recover the margin, because the overlap at the search window falls below 10% at ss_hot.

## Fix

The coil is raised to 7.5 nH, and the tuning network is scaled to about a third, so the fixed MIM falls to 47.5 fF and the tank is mostly capacitance with little spread (the core's devices and the coil's own oxide capacitance). The coil keeps its Q of 11 at 4 GHz, with its series and substrate losses and its turn capacitance derived in spice/coil.spice.

| part (differential, tt, AC at 4 GHz) | 2.5 nH tank | 7.5 nH tank |
|---|---|---|
| fixed MIM (C5) | 398 fF | 47.5 fF |
| bank, band 0 less band 7 | 107 fF (15.3 fF a unit) | 37.1 fF (5.3 fF a unit) |
| varactors, band 7 from −0.42 to +0.42 V | 74 fF | 26.3 fF |
| varactors, band 7 from −0.13 to +0.13 V | 28.5 fF | 9.7 fF |
| rest of tank_tune at band 7 and zero control (varactors at centre, off bank, wires) | 108 fF | 52.6 fF |
| vco_core | 39.5 fF | 39.5 fF |
| coil (substrate and turns) and wires | 12.7 fF | 36.2 fF |
| inj_switch | 9.5 fF | 9.5 fF |
| tank_buf, cml_buf and sampler | 17.6 fF | 17.6 fF |
| whole tank, band 7 to band 0 at zero control | 583 to 690 fF | 195 to 232 fF |

The tuning network keeps its structure. The coupling capacitors go from 12 × 12 to 7 × 7 µm, each varactor chain from four cap_var_lvt of W = 4.25 µm to two of W = 4.2 µm, the bank unit from 4 × 4.1 to 2.4 × 2.46 µm per side, and the bank switches from W = 8, 16 and 32 µm to 4, 8 and 16 µm (design note on the bank switch fingers). The varactor offsets move from 0.2 and 0.6 V to 0.15 and 0.75 V (design note on the Kvco spread). The tank's parallel resistance rises about three times with L, so the tail is cut from 2.5 to 0.95 mA (M8 from 50 to 19 fingers) to hold the swing.

Results of the oscillator bench (schematic). The figures before are those of the run of .ci/run on commit 7b711eb, and those after come from `signoff sim signoff/risinj.toml osc --corner C` on commit 839b450, whose bench measures over 4 to 8 ns (design note on the bench CPU time).

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| cover_low_ghz (at most 3.8415) | 3.740 | 3.689 | 3.600 | 3.616 | 3.898 | 3.785 |
| cover_high_ghz (at least 4.1615) | 4.294 | 4.278 | 4.120 | 4.228 | 4.457 | 4.301 |
| overlap_min_pct | 63.4 | 39.3 | 17.8 | 33.2 | 67.0 | 53.7 |
| kvco_mhz_per_v | 157.5 | 153.0 | 128.5 | 153.1 | 140.5 | 145.6 |
| band_4g | 4 | 5 | 6 | 5 | 1 | 3 |
| swing_v | 0.84 | 0.84 | 0.81 | 0.79 | 0.88 | 0.88 |
| tail_ma | 2.48 | 0.95 | 2.53 | 0.97 | 2.45 | 0.94 |

The margin is now 2.9% at the bottom at ff_cold and 3.1% at the top at ss_hot. The mean band step at tt is 1.22%, as before, and the steps on either side of band 5, which holds 4 GHz, are 1.16% and 1.36%. The step from band 3 to band 4, where bit 2 takes over from bits 0 and 1, is the largest at 1.42%. Every band starts at every corner. At ss_hot, a 10 µA kick of 60 ps (about 3 mV) grows to full swing within 2.5 ns at band 0 and band 7 with the control at −0.42 V, the lossiest cases (plain deck of the bench, not part of the bench).

## Consequences for the other blocks

The tank capacitance is about a third of what it was, so one injection pulse through the same inj_switch removes a larger share of a timing error, and β, the lock range and the tracking gain must be measured again with this tank. The phase noise of the free-running oscillator rises with the lower tail current. The lock bench's figures on record are those of the 2.5 nH tank.
