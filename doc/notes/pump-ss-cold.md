# cpump at slow and cold with a low supply: the bias did not start

## Symptom

At ss, 1.71 V and −40 °C the pump bench read 0.05 µA of PFD current at 250 ps lag and zero control, against 5 to 10 µA at every other corner and crossing, and a tracking transconductance of 40 nS against 830 to 1250 nS. `signoff sim benches/crossings.toml pump --corner ss_cold --samples 0` on commit 0836ab9 (schematic) gives the same figures (0.0517 µA and 40.19 nS).

## Cause

The bias cell, not the pump, stops there. In the operating point of that deck the vbn diode carries 0.24 µA instead of 20 µA, vbn and vbp both sit at 0.594 V, and the start-up node su stays at 1.67 V. The start-up kick (M7 in bias) ran from vbp to vbn. While su is high it ties the two gates together, and at ss and −40 °C the pair settles at a voltage where the PMOS diode has only 1.12 V of gate drive (0.56 µA) and vbn is below the threshold of M6, which should pull su down. A bias-only deck (bias with its bench loads, en rising at 20 ns, 2 µs) showed the same state at ss_cold and 20.9 to 21.6 µA at tt, ss_hot and ff_cold. A start-up kill device eight times stronger (M6 W 8, L 0.5) and a weaker kick (M7 W 1, L 1) both left the cell stuck at 0.26 and 0.27 µA.

## Fix

M7 now injects from vdd into the vbn diode (drain on vdd, W 1, L 1), so it can no longer hold vbp at vbn. The kick raises vbn above M6's threshold, M6 pulls su down and the cell settles in its working state. On the bias-only deck the vbn diode then carries 17.4 µA at ss_cold and 20.9, 21.1 and 21.6 µA at tt, ss_hot and ff_cold, with su at 12 to 19 mV.

With this fix and the PFD stage of the design note on steering gain, the crossing run on commit 5ed67b3 gives 5.17 µA at 250 ps lag and zero control (84% of tt), 2.10 µA at 100 ps, a worst deviation of +11.9% over ±0.84 V and 830 nS of tracking transconductance (84% of tt, with the tails from the switch replica). Before the tails were moved (commit 7ea5fd9) the transconductance there was 866 nS. On commit 8f5394c, with the full-duty common-mode trim, the crossing gives 5.21 µA (84% of tt), a worst deviation of +13.4% and 830 nS.
