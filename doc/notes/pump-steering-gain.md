# cpump: the PFD stage loses gain as the control moves from zero

## Symptom

On a pump-only testbench at tt (bias, pfd, cpump and lpf, the feedback clock lagging the reference by a constant 300 ps), the differential control rose at first and then stopped near 0.15 to 0.19 V, although the PFD kept asking for up. The static differential conductance of the stage at the same point is only 1.2 µS.

## Cause

The stage behaves as if it had a differential conductance of about 40 to 50 µS while the PFD toggles, against 1.2 µS at DC. The cause is not settled. The likely one is charge sharing: every reference cycle both steered sinks change side for the length of the reset pulse (about 330 ps), and the nodes that they switch between vtune_p and vtune_n carry charge in proportion to the control. A cascode in front of each sink, tried to make the switched node smaller, moved the plateau only from 0.16 to 0.19 V and took 75 mV off the common-mode range, so it was not kept.

## Fix

Not fixed yet. The PLL still locks, as a loop with a leaky integrator, with a static phase error at the PFD that grows with the control voltage. The whole-deck acquisition at tt therefore starts from a control placed near 4 GHz by the free-running measurement. A stage with replica-driven idle nodes, or with its sinks switched at their gates, is the next step.
