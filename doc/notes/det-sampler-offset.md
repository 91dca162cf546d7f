# Detector offset as loaded in the loop

## Symptom

The det bench (schematic, tt, nominal devices, `signoff sim signoff/risinj.toml det --corner tt --samples 0`) gives det.offset_ps = +3.10 ps against the ±3 ps of the offset row. Nearly all of it is the sampler's own null (+3.16 ps), and the pump adds −0.06 ps. The first two mismatch samples at tt read +3.26 and +3.79 ps, so offset_mismatch cannot hold either while the systematic part stays at +3 ps.

| figure | tt |
|---|---|
| det.offset_ps | +3.10 |
| sampler null (ps) | +3.16 |
| pump share (ps) | −0.06 |
| held voltage at the pulse centre (mV) | +50.2 |
| detector slope (mV/ps) | −15.9 |
| pump gain (nA/ps) | −14.0 |

## Cause

benches/pulse.sp measured the sampler null at +0.5 ps at tt (design note "Sampler samples ahead of trk"), with vs_p and vs_n on 5 fF, the injection switch's channel on a quiet node and ck_n from an ideal source. The det bench loads the sampler as in the loop: the pump's input pair on vs_p and vs_n, tank_buf's ck_n and the injection switch on a copy of the tank. The held voltage settles over several reference cycles through the hold capacitor's charge sharing (a ratio of about 0.76 a cycle), and the settled value crosses zero 2.7 ps later than in benches/pulse.sp. Which of the loads moves it has not been isolated.

The systematic skew between trk and the inj_g centre still scales with the inverter delays (design note "Sampler samples ahead of trk"), so the offset at ss_hot and ff_cold is expected to move further apart.

## Fix

Not fixed yet. The sampler and pulse_gen are being redesigned so that the strobe follows the pulse's own midpoint. The det bench reads whatever cells are in the netlist, so the row is re-measured when they are merged.
