# cpump: common mode collapsed when the PFD stage was enabled

## Symptom

In the first whole-deck acquisition run at tt, the common mode of vtune_p and vtune_n fell from 0.90 V to 0.52 V within a few nanoseconds of pump_en rising, and took about 150 ns to return. The differential control moved by 0.5 V on the way, so the loop started from a large false frequency error.

## Cause

While the PFD stage was off, its PMOS tops and NMOS sinks were cut off at their drains. The tops then sat in deep triode with no current, and at enable their drains fell by about 0.5 V. The charge of their large L = 4 µm channels pulled the shared gate node pb down by 87 mV, which its 20 µA diode restores only with a time constant of about 100 ns. The sinks saw the same in the other direction, so the sinks won for that time.

## Fix

The tops and sinks now keep flowing while the stage is off, through idle switches into a parked node (M67 to M72) whose diode (M73) takes the 20 µA by which the tops exceed the sinks. pb no longer moves at enable. The remaining step at enable is a few nanoseconds long, and the lock bench enables the pump while the filter is held.
