# Band overlap lost at ss_hot in the top bands

## Symptom

With a bank unit of 4 × 5.1 µm per side and four chains of four W = 4 µm varactors per side, the oscillator bench gave overlap_min_pct = 23 at tt and 32 at ff_cold, but −11 at ss_hot. There the step from band 6 to band 7 was 78 MHz while band 6 covered only 68 MHz across the search window.

## Cause

A fixed bank capacitance moves the frequency in proportion to f³, so the step grows by about 40% from band 0 to band 7. The varactor range grows less than that, because the higher bands swing more and the larger swing flattens the varactor curve. At ss_hot the varactor's C-V curve also moves by about 0.1 V, so the search window sits off the steepest part and Kvco falls to 129 MHz/V.

## Fix

The bank unit was cut to 4 × 4.1 µm and the varactor fingers widened to W = 4.25 µm. The mean step at tt is now 49 MHz (1.22%) and Kvco at tt is 157 MHz/V. At ss_hot overlap_min_pct is 15 and the coverage still reaches 4.11 GHz, but the smaller step leaves only 10 to 15 MHz of coverage margin at ss_hot and ff_cold.
