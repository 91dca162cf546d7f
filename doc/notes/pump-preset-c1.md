# lpf: preset left charge on C1

## Symptom

With switches only on vtune_p and vtune_n, both outputs were within 5 mV of vcm 14 ns after lf_preset rose, but C1 was still charged.

## Cause

C1 discharges through R (20 kΩ) and the two switches, a time constant of about 210 ns, so about 70 mV of a 0.84 V start is left after a 0.5 µs preset (estimate). When the preset ends, that charge is shared with C2 and appears on the outputs.

## Fix

Two more transmission gates tie the capacitor nodes (za, zb) to vcm. All four gates use L = 0.3 (W 10 and 20) to keep their leakage low in track. Every node of the filter is now within 5 mV of vcm 113 ns after lf_preset rises at tt, and 157 ns at ss_hot.
