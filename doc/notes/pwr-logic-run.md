# The logic in the power bench

## Symptom

The power bench first placed the logic's synthesised netlist (build/logic/risinj_ctrl.spice, 328 kit cells with 3765 transistors when these runs were made) in the whole deck beside risinj, clocked by clk_ctrl and with the deck's status outputs on its inputs. The deck's operating point converged by dynamic gmin stepping to the same node voltages as without the logic (no node of the deck moved by more than 0.1 mV), but ngspice then stopped at the first time point with "Timestep too small; initial timepoint: trouble with node band1", the varactor model of tank_tune overflowing cosh on every Newton step. The second way of starting in benches/lock_decks.py (the tank guessed and kicked) failed in the same way. Every attempt spent 314 s in subcircuit and parameter expansion before its operating point, which alone is more than the bench's planned 5 CPU minutes.

## Cause

The first-step failure was not traced further. The expansion cost is ngspice's own: every transistor of a kit cell is an instance of the PDK's model subcircuit with its binned models, and ngspice 45 expands such instances in a time that grows much faster than their number. The times below are ngspice's `rusage all` figure "Subckt and Param expansion time" for decks of the logic alone at tt, on parts of the same netlist.

| transistors in the deck | expansion (s) |
|---|---|
| 536 (the third quarter of the cells) | 3.0 |
| 1049 (the first half) | 8.8 |
| 2180 (the last quarter, mostly flip-flops) | 33.2 |
| 3765 (the whole logic) | 246 to 251 |
| 4360 (two copies of the last quarter) | 294.6 |
| the whole deck without the logic | 3.9 |

## Fix

The logic runs in a deck of its own after the whole deck. A ref_div4 of its own makes clk_ctrl from the received reference (refc) that the whole deck's run recorded, replayed through 100 Ω, so the clock reaches the logic through the real divider and its clock buffer with the logic as its load. The deck's status outputs are replayed through 1 kΩ onto the logic's status inputs, the register inputs are held low through 1 kΩ, the reset is released 2 ns into the run, and every output carries 5 fF. The run repeats the last four reference cycles (one clk_ctrl cycle) of the whole deck's window after 17 ns of lead, and both the logic and the ref_div4 have their own ammeter. The bench's total is the whole deck's supply power with the deck's ref_div4, which drives the lock bench's 50 fF stand-in on clk_ctrl, replaced by the logic run's ref_div4, and the logic added.

With KLU and a 20 ps maximum step the logic deck stalled at the first edge of the replayed reference ("Timestep too small", in ref_div4's clock buffer, 3.6 ns into the run). It ran through with ngspice's default solver at 20 ps and with KLU at 5 ps. The bench uses the default solver at 20 ps, which took fewer points.

The logic deck still costs its expansion, and its transient is slow for the logic's size (about 260 CPU s for 33 ns), so the bench took 673 CPU s at tt (`signoff sim signoff/risinj.toml pwr --corner tt` on commit adff045, 562 s of it in the logic run) instead of the planned 5 minutes. The logic's outputs are not connected to the deck's control pins, which the bench drives for the injection-locked state as the lock bench does, because the logic's own sequence needs microseconds to reach tracking.

The expansion was later removed by running the logic's kit cells on per-size transistor models (design note on per-size transistor models for the logic in the power bench).
