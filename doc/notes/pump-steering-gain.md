# cpump: the PFD stage loses gain as the control moves from zero

## Symptom

On a pump-only testbench at tt (bias, pfd, cpump and lpf, the feedback clock lagging the reference by a constant 300 ps), the differential control rose at first and then stopped near 0.15 to 0.19 V, although the PFD kept asking for up. The static differential conductance of the stage at the same point is only 1.2 µS.

The pump bench measures the same effect with the control held. It holds vtune_p − vtune_n with a floating source, drives the real pfd with a feedback clock 250 ps behind the reference, and averages the current into the held control over whole reference cycles. With the schematic as it stands, `signoff sim signoff/risinj.toml pump --corner CORNER` gives:

| corner | current at zero control (µA) | at −0.84 V (µA) | at +0.84 V (µA) | worst deviation | equivalent conductance (µS) |
|---|---|---|---|---|---|
| tt | 6.40 | 19.87 | −6.77 | +210% | 16.0 |
| ss_hot | 6.54 | 23.14 | −9.64 | +254% | 19.8 |
| ff_cold | 6.58 | 18.71 | −5.42 | +184% | 14.4 |

The limit is ±10% at every corner. At a 250 ps lag that allows about 0.75 µS.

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

## Fix

Not fixed yet. The PLL still locks, as a loop with a leaky integrator, with a static phase error at the PFD that grows with the control voltage. The whole-deck acquisition at tt therefore starts from a control placed near 4 GHz by the free-running measurement.

A stage that meets the limit needs all of the following:

- A rail for the steering gates regulated by a replica of one sink and one switch, which holds the replica's source between the sink's saturation voltage and the lowest output less the switch's saturation voltage. At ss_hot that window is about 0.27 to 0.31 V with the present sinks (an estimate from the runs above).
- Sinks at a lower overdrive (their own diode rather than vbn's), to widen that window.
- Tops with more headroom or a cascode, so that their static conductance falls well below 0.75 µS at ss_hot.
