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

## Fix

Not fixed. The held nodes need the same common mode as the hold nodes at the sampling instant, or a sampling switch whose charge does not depend on the tank level, before the strobe timing can be centred at every corner.

The bench costs about 32 CPU s a sample at tt, of which about 6 s are the three oscillator runs (CPU time as the bench prints it, with other work on the machine).
