# Det bench tank level

## Symptom

The det bench drove its stand-in tank from a table keyed by corner name (0.87, 0.81 and 0.88 V differential peak at tt, ss_hot and ff_cold, 0.67 V common mode at each), so it stopped at every crossing corner. The common mode came from an earlier tank and was never measured at ss_hot or ff_cold.

## Fix

Before its main run the bench now runs the real oscillator (vco_core, tank_tune, the coil and the injection switch from spice/osc.spice) free-running for 6 ns, with injection off, the bias cell, the control at vcm, and the loop's tank loads (tank_buf into a kit inverter, the sampler clocked by pulse_gen, cml_buf into 150 fF). It searches the band nearest 4 GHz by bisection in three runs and reads the swing and common mode over the last 3 ns. The det bench's cell list in signoff/risinj.toml gained vco_core, tank_tune and cml_buf for this.

| corner | band | swing (V, differential peak) | common mode (V) | table before |
|---|---|---|---|---|
| tt | 5 | 0.902 | 0.536 | 0.87, 0.67 |
| ss_hot | 5 | 0.868 | 0.579 | 0.81, 0.67 |
| ff_cold | 3 | 0.947 | 0.506 | 0.88, 0.67 |

A 30 ns run at tt gave 0.892 V and 0.534 V after 20 ns, and the same with injection on and the tank locked at 4.000 GHz, so the 3 to 6 ns window is within about 1% of the settled swing.

The held nodes float at the operating point, where `.ic` did not hold them (they started at 1.21 V at ff_cold with one sampler revision). A current that pulls them to the tank's common mode until 20 ps now sets their start.

## Result

The common mode is 0.09 to 0.16 V below the table's value, and the offset moves with it.

| corner | offset before (ps, table) | offset (ps, measured tank) | slope (mV/ps) |
|---|---|---|---|
| tt | −0.01 | −1.53 | −12.5 |
| ss_hot | −1.12 | +1.91 | −17.6 |
| ff_cold | −2.24 | about −11, outside the pump sweep | about −11 |

Both columns are MPh1 at 4.68 µm (commit cb6a1f9 and a copy of commit 1e9c6b2). The offset row is not met at ff_cold on the measured tank, and the bench stops there because the held voltages leave the pump's sweep.

At the crossing corners (`signoff sim benches/crossings.toml det --samples 0`, commit cb6a1f9) the bench now runs without a table. The oscillator does not start at ss_cold, where the start-up kick dies out within 3 ns, so the bench stops there.

| corner | offset (ps) | slope (mV/ps) | band | swing (V) | common mode (V) |
|---|---|---|---|---|---|
| ff_hot_low | −8.21 | −12.4 | 6 | 0.849 | 0.523 |
| tt_rc_high | −0.92 | −10.9 | 6 | 0.753 | 0.523 |
| tt_rc_low | −1.73 | −15.3 | 3 | 1.078 | 0.580 |
| ss_hot_rc_low | +0.57 | −28.5 | 1 | 1.228 | 0.667 |
| ff_cold_rc_high | −5.83 | −8.6 | 7 | 0.600 | 0.499 |
| ss_cold | stops, no oscillation | | | | |

## Cause

The common mode moves the offset, not the swing. At ff_cold, copies of the det deck of commit cb6a1f9 read −3.18 ps with the measured swing at 0.67 V of common mode, and −15.4 ps (outside the pump sweep, so only a rough figure) with the table's swing at the measured 0.506 V.

The mechanism is not isolated in full. The fast corners read the large negative offsets, and tt_rc_high at the same common mode as ff_hot_low reads only −0.92 ps, so the process moves the offset as much as the level does. A waveform of the ff_cold run shows the mechanism. When trk falls, the track switch's channel charge pulls both hold nodes down by about 0.2 V, to about 0.13 and 0.29 V. trk_b then turns on the dummies and the isolation switches together, and the hold nodes jump by 0.3 to 0.5 V to the held nodes' common mode (about 0.6 V). Each cycle the held nodes move only about a quarter of the way toward the hold nodes, and the settled value also carries this common-mode step through the unequal junction and channel capacitances of the two sides. A copy of the sampler that turned the isolation switches on only after the delayed capture strobe (a NOR of trk and trk_d) moved the offset further, past the pump sweep at tt as well, so it was not kept.

The coupled sampler of the fix below separates the two candidates only in part. With the switch side at a fixed level, the three corners agree within 0.42 ps, so the dependence sat in the sampler's own input level and not in the strobe, the pulse or the pump. Whether the turn-off of the track switch (at trk near the side voltage plus a threshold) or the common-mode step into the held nodes carried the larger share was not measured.

## Fix of the offset

The track switches no longer see the tank's common mode. Each side reaches its switch through a 205 fF MIM capacitor (10 × 10 µm, the metal3 plate on the tank), and 41 kΩ of high-resistance poly (0.35 × 40 µm) holds the switch side at a fixed level of 3/8 of vdd (0.675 V at tt). A divider of eight equal poly segments across the supply sets the level, and a further 205 fF MIM capacitor holds it against the switches' common-mode kick. The divider draws 5.5 µA at tt (operating point of the sampler alone). The high-pass corner is about 17 MHz, and no DC flows through the bias resistors in steady state, because the held nodes have no DC path.

With the switch side at a fixed level the offset no longer follows the tank. The det bench (`signoff sim signoff/risinj.toml det --corner CORNER --samples 0`, schematic) gave the figures below.

| corner | tank common mode (V) | offset, commit cb6a1f9 (ps) | offset, coupled, MPh1 4.68 µm (ps) | offset, commit 9935e52, MPh1 4.80 µm (ps) | slope (mV/ps) | held common mode (V) |
|---|---|---|---|---|---|---|
| tt | 0.536 | −1.53 | +1.03 | +0.02 | −13.4 | 0.760 |
| ss_hot | 0.580 | +1.91 | +0.79 | −0.39 | −14.8 | 0.727 |
| ff_cold | 0.509 | about −11 | +0.75 | −0.03 | −12.2 | 0.792 |

The middle column is the coupled sampler before MPh1 was recentred (the working tree on commit 8038ee0 with the new sampler, MPh1 at 4.68 µm). The three corners lie within 0.42 ps of each other in both columns, against 13 ps before.

The lighter load on the tank moves the band nearest 4 GHz from 5 to 6 at ss_hot and from 3 to 4 at ff_cold. An AC run of the sampler alone at 4 GHz and tt, with the tank sides at 0.536 V, gave the input capacitance of each side (imaginary part of the side current over ω, schematic netlists of commits 8038ee0 and 9935e52).

The tank sees the coupling capacitor in series with the switch side, so the load falls while tracking and rises a little while holding.

| trk | old sampler (fF a side) | coupled sampler (fF a side) |
|---|---|---|
| high (tracking) | 28.1 | 22.7 |
| low (holding) | 4.1 | 5.4 |

The kit's MIM model has no plate-to-substrate capacitance, so the metal3 plate's own load on the tank is not in these figures and was not estimated. tank_buf's load is unchanged.

benches/pulse.sp (run as in the note "Sampler samples ahead of trk", on each corner's header and the netlists of commit 9935e52) gives pol low in the first lock state and high in the second at every corner, with the held voltage's slope of the same sign in both states. Its own offsets are not the row, because its stand-in tank and its four reference edges do not let the coupled sampler's held common mode settle.

| corner | pol, first state (V) | pol, second state (V) | slope, both states (mV/ps) | offset, both states (ps) |
|---|---|---|---|---|
| tt | 0.00 | 1.80 | −7.9, −8.0 | −1.57, −1.37 |
| ss_hot | 0.00 | 1.71 | −20.3, −18.9 | +3.85, +3.75 |
| ff_cold | 0.00 | 1.89 | −15.4, −14.7 | −4.31, −3.99 |

At the crossing corners (`signoff sim benches/crossings.toml det --samples 0`, commit 9935e52 with the notes of this change uncommitted) the coupled sampler gave the offsets below. ff_hot_low stays 6.7 ps off, and most of it is the sampler's (−5.72 ps), so at fast and hot devices on the low supply the strobe still leaves the pulse centre. That corner was not worked on. The oscillator still does not start at ss_cold.

| corner | offset, commit cb6a1f9 (ps) | offset, commit 9935e52 (ps) | slope (mV/ps) | band |
|---|---|---|---|---|
| ff_hot_low | −8.21 | −6.67 | −12.7 | 6 |
| tt_rc_high | −0.92 | +0.09 | −11.2 | 7 |
| tt_rc_low | −1.73 | −0.06 | −16.2 | 3 |
| ss_hot_rc_low | +0.57 | +0.63 | −23.0 | 2 |
| ff_cold_rc_high | −5.83 | +1.04 | −7.5 | 7 |
| ss_cold | stops, no oscillation | stops, no oscillation | | |

### Warm-up of the held common mode

The held nodes start at the tank's common mode, but the coupled sampler settles them near 0.73 to 0.79 V, and at ff_cold they climb for about ten reference cycles. With three warm-up cycles the bench stopped at ff_cold ("held voltage does not settle", steps 3.69 and 3.46 mV, copy of the cells netlist with the coupled sampler). The bench now warms up for ten cycles at the centre before the three phase points, which adds 28 ns to the main run. The bench costs about 50 to 60 CPU s a sample.
