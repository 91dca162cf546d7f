# cpump at slow and cold with a low supply

## Symptom

At ss, 1.71 V and −40 °C the pump bench reads 0.05 µA of PFD current at 250 ps lag and zero control, against 5 to 10 µA at every other corner and crossing, and a tracking transconductance of 40 nS against 830 to 1250 nS. The run is `make crossings JOBS=3` on commit ddba8ed (schematic), recorded in the crossings manual page.

## Cause

Not isolated. Both the PFD stage and the tracking transconductor collapse together, so the shared part (the mirrored tails from vbp, or the common-mode feedback) is the likely place: slow devices at −40 °C raise every threshold by about 0.1 V, which the 1.71 V supply does not leave room for.

## Fix

Not fixed yet. The case stays listed in signoff/pending until the stage is redesigned with the PFD flatness repair.
