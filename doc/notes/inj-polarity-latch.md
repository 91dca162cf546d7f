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

Not fixed at ss_hot, where the second state still gets the first state's pol. The ck_n edge that ends the stable window arrives about 40 ps after the centre there, against a strobe about 27 ps after it and the gate's own lag. A capture placed by a replica of tank_buf's delay, instead of fixed inverters, would follow it.

The figures come from the schematic netlists, in a copy of the benches/pulse.sp set-up with tank_buf on the stand-in tank and the crossing on the pulse centre, each state run for 6.8 ns and pol read 1.2 ns after the strobe. The sign of the chopped held voltage in both states is in the sampler note.
