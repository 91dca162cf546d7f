# cpump: the PFD stage loses gain as the control moves from zero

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

Not fixed yet. The schematic is unchanged. The PLL still locks, as a loop with a leaky integrator, with a static phase error at the PFD that grows with the control voltage. The whole-deck acquisition at tt therefore starts from a control placed near 4 GHz by the free-running measurement.

The cascoded steering above is the step to take once its loss of PFD gain and its slow settling are understood and removed. A keep-alive current of 1.5 µA per cascode restored only a little of the gain (4.91 µA at tt) and raised the conductance, so part of the loss has another cause, not found yet. Smaller cascodes cost headroom. After it, the tops set the remaining conductance at ss_hot, and a top cascode needs an enable path that does not move its gate.
