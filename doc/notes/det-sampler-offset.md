# Detector offset as loaded in the loop

## Symptom

The det bench (schematic, nominal devices, `signoff sim signoff/risinj.toml det --corner tt,ss_hot,ff_cold --samples 0`) gives det.offset_ps outside or at the edge of the ±3 ps of the offset row. Nearly all of it is the sampler's own null, and the pump adds less than 0.1 ps. Two mismatch samples at tt, taken with an earlier version of the bench, read +3.26 and +3.79 ps, so offset_mismatch cannot hold while the systematic part stays near +3 ps.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| det.offset_ps | +3.78 | +2.61 | FF_OFFSET |
| sampler null (ps) | +3.82 | +2.64 | FF_SAMPLER |
| pump share (ps) | −0.04 | −0.04 | FF_PUMP |
| held voltage at the pulse centre (mV) | +56.8 | +45.5 | FF_HELD |
| detector slope (mV/ps) | −14.9 | −17.2 | FF_SLOPE |
| pump gain (nA/ps) | −13.0 | −13.7 | FF_GAIN |

## Cause

benches/pulse.sp measured the sampler null at +0.5 ps at tt (design note "Sampler samples ahead of trk"), with vs_p and vs_n on 5 fF, the injection switch's channel on a quiet node and ck_n from an ideal source. The det bench loads the sampler as in the loop: the pump's input pair on vs_p and vs_n, tank_buf's ck_n and the injection switch on a copy of the tank. The held voltage settles over several reference cycles through the hold capacitor's charge sharing (a ratio of about 0.76 a cycle), and the settled value crosses zero 2.7 ps later than in benches/pulse.sp. Which of the loads moves it has not been isolated.

The systematic skew between trk and the inj_g centre still scales with the inverter delays (design note "Sampler samples ahead of trk"), so the offset at ss_hot and ff_cold is expected to move further apart.

## Fix

Not fixed yet. The sampler and pulse_gen are being redesigned so that the strobe follows the pulse's own midpoint. The det bench reads whatever cells are in the netlist, so the row is re-measured when they are merged.
