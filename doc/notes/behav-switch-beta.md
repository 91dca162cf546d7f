# Injection strength of a 75 Ω switch

## Cause

A 75 Ω switch closed for 40 ps discharges most of the 0.63 pF tank, and beta.sp measures β = 0.71. The budget assumes β between 0.2 and 0.3. Because the tracking gain goes as 1/β, the tracking bandwidth with 1 µS came out at 84 kHz instead of 190 kHz.

## Fix

The switch resistance is a parameter of the behavioural deck and must be fitted to the injection bench. A 200 Ω switch gives β 0.26 and a tracking bandwidth of 176 kHz with the same 1 µS.
