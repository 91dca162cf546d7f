# Devices with no valid model bin at the corners

## Symptom

The first whole sign-off run stopped at two corners before any transient. At ss_hot ngspice gave "Fatal: Pclm is not positive" for the pump's pfet_01v8 of W = 0.42 µm and L = 20 µm (M57). At ff_cold it gave the same for the nfet_01v8_lvt of tank_buf's self-biased inverters (W = 4 µm, L = 0.15 µm, nf = 2).

## Cause

Those geometries fall into bins of the kit's BSIM4 models whose parameters turn invalid at that process and temperature. The block testbenches had not reached the failing combination.

## Fix

M57 is now two devices of L = 10 µm in series (M57, M78), which keeps its current. The tank_buf devices have one finger of 4 µm. An operating point of the whole deck at tt, ss_hot and ff_cold now runs with no fatal model check.
