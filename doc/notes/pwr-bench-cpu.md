# Power bench CPU time and lock on the short-gate cells

## CPU time

The power bench took 677.5 CPU s at tt on the cells with the short track gate (design note on the short track gate), of which the logic run took 570.9 s, the whole deck 68.9 s and the band and tuning runs 37.4 s (`signoff sim signoff/risinj.toml pwr --corner tt --samples 0 -j 1` on an export of commit 9575fe8, schematic). The logic run splits as follows, from ngspice's `rusage all` on a copy of that run's logic deck:

| part | CPU s |
|---|---|
| subcircuit and parameter expansion | 291.0 |
| netlist parsing | 62.6 |
| transient, 33.05 ns | 258.3 |

The expansion and parsing depend on the logic's size alone (design note on the logic in the power bench), so only the transient can be cut by a shorter run. Per-size transistor models later took the expansion and parsing down to about 2 s (design note on per-size transistor models for the logic in the power bench).

A maximum step of 40 ps instead of 20 ps was tried on that copy. The run took 4105 time points with none rejected, and its transient 258.3 CPU s, so the step is set by the truncation error at the logic's edges and not by the limit. The bench keeps 20 ps.

The 33 ns are the window of four reference cycles (one clk_ctrl cycle) and 17 ns of lead. The lead holds the reset, released 2 ns into the run, and four reference edges before the window, so that the window holds the second clk_ctrl cycle after the reset. With three reference edges before the window, ref_div4 may give no clk_ctrl edge between the reset and the window, and the window would then hold the first cycle after the reset, which read 0.090 mW against 0.104 mW in the run of the note on the logic in the power bench. The lead was therefore not shortened, and the bench's CPU is unchanged.

## Lock on the short-gate cells

### Symptom

In the same run the bench gives no value: "the tank moves by 3.91 ps over the window" against its 2 ps limit. It prints a total of 13.934 mW (logic 0.104 mW, ref_div4 in the logic run 0.039 mW) and 16 output cycles in every reference cycle.

### Cause

The tank's error against the pulse centre at the reference edges of the run falls from −1.4 ps at the first edge to −29.1 ps at the fourteenth, closing on about −29.5 ps by a ratio of about 0.7 a cycle (−1.38, −7.06, −12.84, −17.43, −20.88, −23.42, −25.17, −26.40, −27.28, −27.91, −28.36, −28.68, −28.90, −29.08 ps, read from the run's wave.txt with the bench's own tank_errors). The bench places the first pulse on the lock point of the earlier cells, and the short track gate moved the lock point by about 29 ps, so the window, which starts after four settling cycles, still sees the end of that pull-in.

### Fix

Not made here, because it is a change to the bench's placement or its settling, outside the CPU work of this note. The spread over the window's eight cycles is about 0.94 times the pull-in left at the window's start, about 4.2 ps now. Placing the reference for the new lock point, or three more settling cycles (0.7³ of 4.2 ps is 1.4 ps), would bring the spread under 2 ps. The bench's figures above are the values it printed before it stopped.
