# Settling acquisition at tt: the behavioural divider's delay

## Symptom

The settling acquisition of the lock bench at tt settled on commit 367b4f2 (808 ns, spread 0.54 ps, drift 0.08 ps) and not in the CI run on 575794a (spread 2.07 ps, drift 1.15 ps). Between the two, cpump, vt_window and tank_tune changed, and the bench's comparison with the model, which runs after every verdict.

A plain run of 575794a (`python3 benches/lock.py --corner tt --folder build/run/base --width 1`, schematic, stopped after its settling runs) gives the same picture on the 4 GHz deck: judged at 1.2 µs, spread 1.93 ps and drift 0.83 ps, so the verdict sits on the rule's 1 ps. The timing error crept from 66 to 87 ps between 600 and 1200 ns while the control stayed at 153 to 154 mV.

## Cause

Two things changed the run.

The new varactor offsets moved the band nearest 4 GHz (band 4) of the whole deck to 3.978 GHz at zero control, with Kvco 126.9 MHz/V there and 125 MHz/V where the loop now settles (+153 mV). The loop used to settle at −139 mV. The sampler's pull on the tank, which gives the acquisition its slow tail (design note on the PLL's small-error gain), therefore acts at another control and another tank phase.

The behavioural divider's delay was set wrongly, and by an amount that follows the tank. The fit runs measure the divider's ck_p to fb_i delay at the first guess's frequency, which is 110 to 140 MHz below the deck's (3.865 GHz at tt, 3.843 GHz at ss_hot). The divider's delay is about 1.1 ns, four to five output periods, and it is only known modulo one period, so moving that figure onto 4 GHz misses by four to five times the difference of the periods. On the runs above the settling deck's tank to fb_i delay was 29.0 ps at tt and 188.3 ps at ss_hot, against 0.6 ps and 150.4 ps on the whole deck (modulo the output period), 28 and 38 ps off. The delay between tank_buf's input and ck_p matched within 3 ps. The design note on the settling acquisition in phase put that difference down to tank_buf, which it is not. With fb_i 28 ps late against its tank, the settling deck locked its tank 28 ps away from where the whole deck sits against the strobe, so the sampler's pull that shaped its settling was not the whole deck's.

## Fix

The bench now sets the divider's delay from the settling prerolls, which run within about 1 MHz of the deck's frequency: the delay moves by the difference between the whole deck's tank to fb_i delay and the preroll's (`settle_divider_shift_ps`, −28.4 ps at tt). The divider's line is a pure delay, so the prerolls' fb_i edges are moved by the same amount for the acquisition's placement and need no second run.

With the delay set so, the tt acquisition does not settle, on the 4 GHz deck (`python3 benches/lock.py --corner tt --folder build/run/acq4 --width 1 --acq-4ghz --acq-only` on commit 1303f09) nor in phase (`python3 benches/lock.py --corner tt --folder build/run/new2 --width 1` on the same commit). Both swing with a period of about 1 µs:

| time (ns) | 200 | 400 | 600 | 800 | 1000 | 1200 |
|---|---|---|---|---|---|---|
| 4 GHz deck, error (ps) | −58.9 | −88.8 | −110.5 | −145.7 | −166.4 | −102.6 |
| 4 GHz deck, control (mV) | 157.3 | 178.2 | 183.7 | 175.1 | 149.0 | 172.7 |
| in phase, error (ps) | −52.9 | −90.2 | −132.4 | −162.9 | −148.7 | −100.9 |
| in phase, control (mV) | 167.6 | 186.3 | 181.1 | 158.0 | 155.7 | 183.1 |

Judged at 1.2 µs the 4 GHz deck has a spread of 35.7 ps and a drift of 38.4 ps. The whole transistor deck on the same circuits does not settle in its microsecond either (lock runs manual, whole-deck run at tt on commit 995eb4f: spread 4.03 ps, drift 3.76 ps, control 180.3 to 159.2 mV), and its control moves as the settling deck's does over 800 to 1000 ns. The failure at tt is therefore the loop's and not the bench's: with the tank where the whole deck holds it, the sampler's pull damps the acquisition too little to settle in 1.2 µs. The earlier settling deck hid that behind the wrong delay. With the sampler's short track gate (commit 10d1720, design note on the lock bench's parts) the sampler's mean kick at tt falls from −3.25 to −0.23 ps a strobe, and the settling acquisition in phase at tt locks in 584 ns (spread 0.41 ps, drift 0.12 ps).

At ss_hot the delay moves by −38.0 ps, and the 4 GHz deck then locks (`python3 benches/lock.py --corner ss_hot --folder build/run/acq4 --width 1 --acq-4ghz --acq-only` on commit 1303f09): settled in 556 ns, spread 0.82 ps, drift 0.38 ps, control 152.1 mV, PFD offset 13.6 ps, where the run of 575794a settled in 780 ns at 128.6 mV with a PFD offset of 15.2 ps.

cpump and vt_window were not changed back one at a time. The settling run does not depend on the bench's comparison with the model, which runs after it.
