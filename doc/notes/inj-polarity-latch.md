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

ck_n is delayed by two inverters (nfet 3 µm, pfet 7.5 µm) and sampled by a transmission gate (nfet 2 µm on trk, pfet 4 µm on trk_t from its own light inverter) onto pol_s, which opens as trk falls. An inverter (pol_m) and a weak keeper (0.42/1 µm) restore pol_s to a rail, and sky130_fd_sc_hd__dlxbn_1 passes pol_m to pol while trk is low, so pol changes only between track windows.

With the crossing on the pulse centre and tank_buf delays from 25 to 60 ps on either edge, the delayed ck_n is steady from about 65 ps before the centre to 25 ps after it, moved later by the two inverters. The gate opens about 30 ps after the centre, inside that window at every corner. pol is low in the first lock state, which keeps the sign that tracking already had there, and high in the second.

| corner | pol, state 0 (V) | pol, state 1 (V) |
|---|---|---|
| tt | 0.00 | 1.80 |
| ss_hot | 0.00 | 1.71 |
| ff_cold | 0.00 | 1.89 |

pol is the same for all four ck_n delay pairs of a state (rise and fall delay each 20 or 65 ps, 20 ps edges) at every corner. The figures come from the schematic netlists, in a copy of the benches/pulse.sp set-up with the tank crossing on the pulse centre, each case run for 6.8 ns and pol read 1.2 ns after the strobe. The sign of the chopped held voltage in both states is in the sampler note.
