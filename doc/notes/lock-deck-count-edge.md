# Deck acquisition at ss_hot: output edges on the reference edge

## Symptom

In the CI run on commit 575794a the deck acquisition at ss_hot failed on its count, one reference cycle holding 15 output cycles, while its correction had the right sign. A plain run of the same commit gives the same verdict (`python3 benches/lock.py --corner ss_hot --folder build/run/base --width 1`, schematic): 15 in the sixth of the ten judged cycles of the run placed 30 ps ahead, and 16 in all of the twin's.

## Cause

The count of a cycle is the number of output edges between two reference edges at the pad. Where the output's first edge after the pad edge sits near zero or near a whole output period, a movement of a few picoseconds moves that edge into the next cycle, which then reads 15, or into the one before, which reads 17. The output's place against the pad edge is set by the whole deck's delays and differs between corners. At ss_hot it lay at 204 ps two cycles before the judged ten in the run placed ahead and moved by about 6 ps a cycle, because the whole deck ran about 6 MHz below 4 GHz at the settled control (its fb_i moved from 46 ps ahead of refc to 41 ps behind over 16 cycles). It crossed 250 ps in the sixth judged cycle, which read 15. The twin crossed it in its second cycle, before the judged ten. The oscillator lost no cycle. The twin, placed at the settled offset, moved the same way at up to 8 ps a cycle, so most of that movement is the deck's own drift at the settled control.

With the behavioural divider's delay set from the prerolls (design note on that delay) the same runs at ss_hot drift less (fb_i from 19 to 34 ps ahead of refc over 16 cycles), but the twin's output sat 0 to 8 ps from the pad edge, and one of its judged cycles read 17 (`python3 benches/lock.py --corner ss_hot --folder build/run/new2 --width 1` on commit 1303f09).

## Fix

Each deck run is now counted in reference cycles moved to start half an output period away from the mean place of the outputs in the cycle over the ten judged cycles (model/risinj/placement.py, centred_counts). A count then changes only when the output moves by half an output period, 125 ps, against the reference, which is a slip of the oscillator and not a movement of its edge. The least distance of an output edge from the moved starts is printed (`deck_acq_count_margin_ps`, `deck_inj_rising_count_margin_ps`, `deck_inj_falling_count_margin_ps`). Counted so, the waves of the runs above read 16 in every judged cycle:

| run at ss_hot | counted from the pad edge | counted in moved cycles, margin |
|---|---|---|
| 575794a, placed ahead | one cycle of 15 | all 16, 97 ps |
| 575794a, twin | all 16 in the judged cycles | all 16, 101 ps |
| 1303f09, placed ahead | all 16 | all 16, 116 ps |
| 1303f09, twin | one cycle of 17 | all 16, 117 ps |

With its correction of the right sign on both commits, the deck acquisition at ss_hot passes on the waves of both runs. The deck injection runs at tt and ss_hot read 16 in every cycle either way, with margins of 121 to 124 ps.
