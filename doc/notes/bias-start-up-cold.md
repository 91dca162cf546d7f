# Bias start-up at slow and cold

## Symptom

At ss, 1.71 V and −40 °C (crossing ss_cold) the inj bench stopped at its first free-running runs: the kick rang down within 3 ns and the tank did not oscillate, while the osc bench oscillated at the same crossing. Run: `signoff sim benches/crossings.toml inj --corner ss_cold --samples 0` on commit 3a2e45d (schematic).

## Cause

The osc bench feeds vbp from a stand-in (20 µA into a pfet diode), and the inj bench uses the bias cell. In the bias cell the start-up device M7 joins vbp to vbn while su is high, and M6 (nfet_01v8, L 1 µm, gate on vbn) pulls su low once vbn has risen. At ss and −40 °C the 2 µm M6 cannot sink the current of the weak pull-up M5 with vbn at 0.594 V, so su stayed at 1.67 V and M7 held vbp on vbn. The cell then rests in a state with vbp = vbn = 0.594 V, and the whole deck drew 0.26 mA from the supply, too little tail current for the core to start.

## Fix

M6 is 8 µm wide. In the same free-running deck su falls to 2 mV, vbn settles at 0.81 V and vbp at 0.36 V, and the tank swings 1.63 V peak to peak after 8 ns (an nfet_01v8_lvt of 2 µm gave the same). Once su is low, M6 only sinks the 1 µA of M5, as before, so the bias currents at the sign-off corners do not move. The pump bench also uses the bias cell and lost its currents at this crossing, which may share this cause. It was not run again here.
