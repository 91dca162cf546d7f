# Offset against the strobe chain's first inverter

## Symptom

The planted fault that draws the PMOS of the strobe chain's first inverter in pulse_gen (MPh1) 4 µm wide instead of 4.5 µm moves the det bench's offset at tt from +1.90 to +7.72 ps. With 3.5 µm and narrower, the held voltages leave the bench's pump sweep and the bench stops. Runs: `signoff sim signoff/risinj.toml det --corner tt --samples 0` on copies of commit 3445666 with MPh1 at 4.0, 3.5, 2.5 and 1.5 µm (schematic).

## Cause

Not isolated. A 0.5 µm change of one inverter of the h chain should move the fall of trk by about 1 to 2 ps, so the larger move points at the sampler's polarity latch or the hold path reacting to the strobe's timing rather than at the delay alone.

## Fix

Not fixed yet. The strobe is to come from the pulse's own midpoint or a replica of the track switch (architecture revision, changes 2 and 3), which also removes this sensitivity to one device's size.
