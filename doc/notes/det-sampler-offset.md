# Detector offset as loaded in the loop

## Symptom

The det bench gives the static offset of the sampler and pump (det.offset_ps) at each corner with nominal devices, and its spread over 30 fixed-seed mismatch samples at tt. The offset row is met at every corner since the track switches were put on a fixed common mode (see the note "Det bench tank level"). offset_mismatch is not met.

Every figure below comes from the schematic netlists through `signoff sim signoff/risinj.toml det --corner CORNER --samples N`, on the commit named in each row. Runs marked "copy" were made with det.py on a copy of that commit's cells.spice with one device changed. The table bench is the det bench before commit cb6a1f9, whose stand-in tank took 0.67 V of common mode at every corner.

## Random share

The spread is nearly all timing mismatch in pulse_gen, between the fall of trk and the inj_g centre. The sampler's own switches, dummies and hold path add little, because their devices are large and their errors reach the held voltage only as charge. A gate offset of 10 mV on one device at a time (a source in series with its gate, det bench at tt, table bench, commit 0836ab9) gives each device's weight, and the kit's mismatch coefficient over the square root of its area gives its σVth.

| device | W/L (µm) | σVth (mV) | offset per 10 mV (ps) | σ share (ps) |
|---|---|---|---|---|
| MPh1 (strobe chain, first stage) | 4.5/0.15 | 7.1 | +0.76 | 0.54 |
| MNh2 (strobe chain) | 3/0.15 | 5.0 | +0.59 | 0.30 |
| MPch8 (delay chain, inj_g fall) | 7.5/0.15 | 5.5 | −0.52 | 0.29 |
| MPh3 (strobe chain) | 15/0.15 | 3.9 | +0.47 | 0.18 |
| MNb1 (inj_g fall) | 5/0.15 | 3.9 | −0.38 | 0.15 |
| MPa1 (inj_g rise) | 10/0.15 | 4.8 | −0.26 | 0.12 |
| MDp (sampler dummy) | 8/0.15 | 5.0 | −0.12 | 0.06 |
| MPb2 (inj_g fall) | 21/0.15 | 3.3 | −0.19 | 0.06 |
| MNtc (trk cut device) | 40/0.15 | 1.4 | +0.30 | 0.04 |
| MSp (track switch) | 16/0.15 | 3.5 | −0.04 | 0.01 |
| MCsp (chopper) | 2/0.15 | 6.1 | −0.04 | 0.02 |

The root sum of squares is 0.74 ps. The strobe chain's first stage dominates because it is starved on purpose to place the strobe, and it switches on tap7's slow falling edge, so its threshold moves the strobe by 0.076 ps per mV. Its width also sets the systematic offset at about 0.8 ps per 0.1 µm.

## Attempts on offset_mismatch

| attempt | change | run | offset at tt, ss_hot, ff_cold (ps) | 30 samples at tt |
|---|---|---|---|---|
| 0 | none | commit 0836ab9, table bench | +1.90, +0.60 (wrong pol), +0.51 | 10 samples: σ 1.28 ps, mean +3σ about 5.7 ps |
| 1 | pol capture delayed, MPh3 15 to 18 µm, MPh1 4.5 to 4.55 µm | commit 1e9c6b2, table bench | +0.98, +0.09, −0.69 | mean +0.96 ps, σ 0.91 ps (sampler 0.85, pump 0.61), 3.70 ps, missed |
| 2 | MPh1 4.68 µm, to centre tt | copy of 1e9c6b2, table bench | −0.01, −1.12, −2.24 | not run on this bench |
| 3 | MPh1 4.68 µm | commit cb6a1f9, tank from the real oscillator | −1.53, +1.91, about −11 (outside the pump sweep) | mean −1.38 ps, σ 1.17 ps (sampler 0.96, pump 0.74), −4.89 ps, missed |
| 4 | track switches AC-coupled onto a fixed 3/8 vdd level, MPh1 4.68 µm | working tree on commit 8038ee0, tank from the real oscillator | +1.03, +0.79, +0.75 | not run |
| 5 | as 4, MPh1 4.80 µm to centre tt | commit 9935e52, tank from the real oscillator | +0.02, −0.39, −0.03 | mean −0.14 ps, σ 1.34 ps (sampler 0.86, pump 0.65), −4.15 ps, missed |

On the measured tank the oscillator carries mismatch too, so each sample has its own tank (0.82 to 0.97 V of swing, 0.523 to 0.551 V of common mode in attempt 3), and the slope falls to −12.5 mV/ps, which raises the pump's share in picoseconds.

In attempt 5 the tank no longer moves the offset, so the spread is the mismatch of the strobe chain and the pump alone. The sampler's and the pump's shares are correlated across the 30 samples (correlation coefficient 0.54), so σ of the total (1.34 ps) exceeds their root sum of squares (1.08 ps). Samples 3, 11 and 14 carry the extremes (−4.05, −3.22 and −2.62 ps), and both shares are negative in each of them. The source of the correlation was not found. The pump does not move the held voltage. With the pump's inputs taken off vs and held at 0.76 V in a copy of sample 3's deck (same seed), the held null stayed at −2.51 ps against −2.50 ps, so the sampler's share is the strobe's and the sampler's own.

Four resizings of the strobe chain were tried on a short timing deck (the det bench's circuit, one reference cycle, trk fall against the inj_g centre at the first pulse), with the share of MPh1, MNh2, MPh3 and MNtc from 10 mV gate offsets. None was kept.

| strobe chain | σ of these four (ps) | trk skew moved at tt, ss_hot, ff_cold (ps) | why not kept |
|---|---|---|---|
| as drawn (4.5, 3, 15 µm pfet, nfet, pfet) | 0.63 | 0 | |
| three times the width, 35 fF of MIM on h1 | 0.47 | +4.3, +7.4, −2.3 | the MIM and the slow node spread the corners |
| four times the width, 50 fF of MIM on h1 | 0.42 | +2.8 at tt | the same, and the heavier tap7 widens inj_g by 0.85 ps |
| twice the width, MNtc 11 µm | 0.51 | +1.4, +17, −7.7 | a weak cut device slows trk at ss_hot |
| first stage at L 0.3 µm, twice the width | 0.62 | +32.5 at tt | slower stage, so no gain in time per mV |

Added capacitance on the tank is unchanged by every attempt, because the track switches, dummies and hold capacitors were not resized. The table above shows why. Their share is under 0.1 ps, so a larger sampler would load the tank for nothing.

## Cause

The random share (σ 0.86 ps from the sampler side in attempt 5) comes from a strobe placed by inverter delays. The pump's share (σ 0.65 ps at tt) is the pump's own and sits in another block. The systematic offset no longer moves with the tank's common mode, because the track switches sit on a fixed level (attempt 4).

## Fix

Not fixed. The nominal offset is centred at every corner, so the row needs σ of the total below 1 ps. That needs the strobe chain's share and the pump's share both reduced, or the correlation between them removed. Sizing of the strobe chain alone was tried as recorded above. A sampling instant taken from the pulse's own midpoint or a replica of the track switch (architecture revision) remains the route for the strobe's share.
