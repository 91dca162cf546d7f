# Injected centre of the oscillator

## Symptom

The first inj bench placed its three spur points around the control that gave 4 GHz in a free-running run read 5 to 10 ns after start-up. At tt (band 4) none of the injected runs held lock. The timing error slid through whole half periods at 7 to 10 ps a reference cycle, which is a detuning of 7 to 10 MHz, against the 2 to 3 MHz the points were placed at.

## Cause

Two effects add up.

1. The tuning network's bias (res_high_po behind the varactor coupling capacitors) settles over tens of nanoseconds after the oscillation starts. A run without injection at the same control, read after 40 ns, slid by 10 ps a cycle: the settled free-running frequency is about 10 MHz below the one read in the first 10 ns. Under injection the drift between pulses settles with a time constant of about ten reference cycles.
2. The correction that one pulse makes is not symmetric about the inj_g centre. In a run that slid through the lock range at tt, the pulse moved the tank crossing by up to +5 ps for errors between −34 and −15 ps, and by at most −2 ps for errors between +21 and +41 ps. It made no correction at an error of about +11 ps. The injection's effective instant therefore lies about 11 ps after the 50% centre of inj_g, where the sampler strobes. inj_g falls slowly after its peak and holds about 0.2 V for another 40 ps, which keeps the lvt switch slightly on.

The second effect is the tank pull of the design review's case S4. The sampler reads a lock at zero detuning as a timing offset, so the tracking loop nulls the held voltage with the oscillator detuned, and the spur must be read at both signs of the detector offset.

## Fix

In the bench: the reference starts 3 ns after the kick so that the tuning network settles under injection, and up to three probe runs of 16 cycles find the control where the drift between pulses is zero, stepping the control by the measured drift over the free-running gain. The three points are then placed at that control and ±2 MHz of the free-running gain, and each is settled for 16 cycles before its spectrum window.

In the design: not fixed yet. The strobe should follow the injection's effective instant rather than the 50% centre of inj_g, or the pulse's falling edge should be made as sharp as its rising edge. The pulse_gen and sampler redesign owns both.
