# inj_g runt pulse

## Cause

The first pulse_gen formed the pulse in a NAND3 and tapered it to the injection switch through three inverters. Every stage had edges of 30 to 50 ps, so a 40 ps pulse shrank at each stage and was gone before inj_g. A later version formed the pulse in a NOR2 on inj_g itself, but its two series PMOS could not charge the 30 µm switch gate within the pulse, and inj_g peaked at 1.24 V.

## Fix

Only steps travel down the delay chain. inj_g has a single 30 µm PMOS pull-up, whose gate (pg) is a low pulse about 130 ps wide from a NAND2, and a 30 µm NMOS cut device driven by the delayed step. The cut device outruns the pull-up, so the inj_g width is set by the step timing and pg can be wide enough to reach full swing. A 2 µm NMOS on pg holds inj_g low between pulses. trk uses a scaled copy of the same stage.

inj_g still peaks at about 92% of vdd at every corner (benches/inj_pg.sp), because a 40 ps pulse into the switch gate leaves no time for the last 8%.
