# Sampler samples ahead of trk

## Cause

With trk falling at the inj_g centre, the held voltage nulled about 16 ps before the centre. Three effects add up. The hold node lags the tank by the switch time constant (about 5 ps), which hardly changes with the switch width because the channel and junctions of the switch load the node as much as the 10 fF MIM does. The switch stops conducting when trk is still near 1.2 V, before its 50% point. The first NMOS-only switch could not pass a tank side above about 1.1 V, so the hold node also started each window far from the tank.

Two bench faults hid the cause at first. The polarity latch resolved late (see the note "Polarity latch") and flipped the chopper, and a single sample read the isolated vs nodes' arbitrary start value.

## Fix

The switches are nfet_01v8_lvt (W 16 µm), and trk is placed 20 ps after the inj_g centre, so the effective sampling instant falls on the centre at tt. The vs nodes are isolated from the hold nodes while trk is high, so the pump never sees the tracking transient. benches/pulse.sp reads the fourth reference edge, by which time the vs nodes have settled.

| corner | skew_ps | offset_ps | slope_mv_ps |
|---|---|---|---|
| tt | 20.1 | 0.5 | -17.2 |
| ss_hot | 26.0 | 3.5 | -23.4 |
| ff_cold | 18.0 | -3.2 | -16.2 |

The offset is still 3.5 ps at ss_hot and -3.2 ps at ff_cold, because the designed skew scales with the inverter delay while the sampler's lead does not. The slope is 57% of the ideal 30 mV/ps at tt, because the channel charge of the switch depends on the side voltage and acts as a gain error.

## Skew recentred

Not fixed. The lead (skew less offset) is 19.6, 22.0 and 21.9 ps at tt, ss_hot and ff_cold, about 12% over tt at both ends, while the skew from the h chain moves by 1.29 and 0.89 times its tt value. No skew built from inverter delays follows the lead, so the h chain was only resized (MNh1 1.8 µm, MPh1 4.5 µm) to share the error between the two ends. A skew that is the same at every corner would leave about ±1.2 ps, and only a replica of the track switch, or a loop that measures the sampling instant, gives that.

benches/pulse.sp now drives ck_n with the sense tank_buf gives it (rising after a falling crossing), reads the inj_g edges at half its own peak and pol 1 ns after the centre, and repeats the lead and lag runs in the second lock state, where a falling crossing sits on the centre.

| corner | skew_ps before | offset_ps before | skew_ps | offset_ps | offset_other_ps | slope_mv_ps | slope_other_mv_ps |
|---|---|---|---|---|---|---|---|
| tt | 22.3 | +3.4 | 20.9 | +1.20 | +1.05 | −16.7 | −17.2 |
| ss_hot | 28.6 | +6.7 | 26.9 | +4.20 | +4.20 | −22.7 | −23.2 |
| ff_cold | 19.8 | −1.3 | 18.6 | −3.00 | −3.05 | −15.8 | −16.2 |

With ck_n from the bench's ideal source (40 ps after each crossing), the held voltage has the same sign against the crossing offset in both lock states at every corner, and pol is low in the first state and high in the second. With tank_buf's own ck_n this does not yet hold at ss_hot (see the note "Polarity latch").

The det bench (`signoff sim signoff/risinj.toml det --corner CORNER --samples 0`, tank_buf's ck_n and the pump on vs) gave det.offset_ps +1.90, +0.60 and +0.51 ps and a slope of −15.4, +17.5 and −11.4 mV/ps at tt, ss_hot and ff_cold with this schematic, against +3.78, +2.61 and +2.07 ps before. The positive slope at ss_hot is the wrong pol of that note.

The slope at ss_hot is 1.36 times its tt value, against the ±10% that the tracking gain needs, and it was not worked on.

The "before" columns are the committed design on the earlier bench, and the others are the present schematic on the present bench. Each figure comes from `ngspice -b pulse_CORNER.sp` in a run folder under build/run, where the deck is the corner's model section of libs.tech/combined/sky130.lib.spice (with res and cap high at ss_hot and low at ff_cold), `.temp`, `.param vdd`, the kit's standard cells and the build/xschem netlists, followed by benches/pulse.sp from its second line. The stand-in tank is 0.6 V about a 0.6 V common mode, while the oscillator's common mode is 0.62 to 0.73 V, so the det bench on the real tank will read other offsets.
