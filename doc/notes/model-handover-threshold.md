# Handover settling as a threshold figure

## Symptom

The model bench's handover_settle_us moves far more than the parameters behind it. On the tt parameters of commit f619767, a strobe delay 0.05 ps lower gives 1.040 µs instead of 1.068 µs, and 0.10 ps lower gives 0.100 µs. At ff_cold 0.05 ps either way moves it by 5%, and at ss_hot by 2%. The strobe delay is the mean step of the 20 free-running runs, and those steps scatter from −0.62 to +2.24 ps at tt (standard deviation 0.76 ps), so the mean itself is uncertain by about 0.17 ps.

## Cause

The handover holds the pump for 64 clk_ctrl cycles (1.024 µs) with injection on. The tank's error then settles where the correction curve makes up the switch pull p, near p/β, and tracking afterwards moves it to the detector offset. The figure is the time after which the error stays within 1 ps of its final value, so it is either the hold alone or the hold plus the tracking loop's time to close the remaining gap. The gaps on the parameters of f619767 are:

| corner | error at the end of the hold (ps) | final error (ps) | gap (ps) | handover_settle_us |
| --- | --- | --- | --- | --- |
| tt | −1.855 | −0.562 | 1.293 | 1.068 |
| ss_hot | −3.718 | +1.095 | 4.813 | 2.248 |
| ff_cold | −1.470 | +0.504 | 1.973 | 1.256 |

At tt the gap lies 0.29 ps above the tolerance, and p reaches it multiplied by about 1/β (3.6). A change of 15 fs in p, that is in the strobe delay or in the curve's lag, moves the figure by 2% at tt, 20 fs at ff_cold and 50 fs at ss_hot. The detector offset enters the gap directly and has about 40 fs of room at tt.

## Consequence

Every run that feeds p or the offset must keep its waves: the 20 free-running runs, the injection run of the correction curve and the detector deck. Changes that were tried on the runs of f619767 (design note on the model bench's CPU time), with the figure from the model on the changed parameters:

| change | moved | handover_settle_us |
| --- | --- | --- |
| strobe delay from the home band's 13 runs only | strobe delay −15, +34 and −39 fs at tt, ss_hot and ff_cold | about −1%, +1.5% and −4%, from the shifts above |
| free-running runs converging on 1 nA and 0.1 mV | strobe delay −0.4 fs at tt, −28 fs at ff_cold | −3.5% at ff_cold |
| detector deck with 5 warm-up cycles instead of 10 | offset +0.47 ps, slope +7% at tt | not computed; the offset alone moved ten times its room |

## Fix

None made. The verdict does not depend on it, because the row's limit is 5 µs. A figure that follows its parameters smoothly would, for example, time the settling to a tolerance scaled to the gap, or report the tracking loop's time constant from the end of the hold.
