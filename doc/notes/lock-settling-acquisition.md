# Settling acquisition still drifting after 700 ns

## Symptom

The settling run of the lock bench at tt (behavioural oscillator and divider, every other block on transistors) started 0.45 ns from lock at the PFD and did not meet the lock rule at 700 ns. Every reference cycle held 16 output cycles, but over the last 50 cycles the timing error spread by 11.5 ps and its mean moved by 11.5 ps between the halves. The PFD error fell from 72 ps at 220 ns to 16 ps at 700 ns, and the control from 13.4 to 8.4 mV between 500 and 719 ns, without settling.

## Cause

The static phase offset of the PLL follows the control, because the PFD stage of the pump has an output conductance (design note on the steering gain, and the first finding of the review of the first lock), so the loop settles along a slow tail. The behavioural divider adds up to one time step (5 ps) of edge jitter through its adc_bridge, seen as ±2 ps on the ck_p to fb_i delay, which the PLL filters and which does not cause the drift.

## Fix

Not fixed yet. The pump's PFD current over the control range is being reworked, and the settling run will be repeated on it.

## Later finding

The PFD stage was replaced (design note on the steering gain), and the tail stayed: on commit 45773af the tt run still drifted at 1.2 µs (spread 4.0 ps, drift 1.8 ps). The design note on the PLL's small-error gain measured the PFD and pump gain within 8% of its large-error value from 5 to 100 ps at every corner, so the output conductance is not the cause. Two other causes were found there. The sampler pulls the tank toward its own stable phase in every mode (about ±1.7 MHz), which gives the loop a slow real root of about 285 ns. The behavioural divider's adc_bridge fires on the first time point past the clock crossing, so fb_i moved by up to 9 ps with the time grid and stayed put for many cycles while the tank moved, a blind band wider than the rule's 1 ps drift.

The behavioural divider is now four continuous-time master-slave latches (B-source nodes pulled toward their regenerated inputs with a 20 ps time constant, the clock opening a latch over 0.1 V and the input regenerated over 0.3 V) and a matched line for the fitted delay. Driven from a square 3.97 and 4.013 GHz clock with the 5 ps step, its ck to fb_i delay varied by less than 0.01 ps, where the XSPICE divider varied by 9 ps. The sampler's pull belongs to the sampler's track window (design note on the held voltage on the injected tank).

The first version opened each latch over 0.3 V of the clock. In the settling deck the held node then leaked toward the other latch (a time constant of about 3 ns when the clock sat 0.15 V from the rail), and the last stage, clocked at 500 MHz, settled at half the supply within 12 ns, so the divider divided by 8 and the acquisition run at tt (the divider of commit 7c493ad) ran the control to the rail. Opening over 0.1 V leaves the held nodes in place, and the settling deck's divider then divides by 16.

## The whole deck at tt

The whole-deck acquisition shows the same tail. `python3 benches/lock_whole.py --corner tt --folder build/deck/tt_r1` on commit 995eb4f (schematic netlists of 575794a) is not locked after 1 µs from −0.45 ns: spread 4.03 ps and drift 3.76 ps over the last 200 ns. Read at the PFD from the first reference edge after the enable, its error passes lock at 100 ns, overshoots to +99 ps at 180 ns, falls back through zero at 480 ns to about −15 ps, and creeps back through zero at 910 ns, still rising by 0.15 ps a cycle at the end. The loop model started from the same state, which has no sampler, stays within 0.2 ps of lock from 800 ns on (`make lock-settling`, lock runs manual). The tail is therefore not the PLL's own response. It fits the slow real root that the sampler's pull gives the loop (design note on the PLL's small-error gain), and it is left to the rework of the sampler's track window.
