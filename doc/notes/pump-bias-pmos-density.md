# bias: vbp gave 10% less than the contract

## Symptom

A pfet_01v8 of W 8, L 1 on vbp with its drain at 0.9 V sourced 2.26 µA/µm instead of 2.5 µA/µm.

## Cause

The vbp diode (M4) carries the loop current at a drain-source voltage of about 1.27 V. A device of L = 1 loses about 10% of its current when that voltage falls to 0.9 V.

## Fix

M3 and M4 are now W 7.2, so the density is 2.5 µA/µm at a 0.9 V drain. Users whose drains sit lower get slightly less, and users whose drains sit higher get slightly more.
