# Polarity latch

## Symptom

Tracking had the wrong sign in the second lock state, where a falling crossing of tank_p − tank_n sits on the pulse centre (design review, finding F9). In benches/pulse.sp with the tank and ck_n moved by half a tank cycle, pol stayed low in both states at tt for every ck_n delay from 25 to 60 ps, so the chopper never flipped.

## Cause

The first sampler clocked a sky130_fd_sc_hd__dfxbp_1 with trk inverted in the cell. Its clock rose 20 to 30 ps after trk fell, and its own clock buffers added more, so it captured ck_n after the edge that follows the crossing.

It was replaced by two kit latches, sky130_fd_sc_hd__dlxtp_1 transparent while trk was high and sky130_fd_sc_hd__dlxbn_1 passing to pol while trk was low. The first latch could not follow ck_n either. ck_n and trk high overlap for only about 75 ps before trk falls, and the latch output (pol_m) did not move in that time, so pol kept its power-up value in both states. The second latch alone takes about 170 ps from D to Q at tt.

The fault was hidden by the bench. benches/pulse.sp drove ck_n high after the rising crossing, while tank_buf builds ck_n from tank_n, so ck_n rises after the falling crossing. Its ck_n source also started after the measured strobe, so the latch saw a level that had never toggled.

## Fix

ck_n is still delayed by two small inverters (about 47 ps at tt). A transmission gate (nfet 2 µm, pfet 4 µm, driven by trk and trk_b) follows the delayed ck_n onto a small node (pol_s) while trk is high and opens as trk falls, so the capture instant is the strobe itself with no latch delay. An inverter restores pol_s, and sky130_fd_sc_hd__dlxbn_1 passes it to pol while trk is low, so pol changes only between track windows.

With the crossing on the pulse centre, the delayed ck_n is steady from about 65 ps before the centre to 25 ps after it plus the inverter delay, for any tank_buf delay from 25 to 60 ps on either edge. The transmission gate opens about 20 ps after the centre, inside that window at every corner.

pol is low in the first lock state (as before, so the sign that tracking already had there is kept) and high in the second. The sign check on the held voltage is part of benches/pulse.sp, see the sampler note.

| corner | pol, state 0 (V) | pol, state 1 (V) | tank_buf delays covered (ps) |
|---|---|---|---|
| tt | POLTT0 | POLTT1 | 15 and 75, both edges |
| ss_hot | POLSS0 | POLSS1 | 15 and 75, both edges |
| ff_cold | POLFF0 | POLFF1 | 15 and 75, both edges |

These figures are from a copy of the benches/pulse.sp set-up with ck_n from an ideal source of 20 ps edges, each delay pair and state run for 6.3 ns and pol read 1.2 ns after the strobe, on the schematic netlists. pol is the same for all four delay pairs of a state at every corner.
