# Detector offset as loaded in the loop

## Symptom

The det bench (schematic, nominal devices, `signoff sim signoff/risinj.toml det --corner CORNER --samples 0` at each corner) gives det.offset_ps above the +3 ps of the offset row at tt and within about 1 ps of it at ss_hot and ff_cold. Nearly all of it is the sampler's own null, and the pump adds less than 0.1 ps. Ten mismatch samples at tt (`--samples 10`) spread from +1.26 to +5.58 ps with σ = 1.28 ps, so mean ±3σ runs from +0.08 to +7.77 ps against the ±3 ps of offset_mismatch. The sampler's share has σ = 0.99 ps and the pump's σ = 0.73 ps. With the pump held, its differential output current under mismatch reaches ±20 nA at tt, worth ±1.7 ps. It is probably the mismatch of the always-on current sources on the control nodes rather than junction leakage, which has not been separated.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| det.offset_ps | +3.78 | +2.61 | +2.07 |
| sampler null (ps) | +3.82 | +2.64 | +2.11 |
| pump share (ps) | −0.04 | −0.04 | −0.03 |
| held voltage at the pulse centre (mV) | +56.8 | +45.5 | +24.5 |
| detector slope (mV/ps) | −14.9 | −17.2 | −11.6 |
| pump gain (nA/ps) | −13.0 | −13.7 | −13.2 |

## Cause

benches/pulse.sp measured the sampler null at +0.5 ps at tt (design note "Sampler samples ahead of trk"), with vs_p and vs_n on 5 fF, the injection switch's channel on a quiet node and ck_n from an ideal source. The det bench loads the sampler as in the loop: the pump's input pair on vs_p and vs_n, tank_buf's ck_n and the injection switch on a copy of the tank. The held voltage settles over several reference cycles through the hold capacitor's charge sharing (a ratio of about 0.76 a cycle), and the settled value crosses zero about 3 ps later than in benches/pulse.sp at tt. Which of the loads moves it has not been isolated. The held common mode settles about 90 mV above the tank's, and the offset depends on it, so the bench lets it settle in a first segment before the three phase points.

The tank's swing and common mode in the bench are those of the locked tank at tt (0.87 V differential peak, 0.67 V) from the inj bench. At ss_hot and ff_cold the swing is the oscillator bench's free-running one and the common mode is the tt value, until the inj bench has run there.

## Fix

Not fixed yet. The sampler and pulse_gen are being redesigned so that the strobe follows the pulse's own midpoint. The det bench reads whatever cells are in the netlist, so the row is re-measured when they are merged.
