# No start-up at ss_hot in the fullest band

## Symptom

With a cross-coupled pair of W = 20 µm, the oscillator bench at ss_hot stopped at band 0 with vtune_p − vcm = −0.42 V. After the start-up kick the differential amplitude decayed from 89 mV to 36 mV over 9 ns, so the tank was lossier than the pair could cancel.

## Cause

Band 0 at the low end of the control has every bank switch on and every varactor near its maximum, so it has the most loss. The kit varactors have a Q of only 2 to 4 in their transition region at 4 GHz, and the pair's transconductance at 1.25 mA each falls at 125 °C and the slow corner. The measured decay corresponds to a deficit of only about 0.15 mS, so the margin had been small at every corner.

## Fix

The pair was widened to W = 32 µm (nf = 16). The same case at ss_hot now reaches a steady 0.51 V differential peak within 4 ns, and the bench measures after 4 ns. The start-up margin at ss_hot is still modest. A larger margin needs less varactor loss or more tail current than the 2.5 mA of the power budget.
