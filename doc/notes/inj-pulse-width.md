# inj_g width over corners

## Cause

The inj_g width is the delay of two inverters less one, so it follows the transistor corner. A chain of equal inverters runs at 0.80 of its typical delay at ff_cold and 1.30 at ss_hot, and the kit's passives move the same way at these corners (res_high_po 325 ±45 ohm/sq with +0.51e-3/K, cap_mim_m3_1 2 fF/µm² ±11.5%), so no mix of the two inside pulse_gen holds the width. A stage starved from a fraction of vdd was worse, because the supply and the threshold move together at both corners.

| corner | inj_width_ps | inj_peak_v |
|---|---|---|
| tt | 42.7 | 1.67 |
| ss_hot | 53.2 | 1.59 |
| ff_cold | 31.3 | 1.72 |

The figures are from benches/pulse.sp.

## Fix

Not fixed. The width needs a trim (a switched load on the delayed step, set from the logic per corner) or a stage starved by a current from the bias cell, which would add a port to pulse_gen. Note that the wider pulse at ss_hot partly offsets the weaker switch there, so β should be checked before the width is trimmed.

A gate level regulated against a replica of the switch was tried and not kept (see the note "Injection strength from a regulated gate level").
