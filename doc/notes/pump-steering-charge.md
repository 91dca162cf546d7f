# cpump: idle steering switches leaked the filter

## Symptom

In track and hold, with the transconductor inputs equal, C1 discharged with a time constant of about 2 µs, which is about 190 kΩ across 10 pF. The DC leakage at the same voltages was only 1 to 2 nA.

## Cause

The PFD keeps toggling up and dn in every mode. The enable switch sat between each sink and its steering pair, so the node between the enable and the steering switches was left floating but still connected to vtune_p and vtune_n in turn. A node of about 20 fF switched at 250 MHz acts as a resistor of that size across the filter.

## Fix

The enable switches are now on the output side of the steering switches (M10, M14, M65, M66), so the toggling nodes are cut off from the outputs when the PFD stage is off. The differential drift in track is now below 0.4 mV over 2 µs at every corner.
