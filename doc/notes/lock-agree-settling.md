# Model against the whole deck over the settling: the deck overshoots more at tt and ss_hot

## Symptom

`make lock-settling` compares the whole-deck acquisition from −0.45 ns at the PFD with the loop model started from the same state, as the error at the PFD against time over the whole microsecond (lock runs manual). On the tt run of commit 995eb4f (schematic netlists of 575794a, `python3 benches/lock_settling.py --corner tt --folder build/deck/tt_r1` on commit ddee022) the largest difference is 68.3 ps at 144 ns, 16.1% of the initial 422.9 ps, inside the 20% goal. On the ss_hot run of commit bda1a9e (`python3 benches/lock_settling.py --corner ss_hot` on ddee022) it is 87.6 ps at 136 ns, 21.4% of 408.5 ps, outside it. On the ff_cold run of the same commit it is 25.4 ps at 40 ns, 5.8% of 434.8 ps.

| figure | tt, deck | tt, model | ss_hot, deck | ss_hot, model | ff_cold, deck | ff_cold, model |
|---|---|---|---|---|---|---|
| first pass through lock (ns) | 100 | 132 | 92 | 164 | 108 | 112 |
| overshoot (ps) | 99.4 | 58.9 | 79.2 | 5.4 | 101.7 | 97.8 |
| time of the overshoot (ns) | 180 | 244 | 156 | 216 | 220 | 224 |
| mean error over the last 50 cycles (ps) | −0.8 | 0.0 | +1.3 | 0.0 | +1.6 | 0.0 |

At ff_cold the curves follow each other over the whole settling. At tt and ss_hot they stay within 26 and 43 ps of each other over the first 60 ns, and the deck then reaches lock sooner and overshoots further, so the largest difference lies near the deck's first pass through lock.

## Cause

Not found. The model has the pump current, filter and frequency table measured at the corner, and no sampler. A loaded filter (1.12 pF across the control instead of lpf's 0.70 pF, the design note on the model against the deck in acquisition) raises the model's overshoot at tt to 70.9 ps but moves the largest difference to 96 ns and gives 16.4% (a replay of the model on the same waves, not a bench run). The sampler's pull on the tank, which gives the deck its slow tail at tt (design note on the settling acquisition), acts on the phase in every cycle and is the other part of the loop that the model leaves out.

## Fix

None yet. The comparison is recorded at tt and ff_cold, where it meets the goal, and at ss_hot, where it does not. It is to be repeated once the sampler's track window is reworked.
