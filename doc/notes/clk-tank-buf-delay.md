# tank_buf delay

## Cause

The first tank_buf had three inverting stages behind each coupling capacitor (a self-biased 1.5/3 µm inverter, then 3/6 µm and 4/8 µm). At tt the clock edge followed the tank crossing by 105 ps against the 25 to 60 ps that the polarity latch is timed for, and ck_p came out inverted. The self-biased stage is the slow one, because it sees a sine of about 0.6 V amplitude and its output moves only as fast as its gm and the input slope allow. It took 47 ps of the total.

## Fix

One inverter was removed and the self-biased stage was widened to 4/8 µm, with nfet_01v8_lvt for more gm at the trip point. A single 4/8 µm inverter now drives the divider clock, and ck_p is in phase with tank_p. A 5/10 µm first stage was tried and not kept, because it saved 2 ps at ss_hot for 3 fF more on each tank node.

| corner | delay_ps (benches/clk.sp) | tank_buf_cin_ff (benches/clk_cin.sp) |
|---|---|---|
| tt | 53.7 | 12.5 |
| ss_hot | 64.4 | 12.5 |
| ff_cold | 42.6 | 12.5 |

The ss_hot delay is still 4 ps over the 60 ps aim. It stays well inside the 125 ps half cycle that the latch can tolerate.
