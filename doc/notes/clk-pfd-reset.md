# pfd reset pulse

## Cause

The aim for the reset pulse at the pfd outputs was 150 to 250 ps. With four inv_1 between the NAND and RESET_B the pulse was 336 ps at tt, so the inverters were removed. The pulse then measured 233 ps at tt, but the flip-flop whose clock was still high set itself again about 250 ps after the reset ended. Its output stayed high for most of the reference period, and the pfd reported the wrong phase order. RESET_B was low for less than the minimum pulse width of dfrtp_1, which the kit's Liberty gives as 181 ps at tt, 372 ps at ss (100 °C, 1.60 V) and 202 ps at ff (−40 °C, 1.95 V). The slave latch was cleared, but the master latch was not.

## Fix

Four inv_1 were put back in the reset path. benches/clk.sp now runs a second pfd whose reference is shifted by half a period, so both phase orders are seen. It prints pfd_ok, which is 0 when an output rises without its own clock edge in the 0.7 ns before it, and reset_low_ps, the time RESET_B is held low.

| corner | delay stages | reset_low_ps | pfd_reset_ps | pfd_ok |
|---|---|---|---|---|
| tt | 0 | not measured | 233 | 0 |
| tt | 2 | 251 | 278 | 1 |
| ss_hot | 2 | 342 | 388 | 1 |
| ff_cold | 2 | 193 | 208 | 1 |
| tt | 4 | 306 | 337 | 1 |
| ss_hot | 4 | 414 | 464 | 1 |
| ff_cold | 4 | 238 | 255 | 1 |

Two stages already work in simulation, but they leave RESET_B shorter than the Liberty minimum at ss and ff. Four stages meet it at every corner, so four are kept. The output pulse is then longer than the aim. The excess only keeps both pump switches on for longer during acquisition, while the dead zone depends on the shortest pulse.
