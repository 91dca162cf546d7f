# cpump: common-mode sinks out of range after a bias change

## Symptom

After vbp was resized, the common-mode error in PFD mode grew to 915 mV at the ends of the range.

## Cause

The tops (110 µA) were mirrored from vbn and the bottoms (2 × 100 µA) from vbp. The common-mode sinks carry the difference, 10 µA a side. A 10% change in the PMOS density moved the bottoms to within 3 µA of the tops, so the sinks had no room left.

## Fix

The bottoms now come from the same 20 µA reference as the tops (M1 on vbn, then the L = 4 PMOS diode M2 and its copy M3). The ratio of tops to bottoms is set by mirrors only, and the common-mode sink current is 9.3 µA at tt.
