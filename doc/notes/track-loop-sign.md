# Sign of the tracking loop

## Symptom

On commit 3d7f405 the whole transistor deck tracks away from 4 GHz in both lock states. In `make lock` at tt the acquisition locks, but injection with tracking, started at +2.16 MHz, ends at +4.27 MHz with the control moving from −2.1 to +17.8 mV. In the lock bench's ten-cycle deck runs at +3.23 MHz the held voltage is +163 mV in the falling state and +166 mV in the rising state, and the control less that of the twin with the pump held rises by +79.9 and +74.6 mV/µs. The inj bench passed both balance rows on the same cells, because its feedback check read the held voltage against the crossing alone.

## Cause

The tracking loop carries the crossing's timing error through the sampler, the chopper, the pump's tracking transconductor, the filter and the oscillator back to the crossing. Each factor was read with its sign from the runs of 3d7f405 below.

| factor | sign and value | where it was read |
|---|---|---|
| held voltage against the crossing (after the chopper), both states | falls as the crossing moves later, −16.7 mV/ps | inj bench; deck waves, where the held voltage grows from +63 to +232 mV while the crossing moves 4 ps earlier |
| pol | high in the falling state, low in the rising state, so the chopper flips with the state | deck waves (pol 1.80 and 0.00 V) |
| chopper | straight while pol is low | sampler netlist |
| tracking transconductance | +2054 nS, a positive held voltage raises the control | the inj bench's pump run at the held common mode (0.664 V), and trk_gm of the pump bench at 0.6 V |
| filter | passive shunt network, no sign | |
| oscillator gain | +131 MHz/V, the frequency rises with the control | inj bench; +129 MHz/V on the lock bench's deck |
| crossing against detuning | −0.29 MHz/ps, a fast oscillator crosses early | inj bench |

A fast oscillator moves the crossing early, the held voltage then goes positive, the pump raises the control and the oscillator runs faster still. The loop gain is positive in both lock states, so the balance (held voltage zero) is an unstable point that the loop leaves. Neither the held common mode nor the transconductor's input range changes the sign: the pump's transconductance is positive at 0.60, 0.66 and 0.76 V of common mode (runs below).

The sign is older than the short track gate. It was set when the polarity latch was rebuilt (design note on the polarity latch). Before that latch, on commit badd36b, the falling state tracked the right way and the rising state the wrong way (lock runs manual). The latch's note took the falling state to be the faulty one, and chose pol so that the rising state kept its sign, which made both states wrong. Every later deck run on record tracks away from 4 GHz in both states (2b77001, dfa303b, 45773af, 7a9ccec, b0e23f9, 45e08f9, 9d9ca24), and those records put it down to the balance lying 5 to 7 MHz from zero drift. The whole-deck run of commit 995eb4f (cells of 575794a, `python3 benches/lock_whole.py --corner tt --folder build/deck/tt_r1`) shows the same runaway from its balance, which was the point where the held voltage passed zero about 100 ns into the run. From there to 708 ns the held voltage grows from 0 to +99 mV, the crossing moves from 18.0 to 23.5 ps before trk falls, and the control rises from 197.0 to 204.5 mV. A run that starts below the balance moves its control down and passes the ten-cycle check, which sees only the direction of the control above 4 GHz. The short gate moved the balance from 5 to 7 MHz above zero drift to within 1 MHz, so runs now start above it and run upward.

The inj bench hid the fault. Its check (commit 3a2e45d) took a held voltage that falls as the crossing moves later to be negative feedback, which matched the loop's sign of the time without reading the pump or the oscillator.

## Fix

The chopper is straight while pol is high. The gates of its eight devices swap pol and pol_b in the sampler, so the held voltage rises as the crossing moves later in both states. pol keeps its levels and timing, so its use as a slip flag does not change. The held voltage's zero crossing does not move, since the chopper only swaps the two held nodes onto vs_p and vs_n.

The inj bench now measures the loop's sign itself. After its locked runs it runs the pump bench's tracking deck (±20 mV at the centre point's held common mode), and the pump's transconductance times the oscillator gain gives the sign of the path from the held voltage to the detuning. A lock state has negative feedback when its held voltage moves against the detuning once multiplied by that sign. A state that does not fails its balance row, and the spur and the extra points use only a state that does. The inj bench therefore runs pfd, cpump and vt_window too. The model bench still takes the magnitudes of the detector slope and the transconductance, so its figures do not show the loop's sign.

## Runs

Ten-cycle deck runs at tt, each a deck of a lock bench run (`python3 benches/lock.py` on commit 15ee81c, whose cells equal those of 3d7f405) with the sampler netlist named in the row, run by `ngspice -b run.sp` two at a time. Control slopes over the bench's ten cycles (22 to 62 ns), less that of the twin with the pump held (+39.5 mV/µs, 3d7f405, unchanged by the chopper because the pump is off).

| sampler | state | held (mV) | control less twin (mV/µs) | crossing before trk falls (ps), first and last cycle |
|---|---|---|---|---|
| 3d7f405 | falling | +163.1 | +79.9 | 40.8, 44.7 |
| 3d7f405 | rising | +166.2 | +74.6 | 41.3, 45.3 |
| efa04e9 | falling | −155.5 | −100.8 | 40.9, 41.1 |
| efa04e9 | rising | −158.1 | −104.0 | 41.3, 41.5 |

Bench figures, schematic, `signoff sim signoff/risinj.toml BENCH --corner C --samples 0 -j 1` on commit e5cfcc1 (the cells of efa04e9). The figures of the design note on the short track gate (commits cb166d3 and 60f15cc, before the change) are given for comparison.

| figure | tt | ss_hot | ff_cold | before |
|---|---|---|---|---|
| inj.balance_mhz_rise | +0.265 | +0.510 | −0.066 | +0.55, +0.51, −0.07 |
| inj.balance_mhz_fall | +0.551 | +0.101 | −0.089 | +0.34, +0.10, −0.09 |
| inj.spur_dbc | −44.7 | −45.8 | −45.9 | −45.8, −45.8, −45.9 |
| inj.slope_mv_per_ps | +16.8 | +14.9 | +17.4 | |
| inj.trk_gm_ns, at the held common mode | 2054 (0.664 V) | 1937 (0.591 V) | 2365 (0.748 V) | |
| inj.loop_sense | +1 | +1 | +1 | |
| inj CPU (s) | 321 | 294 | 332 | 322, 290, 335 |
| det.offset_ps | −0.562 | +0.994 | +0.512 | −0.56, +1.00, +0.51 |
| det slope (mV/ps) | +16.9 | +15.0 | +18.1 | |

At ss_hot and ff_cold every balance equals the earlier figure to the printed digits. At tt the centre points lock in the falling state (pol high), so the falling balance is read from three points and the rising one from the two points half a tank period away. The earlier tt figures match these two with the states exchanged to within 0.08 MHz. The earlier run's states were not read again, and the 0.08 MHz was not traced to the chopper's two paths or to the cells redrawn since cb166d3.

The pump's transconductance against the held common mode at tt, from the inj bench's pump deck (`pump_gain` of benches/inj.py on the bench's netlist of the tt run above): +2072, +2055 and +2023 nS at 0.60, 0.66 and 0.76 V.

The check was tried on the cells of 3d7f405: commit e5cfcc1 with the sampler schematic of 3d7f405, `signoff sim signoff/risinj.toml inj --corner tt --samples 0 -j 1`. The bench stops after its locked runs with "no two neighbouring points in one lock state where the held voltage pulls the detuning back through the pump and the oscillator (sense +1, pol [1, 1, 1])", and the spur and both balance rows read "gave no value" and fail.

The injection deck of `make lock` on 3d7f405 (its folder build/run/lock_deck/tt/inj, pump held until 140 ns) was run again at tt on the cells of efa04e9, to 380 ns instead of 740 ns (616 CPU s). Once the pump is released the control falls from +5.2 mV at 124 ns to −3.3 mV at 364 ns, the held voltage settles from −160 toward −99 mV, the crossing moves from 38.2 to 34.3 ps before trk falls, and the tank's detuning between pulses falls from +2.35 to +1.20 MHz, so tracking now pulls the oscillator toward its balance. On 3d7f405 the same deck's control rose from +1.3 to +16.8 mV over its tracking.

The ten-cycle deck runs and the shortened injection deck were made at tt only. The lock bench and `make lock` were not run on the new cells, at any corner.
