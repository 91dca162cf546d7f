# Per-size transistor models for the logic in the power bench

## Symptom

The logic run of the power bench took 591.8 of the bench's 728.3 CPU s at tt (`signoff sim signoff/risinj.toml pwr --corner tt --samples 0 -j 1` on commit 73b697a, schematic with the synthesised logic). On a copy of that run's logic deck, ngspice's `rusage all` gave 302.3 s of subcircuit and parameter expansion and 70.6 s of netlist parsing ahead of a transient of 377.1 s. The machine was shared with other runs, which makes every CPU figure in this note good to about 20%.

## Cause

Every transistor of a kit cell is an instance of the kit's device subcircuit, for example `sky130_fd_pr__nfet_01v8` in the continuous models. That subcircuit holds the device's binned model cards (48 bins each for nfet_01v8 and pfet_01v8_hvt), and their expressions use the instance's parameters: rsh is `{swx_nrds}`, which depends on nf and w, and the element's delvto depends on l and w. ngspice therefore expands the cards inside every instance. In the expanded listing (`listing e`) of a deck with two inv_1, the cards appear once per transistor (`xa.x0:nshort_model.40`, `xb.x0:nshort_model.40`, `xa.x1:phighvt_model.32` and `xb.x1:phighvt_model.32`), and each is parsed and set up on its own. The logic places 3765 such instances at only 9 sizes.

The cost was measured on rings of dfrtp_1 closed through an inv_1 and a nand2_1 on a conb_1, in decks of their own on the pwr bench's tt header, with ngspice stopped after loading. The second deck of 48 flip-flops used a copy of the continuous models in which the two device subcircuits keep only the bins that the cells use.

| deck | transistors | expansion (s) | parsing (s) |
|---|---|---|---|
| 12 flip-flops, kit subcircuits | 344 | 0.70 | 0.31 |
| 24 flip-flops, kit subcircuits | 680 | 0.98 | 0.41 |
| 48 flip-flops, kit subcircuits | 1352 | 2.93 | 1.32 |
| 48 flip-flops, kit subcircuits with the used bins only | 1352 | 1.58 | 1.20 |
| 12 flip-flops, per-size models | 344 | 0.061 | 0.045 |
| 24 flip-flops, per-size models | 680 | 0.11 | 0.086 |
| 48 flip-flops, per-size models | 1352 | 0.17 | 0.13 |

About half of the expansion is spent on bins that the instance does not use. The rest, and nearly all of the parsing, is the copy of the used bin in every instance.

## Fix

The module risinj.sized_models reads the corner's model header as the bench receives it, following its .include files. For every device and size in the logic's kit cells, it writes a subcircuit named after both (`sky130_fd_pr__nfet_01v8__l0p15_w0p65`) that holds the kit's own element, and, at global scope, the one model card whose bin holds the size (`sky130_fd_pr__nfet_01v8__l0p15_w0p65__model.40`). Within the element and the card, the instance parameters are replaced by their values for that size (rsh = 580.577 Ω for this size), and every expression of the corner's global parameters is kept as the kit wrote it, MC_MM_SWITCH included. The card keeps its bin edges and its bin number, so ngspice checks once more that the size falls in it. A size on the edge between two bins goes to the bin that starts there, as ngspice bins the kit's own instance (w = 1 µm of pfet_01v8_hvt goes to bin 32, from 1 to 3 µm, and not to bin 40).

The bench writes these models into logic_kit.spice in the run folder, together with copies of the logic's kit cells renamed with the suffix `__sized`, whose transistors place the per-size subcircuits, and a copy of the logic's netlist that places the renamed cells (logic.spice). Both depend on $PDK_ROOT and the corner and are never committed. The tie cells' resistors and the ref_div4 of the logic run stay on the kit's own subcircuits.

The generator stops the bench instead of guessing in these cases:

- the header sets no MC_MM_SWITCH, or sets it to anything but 0 (one card cannot serve every instance of a size under mismatch),
- the header holds a .lib line, or an include cannot be read,
- a device is defined more than once, or its subcircuit holds anything besides parameters, one transistor and model cards,
- a size lies in no bin or in two, or its bin would change if ngspice binned on the width of one finger,
- an instance gives a parameter that the device does not have, or a size that is not a number.

## Equivalence

The test of the module runs three dfrtp_1 in a ring with an inv_1, a nand2_1 and a conb_1 for 12 ns at tt, once on the kit's subcircuits and once on the per-size models (8 sizes, among them the pfet on the bin edge). The node voltages agreed within 0.12 nV and the supply charge within a share of 4e-11, against the test's limits of 2 mV and 0.1%. The test takes about 5 CPU s.

The bench was run in the same way on commit 22a6479, with the per-size models. Its whole-deck run gave the same figures as on commit 73b697a, and its logic deck got the same replayed sources. The logic decks of the two runs, and a copy of the second with the divider held, gave these figures.

| figure (mW) | kit subcircuits | per-size models | per-size models, divider as in the kit run |
|---|---|---|---|
| logic_run_mw | 0.143235 | 0.143727 | 0.143235 |
| logic_mw | 0.104130 | 0.104586 | 0.104130 |
| ref_div4_mw | 0.039119 | 0.039119 | 0.039119 |

The 0.44% between the first two columns does not come from the models. The operating point of the logic run leaves the two flip-flops of ref_div4 in whichever state Newton reaches, because their clock is low at the start and nothing resets them. The kit run started with q_1 high and q_2 low, the per-size run with both high, so its clk_ctrl rose one reference period (4 ns) earlier, at 9.55 and 25.55 ns instead of 13.55 and 29.55 ns, and the window saw the logic's activity at a different place against the replayed status inputs. The third column is the per-size deck started with the divider's latches held by .ic in the kit run's state (`.ic` on the slave nodes a_891_413# and a_1059_315# of both flip-flops). It gave the kit run's figures to every printed digit. Over the whole run, clk_ctrl agreed with the kit run's within 0.1 µV, the logic's supply current within 1.3 nA of its 4.4 mA peak, and every one of the logic's 310 internal nets within 5 nV. Only two of those nets switch in the run, and their edges agreed within 0.004 ps.

The bench's logic figure thus depends by about 0.4% on a state that the operating point picks by chance. Pinning it was not done here, because the divider's phase in the logic run should follow the whole deck's, which the whole deck's run does not record. Recording the deck's q_1 and q_2 at the start of the logic run and holding the logic run's divider in that state by .ic, as above, would remove it.

## CPU time

| run | cpu_s | logic run | whole deck | band and tuning runs |
|---|---|---|---|---|
| kit subcircuits, commit 73b697a | 728.3 | 591.8 | 97.3 | 38.7 |
| per-size models, commit 22a6479 | 498.2 | 336.1 | 110.9 | 50.6 |

The band and tuning runs did not change, so their rise from 38.7 to 50.6 s shows how much the shared machine slowed the second run. A run of the same code before it was committed (the tree of commit dd05e88 with other comments) gave the same figures in 485.4 CPU s, 332.8 s of them in the logic run. Copies of the two logic decks, which also saved the logic's 310 internal nets, were run alone, and `rusage all` gave:

| part (CPU s) | kit subcircuits | per-size models |
|---|---|---|
| subcircuit and parameter expansion | 302.3 | 1.6 |
| netlist parsing | 70.6 | 0.5 |
| transient, 33.05 ns, 4731 time points | 377.1 | 252.5 |
| whole run | 687 | 261 |

The per-size deck with the divider held took 347 CPU s (transient 337.4 s) in a later run, over the same 4731 time points, so the machine's load moved these figures by a third. The transient appears shorter on per-size models, perhaps because ngspice sets up 9 model cards in place of 3765, but that was not separated from the load.

Apart from the logic's 0.44%, the bench's figures were the same in both runs. The total was 13.9175 and 13.918 mW, the whole deck 13.8029 mW and the lock spread 1.909 ps. The bench runs at tt only, and only tt was simulated. The generator was also run, without ngspice, on the ss_hot and ff_cold headers, where it wrote the same 9 sizes on the same bins.
