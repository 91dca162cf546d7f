# cpump: common-mode loop wound up during the preset

## Symptom

After lf_preset fell, both outputs dropped to about 0.43 V and stayed there for more than 0.5 µs.

## Cause

The common-mode amplifier was an integrator (a 0.1 µA OTA with Miller capacitors). While the preset switches hold both outputs at vcm, the sensed error is zero and the amplifier output drifts to a rail. It then slews back at about 0.3 V/µs, and the common mode collapses in the meantime. In the bench the integrator started from a rail left by the initial-condition operating point, and at power-up it would start from an arbitrary level.

## Fix

In PFD mode the common mode is now held by a current-mode loop. The OTA (5 µA tail, taken from the tops' reference) feeds a diode, and the 10 µA common-mode sinks mirror that diode, so the loop has a bounded output and no integrating node. The slow integrator is kept for track and hold, where only the 0.2 to 0.35 µA sinks act, and it is parked on a replica bias while the PFD stage is on. In the bench the common mode stays within 19 mV of vcm during the pulse train that starts 100 ns after the preset ends (tt).
