# Polarity latch took ck_n after its edge

## Cause

The first sampler clocked a sky130_fd_sc_hd__dfxbp_1 with trk inverted in the cell. Its clock rose 20 to 30 ps after trk fell, and the flip-flop's own clock buffers added more, so it captured ck_n after the edge that follows the zero crossing (25 to 60 ps after it). pol was then wrong or slow to resolve, and the chopper flipped the held voltage.

## Fix

The latch is two kit latches. sky130_fd_sc_hd__dlxtp_1 is transparent while trk is high and closes as trk falls, with no clock buffer of its own, and sky130_fd_sc_hd__dlxbn_1 passes its output to pol while trk is low, so pol changes only between track windows. ck_n is delayed by two small inverters before the first latch, which moves both ck_n edges away from the closing time for a tank_buf delay anywhere from 25 to 60 ps. benches/pulse.sp gave the same held voltages with ck_n 25, 40 and 60 ps after the crossing at tt.
