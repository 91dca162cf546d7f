# Injection strength from a regulated gate level

Not fixed. inj_switch and the inj_g path of pulse_gen are unchanged, and β is still 0.28, 0.20 and 0.40 at tt, ss_hot and ff_cold (design review, finding F2). This note records the attempt and what stopped it.

## Design tried

The pull-up of inj_g was supplied from a regulated level (vreg) instead of vdd. A loop held a one-finger replica of the injection switch (nfet_01v8_lvt, 1 µm, gate on vreg) at the resistance of a res_high_po reference, with equal currents of about 20 µA from a poly-biased PMOS mirror into both. The replica's source and the reference's lower end sat on a diode-connected nfet_01v8_lvt at the bridge current, standing in for the tank common mode. An OTA with an lvt input pair drove a PMOS pass device, with 0.8 pF on its output as the dominant pole and 1.8 to 5 pF of MIM on vreg. The switch was widened (W 18 to 28 µm with half-size dummies) so that ss_hot could still reach the target below 1.71 V.

At DC the loop settled at every corner with the bridge inputs within 1 mV. With the 28 µm switch and the reference at 28 times the target, the switch's on-resistance at the tank common mode was 107, 162 and 77 Ω at tt, ss_hot and ff_cold (vreg 1.58, 1.64 and 1.51 V).

## Failures met

| step | symptom | cause |
|---|---|---|
| output stage on vreg as drawn | vreg fell 190 mV during each pulse | the cut device turns on while the pull-up still conducts, a crowbar that the vdd supply had hidden |
| series PMOS cut gated by b | no crowbar (30 mV droop), but inj_g peaked at 1.02 V | twice the gate width on inj_g behind two PMOS in series |
| pull-up and cut stages 2 to 4 times wider | inj_g reached 1.42 to 1.64 V, but the width at half the peak was 48, 73 and 29 ps | the stop edge needs one extra stage of delay, only an odd number of stages keeps the polarity, and a lower level at ff_cold slows the rise |
| diode as tank common mode | 0.684, 0.690 and 0.663 V against the oscillator's 0.672, 0.729 and 0.620 V | no diode density follows the tank's spread, and pulse_gen has no tank port |

The version with two added stages in the stop path gave a single-pulse β of 0.196, 0.187 and 0.146 at tt, ss_hot and ff_cold, against 0.164 at tt for the present design, with inj_g widths of 67, 101 and 38 ps at vdd/2. The single-pulse figure is the change of the later tank crossings for pulses placed 10 ps either side of a free-running crossing (band 4, 6 and 1, one reference edge, an 8.5 ns run with every tank load), and it reads lower than the detuning figure. A detuning run of 140 ns started near the midpoint between the lock states had not settled, so no detuning β of this version exists.

## What remains

β follows the pulse width as much as the switch: the width spread from inverter delays (32 to 57 ps) has to be met by a conductance that moves the other way, which res_high_po does only in part (+16.5% and −14% at ss_hot and ff_cold). A switch in two parts may avoid the drive problem: the pulsed device at full vdd, in series with an always-on device whose gate is held by the replica loop at DC, so no regulated node has to be charged within the pulse. Its cost is the on-resistance of the pulsed part, which still moves with the corner, and a series RC on each tank node.
