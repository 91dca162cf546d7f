# Sampler samples ahead of trk

## Cause

With trk falling at the inj_g centre, the held voltage nulled about 16 ps before the centre. Three effects add up. The hold node lags the tank by the switch time constant (about 5 ps), which hardly changes with the switch width because the channel and junctions of the switch load the node as much as the 10 fF MIM does. The switch stops conducting when trk is still near 1.2 V, before its 50% point. The first NMOS-only switch could not pass a tank side above about 1.1 V, so the hold node also started each window far from the tank.

Two bench faults hid the cause at first. The polarity latch resolved late (see inj-polarity-latch.md) and flipped the chopper, and a single sample read the isolated vs nodes' arbitrary start value.

## Fix

The switches are nfet_01v8_lvt (W 16 µm), and trk is placed 20 ps after the inj_g centre, so the effective sampling instant falls on the centre at tt. The vs nodes are isolated from the hold nodes while trk is high, so the pump never sees the tracking transient. benches/pulse.sp reads the fourth reference edge, by which time the vs nodes have settled.

| corner | skew_ps | offset_ps | slope_mv_ps |
|---|---|---|---|
| tt | 20.1 | 0.5 | -17.2 |
| ss_hot | 26.0 | 3.5 | -23.4 |
| ff_cold | 18.0 | -3.2 | -16.2 |

The offset is still 3.5 ps at ss_hot and -3.2 ps at ff_cold, because the designed skew scales with the inverter delay while the sampler's lead does not. A skew built from a replica of the track switch would track better. The slope is 57% of the ideal 30 mV/ps at tt, because the channel charge of the switch depends on the side voltage and acts as a gain error.
