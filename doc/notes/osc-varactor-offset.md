# One-sided tuning from the varactor's built-in offset

## Symptom

The first tank_tune followed the reference paper's network exactly: varactor gates on the tank side biased from vtune_n, the shared n-well node biased from vtune_p. Every band tuned over vtune_p − vcm from −0.42 to 0 V and was nearly flat above +0.13 V. The gain at the centre then depended on where the flat part began, which moves with the process.

| corner | Kvco at the centre (MHz/V) | band 3, 0 to +0.42 V (MHz) | overlap_min_pct |
|---|---|---|---|
| tt | 144 | 23 | 18 |
| ss_hot | 82 | 7 | −39 |
| ff_cold | 228 | 48 | 112 |

At ss_hot the coverage ended at 4.06 GHz, below the 4.10 GHz row.

## Cause

The cap_var_lvt capacitance changes between about 0 and +0.8 V of gate-to-well voltage, centred near +0.3 V, and the slow corner moves it further up. In the paper's network the varactor sees exactly vtune_n − vtune_p, which is 0 V at the centre of the control range. Half of the control range therefore sits on the flat depletion side of the curve. No offset can be added there without drawing current from the control lines.

## Fix

Each side now has four varactor chains. Half of them have their gates on vtune_n and their wells on a fixed reference below vcm, and the other half have their gates on a reference above vcm and their wells on vtune_p. Every varactor then sees Voff − (vtune_p − vtune_n)/2, and the common mode of the controls cancels to first order between the two halves. The references are a res_high_po divider of vdd, filtered by MIM capacitors, so they follow vdd as vcm does and draw about 6 µA from vdd, not from the filter. Two offset groups of 0.2 and 0.6 V spread the transition over the whole control range, so the curve is close to linear and the gain at the centre moves less with the process.

With the final sizes the oscillator bench measures the following.

| corner | Kvco at 4 GHz (MHz/V) | fine range of one band |
|---|---|---|
| tt | 157 | 5.0 to 5.7% |
| ss_hot | 128 | 4.2 to 4.5% |
| ff_cold | 142 | 5.2 to 6.1% |

The slow corner still loses about 20% of the gain, because its C-V curve moves against the fixed offsets.
