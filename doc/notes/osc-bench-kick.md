# Start-up kick through the coil

## Symptom

The first bench started the oscillator with `.ic v(tank_p)=1.0 v(tank_n)=0.6`. The operating point then held 70 mA in each half of the coil, and the first nanosecond of every run was a large transient of about 3.5 V differential.

## Cause

The coil is a few ohms at DC, so forcing 0.4 V across it drives a large current that the transient then starts from.

## Fix

The bench starts from the true operating point and kicks the tank with a 1 mA current pulse of 60 ps across tank_p and tank_n.
