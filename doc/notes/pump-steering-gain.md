# cpump: the PFD stage lost gain as the control moved from zero

## Symptom

On a pump-only testbench at tt (bias, pfd, cpump and lpf, the feedback clock lagging the reference by a constant 300 ps), the differential control rose at first and then stopped near 0.15 to 0.19 V, although the PFD kept asking for up. The static differential conductance of the stage at the same point is only 1.2 µS.

The pump bench measures the same effect with the control held. It holds vtune_p − vtune_n with a floating source, drives the real pfd with a feedback clock 250 ps behind the reference, and averages the current into the held control over whole reference cycles. With the schematic as it stands, `signoff sim signoff/risinj.toml pump --corner CORNER` gives:

| corner | current at zero control (µA) | at −0.84 V (µA) | at +0.84 V (µA) | worst deviation | equivalent conductance (µS) | at 100 ps, zero control (µA) | gain at 100 ps against 250 ps |
|---|---|---|---|---|---|---|---|
| tt | 6.40 | 19.87 | −6.77 | +210% | 16.0 | 2.75 | +7.5% |
| ss_hot | 6.54 | 23.14 | −9.64 | +254% | 19.8 | 2.84 | +8.3% |
| ff_cold | 6.58 | 18.71 | −5.42 | +184% | 14.4 | 2.86 | +8.8% |

The limit is ±10% at every corner. At a 250 ps lag that allows about 0.75 µS. The bench also runs the feedback 100 ps late at zero control (pfd_near_ua) and prints how far the gain there (current per lag) is from the gain at 250 ps (pfd_near_gain_pct), so that the loop gain near lock is known.

## Cause

Each steered sink feeds a node (ba, bb) through two switches whose gates swing to the full supply. The switch that conducts is in triode, so the node follows whichever output it is connected to, and it moves by the control voltage twice in every reference cycle (the reset pulse moves both sinks). The charge of that node is taken from one output and returned to the other, which acts as a conductance of about 4·C/T across the filter.

This was confirmed on a copy of the netlist in which the steering switches were driven from a lower rail, so that the conducting switch is saturated and the node sits at the rail less one gate-source voltage whatever the output is. The equivalent conductance at tt fell from 16 to 2.3 to 2.9 µS. The same runs showed what remains:

- The static conductance of the stage: 1.5 µS at tt and 2.1 µS at ss_hot in the schematic (DC, pump idle), and 0.6 µS at tt once the enable switches were removed. The PMOS tops (L = 4), whose drains follow the outputs, are the likely main part, and at ss_hot a top at the high end of the range has only about 0.3 V across it.
- DIBL of the steering switches. With L = 0.15 the steered node moved by 48 mV between an output at 0.50 V and one at 1.34 V (5.7 µS in total). L = 0.3 or 0.5 reduced that to about 19 mV.
- The share of current taken by each switch while both conduct at a crossing. The low-side switch leaves saturation there, so the share depends on the control.

## Attempts

Every attempt was run on a copy of the netlist with the pump bench's deck at three control points, and none is in the schematic.

| variant | tt (µS) | ss_hot (µS) | ff_cold (µS) | result |
|---|---|---|---|---|
| schematic | 16.0 | 19.8 | 14.4 | |
| switch gates from an ideal 1.0 to 1.2 V source, enable switches kept | 2.8 to 2.9 | | | confirms the cause |
| gating moved ahead of the drivers, enable switches removed, L = 0.15 switches, ideal 1.1 V | 5.7 | | | DIBL of the switches |
| as above with L = 0.5, W = 20 switches, ideal 1.12 V | 2.3 | | | at 1.05 V the sinks leave saturation and the current at zero control doubles |
| L = 0.5 switches, rail from a diode replica on 40 µA | 12 to 21 | | | the drivers draw about 90 µA from the rail and pull it down |
| L = 0.3, W = 10 switches, rail from a 160 µA diode replica over res_high_po with 3.2 pF of MIM | 2.8 | 5.9 | 2.0 | a 75 ps offset between up and dn at ff_cold, and no headroom at ss_hot |
| L = 0.5 switches, sinks (W 160) on their own diode, rail regulated from a replica sink and switch held at vdd/6.6, 9.8 pF of MIM | 1.1 | | | see below |

The last variant was run at tt only, for 100 ns, because its rail takes about 100 ns to settle after the drivers start. Its conductance is close to the limit, but its current at zero control is 0.09, 13.3 and 21.0 µA with the feedback 0, 250 and 500 ps late, so the gain near zero phase error is about twice the gain further out. The same variant with an ideal 1.09 V rail gives 0.04, 13.2 and 20.7 µA, so the rail is not the cause. With drivers of W 12 and 2 (the switches overlap at each crossing) in place of W 8 and 4, it gives 10.3 µA at 250 ps and 2.3 µS. With the original sinks on vbn and those drivers the current at 250 ps was 6.3 to 6.5 µA, as in the schematic, so the larger sinks are at least part of the cause. The variant was not kept.

## Cascoded steering

The variant that removes the cause puts an NMOS cascode (W 40, L 1) between each steering switch and its enable switch. The switch pair and the sink then sit at a fixed node, about 0.2 to 0.25 V, whatever the outputs are, and only the cascode's drain follows the output. Its gate (vcas) comes from a diode at the cascodes' current density on 17 µA over res_high_po (L 55), decoupled by 0.8 pF of MIM. The sinks are W 160, L 2 on their own diode (W 32, L 2, 20 µA from pb), which lowers their saturation voltage from 0.24 to 0.18 V at ss_hot so that the window of the steered node stays open at the lowest output (0.435 V at ss_hot).

`signoff sim signoff/risinj.toml pump --corner CORNER` on cells/cpump.sch with this variant drawn gives:

| corner | current at zero control (µA) | at −0.84 V (µA) | at +0.84 V (µA) | worst deviation | equivalent conductance (µS) | gain at 100 ps against 250 ps | trk_gm (nS) | tracking leakage (nA) | timing offset (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.66 | 5.63 | 3.73 | +20.8% | 1.15 | −9.4% | 982 | −1.35 | −0.083 |
| ss_hot | 5.05 | 7.05 | 3.26 | +39.8% | 2.39 | −5.3% | 854 | −2.01 | −0.142 |
| ff_cold | 4.61 | 5.33 | 3.88 | −15.8% | 0.87 | −9.5% | 1228 | −1.38 | −0.068 |

The same command on the schematic as committed gives −1.21, −1.76 and −1.28 nA (−0.074, −0.125 and −0.063 ps) of tracking leakage and the same transconductance. The conductance falls by a factor of 8 to 17, but the variant is not committed, because its cascode sources give it a slow memory:

- An off cascode leaves its source node (with the cascode's gate capacitance, about 0.25 pF) floating. The node is pulled down by the sink when its switch turns on and recharged from the output in subthreshold when it turns off, which takes many reference cycles. At tt the current at 250 ps is 4.69, 4.80 and 4.91 µA after 3, 15 and 60 cycles of settling (ss_hot 5.07 and 5.23 µA after 3 and 30), against 6.40 µA in the schematic, so the PFD gain is 23 to 30% low and still creeping. Cascodes of W 10, L 0.5 bring it to 5.55 µA at tt, but the conductance at ss_hot rises to 3.8 µS because the steered node has less headroom.
- The higher tracking leakage above is the same effect in the bench, not a steady leakage. Its tracking runs average two cycles after one cycle of settling. With 5 or 12 cycles of settling the variant gives ±1.7 to 1.8 nA at ±0.84 V and 17.1 nA for ±20 mV at ss_hot, as the schematic does, and with the clocks held still it gives the same from the start.
- Held (pump_en low, clocks running), the differential control of the variant settles to 3.5 µV (tt) and 4.9 µV (ss_hot) in the first 400 ns after the clocks start and then drifts by 0.007 and 0.015 µV from 400 to 800 ns. The schematic settles to 0.08 and 0.27 µV and drifts by 0.003 µV. The drift was not followed further.

The enable step was compared on a plain deck (pump bench sources, control free, feedback on time, pump_en rising at 60 ns, extremes over the 40 ns that follow). The variant does not make it worse:

| corner | differential step, schematic (mV) | differential step, variant (mV) | common mode min and max, schematic (V) | common mode min and max, variant (V) |
|---|---|---|---|---|
| tt | +7.9 / −5.2 | +7.6 / −4.9 | 0.13 / 0.95 | 0.18 / 1.01 |
| ss_hot | +7.0 / −4.8 | +6.6 / −4.2 | 0.13 / 0.90 | 0.18 / 0.95 |
| ff_cold | +9.4 / −5.5 | +9.2 / −6.0 | 0.13 / 0.99 | 0.18 / 1.07 |

What remains of the conductance was split in the operating point at ±0.84 V (pump enabled, ss_hot). With the first cascoded variant (sinks W 80, cascodes L 0.5), the PMOS tops give 1.78 µS, the common-mode sinks 0.34 µS and the sinks through their cascodes 0.17 µS. The tops have 0.25 to 0.37 V across them at the high output, close to their saturation voltage of 0.28 V.

### Further variants

Each was run on a copy of the netlist with the pump bench's deck at −0.84, 0 and +0.84 V (three cycles to settle, eight to average), as the conductance between the two ends.

| variant | tt (µS) | ss_hot (µS) | ff_cold (µS) | result |
|---|---|---|---|---|
| NMOS cascodes W 40, L 0.5, sinks W 80, L 2 on their own diode | 1.41 | 2.99 | | first cascoded steering |
| as above, sinks W 160 (the variant above) | 1.11 | 2.23 | | |
| enable PMOS turned into a cascode of the top (gate at a replica bias while enabled, at vdd while idle), W 160, L 1, common-mode sinks cascoded | 0.59 | 1.55 | | |
| as above, top cascode W 160, L 0.5 | | 1.38 | | |
| as above, top cascode W 320, L 1 | 0.44 | 1.16 | 0.46 | see below |
| separate top cascodes (W 320, L 1) on a fixed gate, enable switches W 80 kept | | 1.39 | | see below |
| top cascode W 320, L 1, and 3 µA drawn from each NMOS cascode source so that none turns off | | 8.7 | | much worse |
| the variant above with 1.5 µA drawn from each cascode source (W 2.4, L 2 on the sink diode) | | 2.62 | | current at 250 ps 4.91 µA at tt, so the floating sources are not the whole loss |

The top cascode that doubles as the enable switch came closest (+8.1% at tt, −9.0% on the pump bench at tt, +21% at ss_hot), but its 5 pF of gate has to swing from vdd to the bias at enable through the replica's 21 µA. The common mode then fell to 0.01 V and had not recovered 40 ns after enable. Its gain at 50 ps was also 21% below its gain at 250 ps. With separate top cascodes on a fixed gate and the enable switches kept, the common mode rose to 1.23 V after enable and was still 0.13 V high after 40 ns, and the differential step grew to −9.5 mV. Neither was kept.

## Fix

The PFD stage no longer steers a sink between the two outputs. Each output has its own 110 µA PMOS source and its own sink (75 µA from nb and a cmfb-controlled trim of about 20 µA). Each is steered between its output and a dummy node, dum_p or dum_n, and only one pulse's worth of current reaches an output. The dummy is held at its output's voltage by a unity-gain buffer, so the steered node sits at the same level in both positions and no charge moves between the outputs. The static conductance of the sources and sinks reaches the outputs only for the share of the cycle that a pulse lasts.

| part | devices | sizing |
|---|---|---|
| sources | M80, M101 | pfet W 176, L 4, 5.5 times the pb diode |
| sinks | M81, M102 with trims M82, M103 | nfet W 60, L 4 from nb, trim W 3.36, L 1 from cmfb (eight times its diode) |
| source switches | M83, M84, M104, M105 | pfet W 20, L 0.15 |
| sink switches | M85, M86, M106, M107 | nfet_01v8_lvt W 5, L 0.15 |
| enables | M87, M89, M108, M110 | pfet W 40 and nfet W 20, L 0.5 |
| enable copies in the dummy path | M88, M90, M109, M111 | as the enables, gates tied on |
| dummy buffers | M91 to M100, M112 to M121 | an nfet_01v8_lvt pair and a pfet_01v8_lvt pair in parallel, 120 µA tail each, lvt PMOS load on the NMOS half |
| dummy capacitors | C5, C6 | 1 pF MIM each |
| full-duty common-mode trim | M131 to M138 | on each output, nfet W 0.84, L 1 from cmfb (5 µA nominal) against a pfet W 8, L 4 from pb, both enabled in PFD mode |

The buffer has two halves because one input pair cannot cover 0.43 to 1.33 V on a 1.71 V supply. The NMOS half needs an lvt load: with pfet_01v8 W 4, L 1 the load took 1.1 V, its pair went into triode at an input of 1.3 V and the dummy sat 53 mV low. The tail current sets how far the dummy lags its output while it carries the pulse charge (about 6 µA at 250 ps of lag), and that lag, not the static offset, sets the flatness. The copy of each enable in the dummy path keeps the steered node at the same level in both positions, because the enable drops up to 0.4 V at the bottom of the range. The steered trims close the common-mode loop on the sink current, so that the charge of a source pulse and of a sink pulse are equal on average. A sink pulse carries about 16% more charge than a source pulse of the same current at tt (9.3 against 9.1 µA of average current through the enables with the feedback on time), so the sink is the smaller of the two. The steered trims act only while a pulse lasts, so a small trim on each output at full duty is added. It holds the common mode within about 60 mV at the ends of the range, and its 5 µA adds little output conductance.

The pump group draws 880 µA at tt with the PFD idle on commit 5ed67b3, against 413 µA on 0836ab9 (operating point of the pump bench's deck with the clocks held), mostly in the four buffer tails.

### Figures

`signoff sim signoff/risinj.toml pump --corner CORNER --samples 0` on the schematic, and `signoff sim benches/crossings.toml pump --corner ss_cold --samples 0` for ss, 1.71 V, −40 °C. The commit is that of the schematic.

| commit | corner | current at zero control (µA) | at −0.84 V (µA) | at +0.84 V (µA) | worst deviation | equivalent conductance (µS) | gain at 100 ps against 250 ps | trk_gm (nS) | tracking leakage (nA) |
|---|---|---|---|---|---|---|---|---|---|
| 0836ab9 | tt | 6.40 | 19.87 | −6.77 | +210% | 16.0 | +7.5% | 982 | −1.21 |
| 0836ab9 | ss_hot | 6.54 | 23.14 | −9.64 | +254% | 19.8 | +8.3% | 854 | −1.76 |
| 0836ab9 | ff_cold | 6.58 | 18.71 | −5.42 | +184% | 14.4 | +8.8% | 1228 | −1.28 |
| fe747e8 | tt | 5.98 | 6.28 | 5.83 | +7.4% | 1.06 | +1.2% | 982 | +2.04 |
| fe747e8 | ss_hot | 6.20 | 6.48 | 5.63 | −9.2% | 0.73 | +2.7% | 855 | +4.96 |
| fe747e8 | ff_cold | 6.13 | 6.53 | 6.09 | +6.6% | 0.93 | +0.6% | 1228 | +1.52 |
| fe747e8 | ss_cold | 5.02 | 5.81 | 4.22 | −16.0% | 0.96 | +2.5% | 866 | +2.76 |
| 7ea5fd9 | tt | 6.01 | 6.30 | 6.01 | +4.8% | 0.65 | +1.6% | 982 | +1.81 |
| 7ea5fd9 | ss_hot | 6.20 | 6.56 | 5.90 | +5.8% | 0.56 | +2.7% | 855 | −3.65 |
| 7ea5fd9 | ff_cold | 6.13 | 6.49 | 6.16 | +5.9% | 0.67 | +0.0% | 1228 | +1.56 |
| 7ea5fd9 | ss_cold | 5.01 | 5.66 | 4.44 | +12.9% | 0.77 | +2.4% | 866 | +1.95 |
| 5ed67b3 | tt | 6.17 | 6.41 | 6.34 | +5.6% | 0.82 | +0.7% | 992 | +1.78 |
| 5ed67b3 | ss_hot | 6.44 | 6.60 | 6.20 | +4.1% | 0.63 | +2.2% | 628 | −3.55 |
| 5ed67b3 | ff_cold | 6.30 | 6.66 | 6.50 | +5.9% | 0.88 | −0.9% | 1438 | +1.52 |
| 5ed67b3 | ss_cold | 5.17 | 5.78 | 4.78 | +11.9% | 0.73 | +1.3% | 830 | +2.25 |
| 8f5394c | tt | 6.20 | 6.57 | 6.22 | +6.2% | 0.91 | +1.0% | 992 | +1.83 |
| 8f5394c | ss_hot | 6.47 | 6.81 | 6.05 | −6.4% | 0.49 | +2.6% | 628 | −3.61 |
| 8f5394c | ff_cold | 6.35 | 6.83 | 6.40 | +7.5% | 0.99 | −0.6% | 1438 | +1.55 |
| 8f5394c | ss_cold | 5.21 | 5.91 | 4.75 | +13.4% | 0.83 | +1.9% | 830 | +2.37 |

Commit 8aad815 changes only the transconductor's tail bias and gives the same PFD figures as 7ea5fd9 at every corner (design note on the tracking transconductance). Commit 8f5394c is the stage as it stands. It is within ±10% at tt, ss_hot and ff_cold, on the pump bench and once its common mode has settled (see Settling below). The gain near zero phase error is within 2.6% of the gain at 250 ps, and the PFD gain is 2 to 4% below that of the steering stage it replaces. At the ss_cold crossing, which is outside the sign-off corners, the deviation is +13.4%. Commit 5ed67b3 met the limit on the pump bench but not at ss_hot once settled.

The tracking leakage printed at ss_hot is not a steady leakage. The bench averages two cycles after one cycle of settling, and the buffers' input gates couple their settling into the outputs. On the ss_hot deck of commit fe747e8, with the control held at +0.84 V in tracking, the current into the held control was −4.2, −2.3, −2.1 and −1.9 nA averaged over the cycle ending at 13, 33, 49 and 101 ns, against −1.76 nA for the old stage at 101 ns. With the buffer inputs driven from a copy of the outputs by a controlled source (a test only), the same deck gave −1.75 nA at 13 ns.

### Settling

The pump bench reads each PFD point after two cycles of settling, which was enough for the old stage. The new stage's common mode settles over about 400 ns, because its feedback acts only while a sink is steered to its output, and the PFD current moves with it. A deck made from the bench's own deck on commit 5ed67b3 held each control point at 250 ps of lag for up to 800 ns and averaged single cycles:

| corner | control (V) | current after 41 ns (µA) | after 401 ns (µA) | after 797 ns (µA) | common mode after 401 ns (V) | vcm (V) |
|---|---|---|---|---|---|---|
| tt | 0 | 6.21 | 6.28 | | 0.915 | 0.898 |
| tt | −0.84 | 6.48 | 6.70 | | 1.006 | 0.898 |
| tt | +0.84 | 6.44 | 6.61 | | 0.992 | 0.898 |
| ss_hot | 0 | 6.47 | 6.51 | 6.52 | 0.863 | 0.854 |
| ss_hot | −0.84 | 6.67 | 7.20 | 7.30 | 0.974 | 0.854 |
| ss_hot | +0.42 | | 7.18 | | 0.949 | 0.854 |
| ss_hot | +0.84 | | 6.16 | | 0.945 | 0.854 |
| ff_cold | 0 | 6.35 | 6.49 | | 0.973 | 0.943 |
| ff_cold | −0.84 | 6.75 | 6.99 | | 1.039 | 0.943 |
| ff_cold | +0.84 | 6.62 | 6.90 | | 1.036 | 0.943 |

Settled, the worst deviation of 5ed67b3 is +6.8% at tt (−0.84 V), +7.7% at ff_cold (−0.84 V) and +11.9% at ss_hot (−0.84 V, 797 ns), so at ss_hot it is outside ±10% at −0.84 V and at +0.42 V (+10.3% after 401 ns). With the control held at ±0.84 V the common mode rises 90 to 120 mV above vcm, because the trims cannot take away enough sink current within the pulses. A stronger common-mode loop (sink 55 µA, CMFB tail doubled, trim W 3.36) held the common mode at 0.956 V at ss_hot and −0.84 V, but the current there rose to 7.37 against 6.50 µA at zero control (+13.4%), so the common mode is not the whole cause. It was not drawn.

A trim at full duty on each output, next to the steered trims, holds the common mode there. With 10 µA (trim W 1.68, source W 16) the deviation at ss_hot and −0.84 V settled at +9.1% and the bench read +8.2%, +8.2% and +9.2% at tt, ss_hot and ff_cold. With 5 µA (trim W 0.84, source W 8), drawn as 8f5394c, the same deck on a netlist equal to 8f5394c's gives after 401 ns:

| corner | zero (µA) | −0.84 V | −0.42 V | +0.42 V | +0.84 V | worst | common mode at ±0.84 V (V) |
|---|---|---|---|---|---|---|---|
| tt | 6.29 | 6.71 | 6.68 | 6.38 | 6.38 | +6.8% | 0.944 / 0.943 |
| ss_hot | 6.54 | 6.99 | 6.67 | 6.91 | 6.17 | +6.9% | 0.917 / 0.907 |
| ff_cold | 6.46 | 6.97 | 6.88 | 6.44 | 6.55 | +7.8% | 0.985 / 0.986 |

### Common mode with the feedback on time

The pump bench holds the differential control and so hides a slow common-mode drift. A plain deck checks it: the pump bench's sources and loads with the control free, the feedback clock on time, and pump_en rising at 60 ns. It gives the differential step and the common-mode extremes over the 40 ns after enable, and the common mode averaged over 380 to 400 ns.

| commit | corner | differential step (mV) | common mode min and max (V) | common mode at 400 ns (V) | vcm (V) |
|---|---|---|---|---|---|
| 0836ab9 | tt | +7.9 / −5.2 | 0.13 / 0.95 | 0.891 | 0.898 |
| 8aad815 | tt | +1.1 / −0.3 | 0.80 / 0.93 | 0.728, still falling | 0.898 |
| 5ed67b3 | tt | +1.0 / −0.4 | 0.85 / 0.94 | 0.877 | 0.898 |
| 5ed67b3 | ss_hot | +1.2 / −0.2 | 0.79 / 0.87 | 0.819 | 0.854 |
| 5ed67b3 | ff_cold | +0.7 / −0.5 | 0.92 / 1.00 | 0.965 | 0.943 |
| 8f5394c | tt | +0.9 / −0.5 | 0.86 / 0.96 | 0.901 | 0.898 |

With the sink at 90 µA and the trim at 10 µA (8aad815) the trim could not take away enough sink current, because it acts only while a sink is steered to its output. With the feedback on time that is one reset pulse in a cycle (about 9% of it). Moving the trim to the outputs with its own 2.5 or 10 µA source (full duty) held the common mode within 78 and 23 mV at tt but raised the worst deviation to +5.1% and +8.4% there. The sink at 75 µA with the trim at eight times its diode keeps the trim on the steered node and centres it. The common mode then sits 21 and 35 mV below vcm at tt and ss_hot and 22 mV above it at ff_cold.

### Variants tried on the way

Each variant was a copy of the pump bench's netlist with the stage changed, run by benches/pump.py on the deck of the corner named (tt unless stated), with the other cells of commit 0836ab9 (from the ss_cold runs on, with the bias of fe747e8). The first variant had switches W 10 (PMOS) and W 5 (NMOS), enables W 20 and W 10 and 10 µA buffer tails with pfet_01v8 loads.

| variant | worst deviation | result |
|---|---|---|
| first variant | −19.2% at tt | the dummies were 118 mV low and 76 mV high at +0.84 V |
| source switches W 20, enables W 40 and W 20 | −13.4% at tt | |
| as above, 30 µA tails | −15.0% at tt | the NMOS half's load was in triode at 1.3 V |
| lvt load W 24 on the NMOS half, pairs W 20 | +7.9% at tt, −12.4% at ss_hot, +6.7% at ff_cold | |
| as above, 60 µA tails | +7.4%, −9.2%, +6.6% | drawn as fe747e8 |
| sources L 1 (a quarter of the drain capacitance) | +13.8% at tt | the trim could not balance the sources, common mode at 1.09 V; not kept |
| switches W 40 and W 10, enables W 80 and W 40 | −14.1% at ss_hot | more capacitance on the steered node |
| enables L 1 | +26.5% at ss_hot | |
| lvt pfet switches | no run | pfet_01v8_lvt has no model bin at L 0.15 |
| series switches at the sources and sinks, off in tracking | −12.9% at ss_hot, 13 nA tracking leakage at tt | not kept |
| park switches from the enable nodes to the dummy in tracking | −10.0% at ss_hot, 15 to 17 nA tracking leakage | the park switch could not hold the node against the pulse current; not kept |
| 120 µA tails, pairs W 40 | +6.8% at ss_hot | |
| lvt sink switches | −8.2% at ss_hot | |
| both of the above | +4.9%, +5.8%, +5.9% at tt, ss_hot, ff_cold, +12.9% at ss_cold | drawn as 7ea5fd9 |
| trim (W 0.42) and a 2.5 µA source on each output, enabled in PFD mode, sink 100 µA | +5.1% at tt | common mode 78 mV low with the feedback on time |
| the same at 10 µA (trim W 1.68) | +8.4% at tt | common mode 23 mV low |
| 5 µA at the outputs, sink 95 µA, CMFB tail doubled | +15.4% at tt | common mode 114 mV low; not kept |
| sink 80 µA, trim W 3.36 in two fingers | no run | ngspice stops in the BSIM4 parameter check (Dsub negative) for fingers of 1.68 µm at L 1, so the trim is one finger |
| sink 80 µA, trim W 3.36 on the steered node | +6.0% at tt | common mode still falling at 400 ns |
| sink 65 µA, trim W 3.36 | +6.1% at tt, +3.7% at ss_hot | common mode within 2 mV at tt, PFD current 5.56 µA at tt |
| source 110 µA, sink 75 µA, trim W 3.36 | +5.6%, +4.1%, +5.9% at tt, ss_hot, ff_cold, +11.9% at ss_cold | drawn as 5ed67b3 |
| as above, sink 55 µA, CMFB tail doubled | +13.4% at ss_hot, settled | not kept |
| as 5ed67b3, with a 10 µA trim at full duty on each output | +8.2%, +8.2%, +9.2%, settled +9.1% at ss_hot | not kept |
| the same at 5 µA | settled +6.8%, +6.9%, +7.8% | drawn as 8f5394c |

On the bench's short reading, what limits the flatness is the buffers' lag at the ends of the range, where only one half of each buffer works, and the gap at each switch crossing, during which the source or sink draws on its own node. Both are of the order of 1 fC in a pulse charge of 25 fC. Settled, the common mode's rise at the ends of the range adds to them. The full-duty trim of 8f5394c limits that rise to about 60 mV, at the cost of some output conductance.
