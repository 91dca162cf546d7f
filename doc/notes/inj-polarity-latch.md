# Polarity latch

## Symptom

Tracking had the wrong sign in the second lock state, where a falling crossing of tank_p − tank_n sits on the pulse centre (design review, finding F9). With the tank and ck_n moved by half a tank cycle in a copy of benches/pulse.sp, pol stayed low in both states at tt for every ck_n delay from 25 to 60 ps, so the chopper never flipped.

## Cause

The first sampler clocked a sky130_fd_sc_hd__dfxbp_1 with trk inverted in the cell. Its clock rose 20 to 30 ps after trk fell, and its own clock buffers added more, so it captured ck_n after the edge that follows the crossing.

It was replaced by two kit latches, sky130_fd_sc_hd__dlxtp_1 transparent while trk was high and sky130_fd_sc_hd__dlxbn_1 passing to pol while trk was low. The first latch could not follow ck_n either. The delayed ck_n and trk overlap for only about 75 ps before trk falls, and the latch output did not move in that time, so pol kept its power-up value in both states.

The bench hid the fault. benches/pulse.sp drove ck_n high after the rising crossing, while tank_buf builds ck_n from tank_n, so ck_n rises after the falling crossing. Its ck_n source also started after the measured strobe, so the latch never saw ck_n toggle.

Three further faults were met while the fix was sized:

- A transmission gate whose pmos took the sampler's trk_b closed about 30 ps after trk fell, because trk_b also drives the dummies and the isolation switches. The capture came too late at ss_hot.
- Without a keeper the sampled node (pol_s) drifted toward mid-supply between strobes at ss_hot (pol read 0.99 V), from the leakage of the open gate at 125 °C.
- An nmos-only gate passed a high level of only about 0.9 V, under the trip point of the restoring inverter once the keeper was added.

## Fix

ck_n goes through one inverter (nfet 2 µm, pfet 5 µm) and a transmission gate (nfet 2 µm on trk, pfet 4 µm on trk_t from its own light inverter) onto pol_s, which opens as trk falls, so the capture instant is the strobe with no latch delay. An inverter (pol_m) and a weak keeper (0.42/1 µm) restore pol_s to a rail, and sky130_fd_sc_hd__dlxbn_1 passes pol_m to its Q_N output, pol, while trk is low, so pol changes only between track windows. pol is low in the first lock state, which keeps the sign that tracking already had there, and high in the second.

tank_buf as loaded by the sampler delays ck_n by more than the 25 to 60 ps it was timed for. With tank_buf itself on a stand-in tank of 0.87 V differential peak at 0.67 V, ck_n follows a crossing by 67 to 75 ps at tt, 55 to 73 ps at ff_cold and 80 to 88 ps at ss_hot, and the delayed edge then lands close to the strobe. A version with two inverters on ck_n, timed for 20 to 65 ps from an ideal source, was right at every corner with that source but wrong in the second state at tt and in both states at ss_hot with tank_buf itself, so it was replaced by the single inverter.

| corner | pol, state 0 (V) | pol, state 1 (V) | ck_n after the crossing (ps) |
|---|---|---|---|
| tt | 0.00 | 1.80 | 67 to 75 |
| ss_hot | 0.00 | 0.00, wrong | 80 to 88 |
| ff_cold | 0.00 | 1.89 | 55 to 73 |

The ss_hot case was not fixed by this version: both states got the other state's pol there, which gave the det bench its positive slope. ck_n from tank_buf rises so slowly at ss_hot that ck_b crosses mid-supply within a few picoseconds of the pulse centre, and the gate closed with trk only about 25 ps later, before pol_s had followed.

## Delayed capture

The gate is now clocked by a delayed copy of trk. trk passes through two inverters (nfet 3 µm, pfet 7.5 µm each) to trk_d, which drives the gate's nmos and the output latch's GATE_N, and a light third inverter gives trk_db for the pmos. The gate therefore closes about 50 ps after trk at tt, which puts the capture near the middle of ck_b's stable half cycle. Inverter delay grows toward ss_hot as tank_buf's does, so the capture follows it across the corners. The larger first inverter adds about 10 fF to trk and moved the det bench's offset at tt by +0.09 ps.

Figures from a short deck with the det bench's circuit (tank_buf on the stand-in tank of the table bench, two reference cycles in each state, pol read 1 ns after the third pulse centre), times from the pulse centre:

| corner | state 0: ck_b falls (ps) | state 1: ck_b rises (ps) | trk falls (ps) | trk_d falls (ps) | pol, state 0 | pol, state 1 |
|---|---|---|---|---|---|---|
| tt | −36 | −26 | +19 | +71 | low | high |
| ss_hot | −15 | −1 | +25 | +92 | low | high |
| ff_cold | −53 | −43 | +17 | +57 | low | high |

ck_b's next edge follows 250 ps after the one shown less its duty-cycle error, about +94 ps at tt, +118 ps at ss_hot and +72 ps at ff_cold, so the capture keeps about 15 to 25 ps to the late edge at ff_cold and more elsewhere. The det bench's slope has the same sign at every corner: −15.4, −17.6 and −11.4 mV/ps at tt, ss_hot and ff_cold on commit 1e9c6b2 (table bench), and −12.5, −17.6 and about −11 mV/ps on commit cb6a1f9 with the measured tank.

benches/pulse.sp now takes ck_n from tank_buf itself on the stand-in tank (0.89 V differential peak at 0.54 V, the free-running tank at tt, at every corner) and runs both lock states. Each figure comes from `ngspice -b pulse_CORNER.sp`, the deck being the corner's header from a det bench run folder, the build/xschem netlists of ref_rx, pulse_gen, sampler and tank_buf, the kit's standard cells and benches/pulse.sp from its second line, on commit cb6a1f9 with the tank level of this note.

| corner | pol, state 0 | pol, state 1 | slope, state 0 and 1 (mV/ps) | offset, state 0 and 1 (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt | low | high | −12.7, −12.6 | −0.82, −0.82 | 80 |
| ss_hot | low | high | −15.9, −15.5 | +3.72, +3.66 | 80 |
| ff_cold | low | high | −11.9, −11.9 | −5.09, −5.09 | 87 |

The held voltage has the same sign against the crossing in both states at every corner. The offsets differ from the det bench's because the stand-in tank here keeps the tt level at every corner and the held nodes see 5 fF instead of the pump.

The states were later found swapped in this note: the state that F9 found wrong was the rising one, so this choice of pol left both states with the wrong sign. The chopper is now straight while pol is high (design note on the sign of the tracking loop).
