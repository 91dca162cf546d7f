# Sampler track window

## Design tried

The sampler's load on the tank delays it by about 3.7 ps in every reference cycle (see the note "Held voltage on the injected tank"). Commit 3a3ea33 shortened the track window and the track switch so that the delay falls well under 1 ps. It was returned to the design of 44fc9db in the next commit, because it breaks the polarity latch in the second lock state.

| device or net | 44fc9db | 3a3ea33 |
|---|---|---|
| trk start | tap6 into the qg NAND | tap6 through two inverters (s0 2/5 µm, s1 4/10 µm) into the qg NAND |
| qg NAND (MNq1, MNq2, MPq1, MPq2) | 10, 10, 12, 12 µm | 8, 8, 4, 2 µm |
| MPt | 24 µm | 12 µm |
| MPh1 (strobe) | 4.80 µm | 3.42 µm |
| track switches MSp, MSn | 16 µm | 6 µm |
| dummies MDp, MDn | 8 µm | 8 µm |
| hold MIM CHp, CHn | 2.1 µm square | 2.1 µm square |
| trk_b inverter MNb1, MPb1 | 3/7.5 µm | 1/2.5 µm |

The cut device MNtc still ends the window on h, and e_b still resets qg, so the start needed only a later rising edge with a strong NAND behind it. Starting from a or tap8, as tried before, leaves too little time before h rises. A start from s1 gives a window of 55 ps at tt (from 36 ps before to 20 ps after the inj_g centre) with trk reaching 1.65 V.

The dummies were kept at 8 µm. They are off while trk is high, so they add only overlap and junction to the tank, while their channel counts in the hold capacitance during the hold phase. With 3 µm dummies the held voltage crept toward its value by a ratio of 0.83 to 0.86 a cycle, and the det bench stopped at ss_hot ("held voltage does not settle"). With 8 µm the ratio was 0.74 at tt, about as before.

## Results

The delay comes from a free-running deck built on the inj bench's deck: the pulse generator runs with inj_en high into a copy of the switch between fixed levels, the oscillator's own injection gate is grounded, the control is zero, and the run is 40 ns long. The tank crossings are fitted by a line on each side of every strobe after 14 ns, and the jump between the lines is the delay. The bands are 4, 6 and 1 at tt, ss_hot and ff_cold. At ss_hot and ff_cold the free-running period is 245.6 and 255.0 ps, far from 250 ps, so the single readings there spread over about ±1 ps.

| corner | commit | trk window (ps) | delay a strobe, mean (ps) | range (ps) |
|---|---|---|---|---|
| tt | 44fc9db | 127 | 3.69 | 2.66 to 4.27 |
| tt | 3a3ea33 | 55 | 0.16 | −0.05 to 0.32 |
| ss_hot | 3a3ea33 | 70 | 0.51 | −0.45 to 1.56 |
| ff_cold | 3a3ea33 | 47 | 0.14 | −1.12 to 0.92 |

The det bench (`signoff sim signoff/risinj.toml det --corner CORNER --samples 0`) gave the figures below. The tt and ff_cold runs used the netlist that the schematic was then drawn from. It differs from the schematic only in the junction areas of s0 and s1, which move the trk start and not the strobe. The ss_hot run used the schematic of 3a3ea33.

| corner | offset_ps | slope_mv_per_ps | gm_us | settle_ratio |
|---|---|---|---|---|
| tt (44fc9db) | −1.42 | −13.49 | 0.775 | 0.75 |
| tt | −0.51 | −16.92 | 0.784 | 0.74 |
| ss_hot | about −0.4 | about −18 | not read | bench stopped |
| ff_cold | +4.58 | −19.41 | 1.067 | 0.78 |

At ss_hot the bench stopped at its settling check on the first point, whose last steps were −0.50 and −1.09 mV. The held voltages of +67, −7 and −78 mV at −4, 0 and +4 ps give the offset and slope above by hand. At ff_cold the offset is 5.1 ps above tt, against 0.5 ps with the 127 ps window. The starved strobe stage (MPh1 3.42 µm) moves the offset by about 1.6 ps per 0.1 µm, twice the earlier figure, and the corner spread was not traced further.

The fault patch on MPh1 (2.92 µm, one 0.5 µm step too narrow) put the held voltages at +197, +125 and +61 mV at tt, outside the pump sweep, so the offset row fails.

The kT/C noise of the hold is unchanged, because the hold MIM and dummies were kept. About 13 fF on each held node gives √(kT/C) = 0.56 mV a side at 27 °C and 0.65 mV at 125 °C, 0.8 to 0.9 mV differential, or 0.05 ps a sample at 17 mV/ps. This is an estimate, because ngspice is noiseless in transient.

## Polarity fault

With the short window, pol does not follow the lock state. benches/pulse.sp at tt (the deck of the note "Sampler samples ahead of trk", on the netlist of 3a3ea33) read pol 0 with the crossing 8 ps before the centre in the second state, where it must read 1. The inj bench at tt locked in that state, read pol 0 at all four points, and could not place the spur. Two changes of the capture gate were tried on pulse.sp at tt, and neither was kept.

| capture gate | pol in state 0, lead and lag | pol in state 1, lead and lag |
|---|---|---|
| 44fc9db (trk_d after two inverters, 127 ps window) | 0, 0 | 1, 1 |
| 3a3ea33 | 0, 0 | 0, 1 |
| gate on trk and its inverse, no capture delay | 0, 0 | 0, 0 |
| first capture inverter at 1/2.5 µm, a later capture | 0, 0 | 0, 0 |

The polarity gate opens and closes with trk_d, so the short window also shortens the time the gate is open, by about 75 ps at its start. The capture instant moved by only about 4 ps. Why the open time matters was not found, because the deadline came first.

The other route, trk from pulse_gen as in 44fc9db and a short gate for the track switches made inside the sampler, was tried on netlists only (free-running deck at tt, not committed). The switch gate was a NOR of trk_b and trk delayed by three inverters, driving 6 µm switches, with the polarity gate left on trk_d. It gave a window of 58 to 90 ps and a delay of 0.25 ps a strobe, but the gate fell 46 ps after trk, because trk's own fall is slow once it is inverted again. The strobe chain would have to move earlier by that much, which was not tried.

## Fix

Not fixed. The short window and the small switch meet the delay goal (0.16 ps a strobe at tt) and the offset at tt, but the polarity latch needs its own gate window, as long as before and ending at the same instant, while only the track switch sees the short window. That needs either a second output of pulse_gen or a window shortened inside the sampler from trk. The ff_cold offset of +4.6 ps must also be brought inside ±3 ps.

With the 55 ps window, the det bench's settling check (detector.settled: a step under 0.3 mV a cycle, or a ratio below 0.9) rejected the held voltage at ss_hot, whose last steps were −0.50 and −1.09 mV. On the cells in use it passes at every corner. A looser floor or a longer warm-up (WARM_CYCLES) was not tried, and a short window will need one of them.
