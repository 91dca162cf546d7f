# The whole deck's PFD takes fb_i about 30 ps after its pin

## Symptom

The whole-deck acquisition at tt (`python3 benches/lock_whole.py --corner tt --folder build/deck/tt_r1` on commit 995eb4f, schematic netlists of 575794a) ends with fb_i 28.5 to 37.5 ps ahead of refc at their pins over its last 50 cycles, while the PFD's UP and DN pulses rise within 1 to 2 ps of each other and the pump's up less down over the last 100 ns is +1.7 ps. The pump is balanced there, so the divided edge that the PFD takes coincides with the reference edge. The settling deck of the lock bench balances with fb_i 0.84 ps behind refc at its pins at tt (`settle_acq_pfd_offset_ps`, lock runs manual).

## Cause

fb_i has a slow edge. Over the last cycles of that run its rise takes 150 ps from 20 to 80% of the supply, against 36 ps for refc, and UP rises 441 ps after refc's crossing at half supply while DN rises 473 ps after fb_i's. The PFD therefore takes fb_i about 31 ps later than its pin crosses half supply (28 to 34 ps over the settling, `settle_pin_skew_ps` −30.7 over the last 50 cycles). The settling deck's behavioural divider is fitted on the delay from ck_p to fb_i at half supply and gives fb_i a 30 ps edge, so the skew is not in that deck.

## Consequence

The lock bench places its ten-cycle acquisition pair on the whole deck from the settling deck's offset, 30 ps ahead of it and at it. With this skew the placed run sits within a few picoseconds of the whole deck's own balance and its twin about 30 ps behind it. The pair's difference is still the placed 30 ps, but the side of the reference edge on which each run's divided edge lies is not the one that the pins show. `python3 benches/lock.py --corner tt --folder build/deck/lockbench --width 1` on commit 8c994be shows it: over the twelve cycles the placed run's fb_i is 29.8 to 12.1 ps ahead of refc at the pins and 1.1 to 19.5 ps behind it at the PFD, and the twin's is 1.5 to 26.6 ps behind at the pins and 34 to 60 ps behind at the PFD. The model, placed from the pins less the settling deck's offset of 8.19 ps, starts the placed run 38 ps ahead, so the comparison stops on its precondition and lock.agree_pct has no value.

## Fix

The model comparisons read the PFD's own pulses: the twelve-cycle comparison checks its precondition on DN's rise less UP's in each compared cycle, and the comparison over the settling reads its phase error the same way, printing the pins' skew beside it. The pair's placement and the behavioural divider's edge are not changed here. Placing the pair from the whole deck's balance, or fitting the behavioural divider's edge to the real one, would remove the skew from the lock bench.
