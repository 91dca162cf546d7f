# Offset against the strobe chain's first inverter

## Symptom

The planted fault that draws the PMOS of the strobe chain's first inverter in pulse_gen (MPh1) 0.5 µm too narrow moved the det bench's offset at tt from +1.90 to +7.72 ps with MPh1 at 4.5 µm. With 3.5 µm and narrower, the held voltages left the bench's pump sweep and the bench stopped. Runs: `signoff sim signoff/risinj.toml det --corner tt --samples 0` on copies of commit 3445666 with MPh1 at 4.0, 3.5, 2.5 and 1.5 µm (schematic).

## Cause

MPh1 is the starved stage that places the strobe. It pulls h1 up while tap7 falls slowly under the load of three stages, so its threshold and its width set the fall of trk directly. A 10 mV gate offset on MPh1 moves trk by 0.73 ps at tt on the short timing deck and the det bench's offset by 0.76 ps (design note "Detector offset as loaded in the loop"). That is about 0.8 ps of offset per 0.1 µm of width, so the move is the delay alone, and neither the polarity latch nor the hold path adds to it.

## Fix

Not fixed. The strobe chain was recentred with this device (MPh1 4.68 µm, MPh3 18 µm, then 4.80 µm once the track switches sat on a fixed common mode), and the fault patch now draws MPh1 at 4.30 µm. With it the det bench reads +4.41 ps at tt against +0.02 ps without it (commit 9935e52 with the patch applied to a copy of the cells netlist, `benches/det.py` run on that copy), so the fault still fails the offset row. A strobe taken from the pulse's own midpoint or a replica of the track switch (architecture revision, changes 2 and 3) would remove the sensitivity.
