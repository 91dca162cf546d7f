# Settling acquisition in phase

## Design

The settling acquisition of the lock bench runs the behavioural tank at 4 GHz for 1.2 µs and costs 800 to 840 CPU s a corner (`python3 benches/lock.py --corner C --acq-only` on commit 367b4f2, plain runs). Only fb_i reaches the PFD in acquisition, so the oscillator and the divider can be one block in phase (benches/behav/settle.spice, osc_phase, with its equations in benches/behav/README.md), with every other block the same transistor cell. The block's frequency against control is the deck's parabola moved onto the 4 GHz settling deck's frequency between the sampler's strobes, which two free-running settling runs with the pump held give at 15.6 MHz below and above 4 GHz. The lock bench runs it by default, and `--acq-4ghz` runs the 4 GHz deck instead (last section). The sections between record the block as first made an option (`--acq-phase`), when it changed verdicts of the bench.

## First model: a kick table fitted to the beats

The sampler pulls the tank at every strobe (design note on the PLL's small-error gain). The first model applied that pull as a kick against the tank phase at the strobe, fitted to the two beat runs as a mean and two harmonics. At tt the beats gave a mean kick of −3.34 ps and a second harmonic of about 1.1 ps, the same within 0.3 ps from below and from above 4 GHz. With it the acquisition at tt was not locked after 1.2 µs (spread 4.4 ps, drift 4.9 ps) and settled at −119.4 mV, where the 4 GHz deck settles at −138.9 mV.

The cause is the sampler's memory. Its held voltages are carried from strobe to strobe, so the kick in lock is not the kick at the same tank phase in a beat. The 4 GHz acquisition at tt ends at a tank phase of 0.844 cycle with a kick of −0.96 ps, where the beats give −2.1 ps. A table against phase alone can't hold that.

## The sampler on a windowed tank

The block now drives the real sampler. The tank nodes carry the tank's sine in a window from 150 ps before trk rises to 100 ps after it falls, and sit at the common mode between, so the time step is set by the reference. A copy of the sampler held off hangs on the same nodes, and the difference of the two input currents moves the phase through the tank's impulse sensitivity. The sampler's held voltages then evolve as on the 4 GHz deck.

Run free with the pump held at the controls of the beat runs (tt, plain runs of that first version on the fit of the comparison below), the block gave a mean kick of −3.63 and −3.59 ps and a second harmonic of −1.19 and −1.02 ps against −3.33 and −3.33, and −1.02 and −1.13 ps on the 4 GHz deck. Held at −138.9 mV, the 4 GHz deck and the block drifted toward the sampler's stable phase at −0.0050 and −0.0056 cycle a reference cycle. In the acquisition at tt the block ends at a kick of −1.17 ps, as the 4 GHz deck does.

The block takes the settling deck's tank to fb_i delay, measured in its acquisition preroll (25.8 ps at tt, 188.7 ps at ss_hot), so that it stands in for that deck. The whole deck's delay differs from it by 20.6 ps at tt and 37.7 ps at ss_hot, because the behavioural divider's delay was read at the fit runs' frequency (design note on the behavioural divider's delay). With the whole deck's delay the block locked at tt with a PFD offset of 7.7 ps.

The time step was checked at tt with the settling deck's delay, on a first version of the deck that shared one subcircuit of the transistor blocks with the 4 GHz deck. Steps of 10 and 50 ps both locked and settled in 788 and 792 ns, with PFD offsets of 0.58 and 0.35 ps and the control at −130.8 and −131.7 mV, at 438 and 197 CPU s. A run with 20 ps steps settled earlier (632 ns) and missed the rule's drift by 0.15 ps, so the settling tail lies close to the rule's drift limit. The bench uses 50 ps. The fb_i edge then moves by 1.2 ps rms against the block's tank, against 0.5 ps with 20 ps steps.

## Comparison with the 4 GHz acquisition

From the same start (the band, fit, controls and PFD error of the same runs), plain runs at tt and ss_hot: `python3 benches/lock.py --corner C --acq-only` on commit 367b4f2 for the 4 GHz deck, and the whole bench in phase with 50 ps steps (`--acq-phase`, the bench of the commit that made it an option) for the block.

| figure | tt, 4 GHz | tt, in phase | ss_hot, 4 GHz | ss_hot, in phase |
|---|---|---|---|---|
| locked by the rule | 1 | 0 | 1 | 1 |
| settled (ns) | 808 | 816 | 816 | 640 |
| spread, drift (ps) | 0.54, 0.08 | 2.14, 2.32 | 0.17, 0.05 | 1.05, 0.34 |
| settled control (mV) | −138.9 | −131.9 | 105.4 | 120.5 |
| PFD offset (ps) | 0.84 | 0.69 | 15.06 | 19.79 |
| CPU (s): acquisition, and the runs it needs | 836 | 198 + 122 | 802 | 190 + 108 |

At tt the settle time and the PFD offset agree within 10% and 1 ps, but the block is not locked at 1.2 µs. Its timing error wanders by about ±3 ps with a period of several hundred nanoseconds, and a run of the same deck taken on to 2 µs met the rule only in its last 200 ns (drift 2.2, 2.1 and 1.4 ps over the windows ending at 1.42, 1.62 and 1.82 µs, then 0.80 ps). At ss_hot the verdict is the same, but the settle time is 22% short and the PFD offset is 4.7 ps off. The settled control misses the wanted 2 mV by 7.0 mV at tt and 15.1 mV at ss_hot. The same block with a shared subcircuit for the transistor blocks (a reordered matrix) locked at tt with the same fit at 50 ps and at 10 ps steps, and missed the drift at 20 ps, so at tt the verdict sits on the rule's drift limit.

The settled control and the PFD offset place the deck runs, so they change those runs too. In the whole bench in phase at ss_hot the deck acquisition no longer slips a cycle and passes, and the deck injection in the rising state corrects the right way (held voltage +117 mV), where both fail with the 4 GHz acquisition (lock runs manual, commit 45e08f9). The other parts kept their verdicts at tt and ss_hot.

## The remaining difference

In lock with the pump on, the 4 GHz deck runs about 1 MHz (tt) and 2.3 MHz (ss_hot) faster at a given control than the block, which matches the 4 GHz deck with the pump held. These were ruled out at tt:

- The window. The block with the sine on the tank nodes all the time (365 CPU s) settled at −131.7 mV as well.
- The block's time step (above).
- Trap's pull on the 4 GHz tank, which depends on the step: the steps of the 4 GHz runs in lock and in the beats give −5.02 and −5.04 to −5.07 MHz, the same within 0.06 MHz.
- The control ripple. With the pump held the control carries a sawtooth of 14 mV each reference cycle, and in lock about 4 mV, but the tank's frequency is linear in the control over that range.

On the 4 GHz deck in lock the extra advance is gathered mostly between 2.4 and 3.0 ns after the reference edge, away from the strobe and the PFD pulses. The block leaves out the currents that tank_buf, cml_buf and the injection switch put into the tank besides their static load, and that is where the trace went next.

## The supply at the reference's falling edge

Two more plain runs of the tt settling acquisition of the CI run on commit 9d9ca24, each changed in one line of its deck, locate most of the difference. Folded onto the reference cycle over the last 160 ns, the 4 GHz tank's phase against a straight line shows the strobe's step and a second, smaller rise of about 0.3 ps between 2.4 and 3.0 ns. refc falls at 2.06 ns, and the strobe's delay chain follows 0.3 to 0.5 ns later, as the strobe does after the rising edge.

| run (tt, 4 GHz settling acquisition) | rise at 2.4 to 3.0 ns | control, last 100 ns (mV) | lock rule | CPU s |
|---|---|---|---|---|
| CI run, 0.2 Ω and 200 pF supply | yes | −138.85 | locked, settled 828 ns, drift 0.08 ps | 868 |
| ideal supply (0.2 Ω changed to 1 µΩ) | none | −134.70 | locked, settled 844 ns, drift 0.06 ps | 735 |
| reference falling 0.5 ns earlier | moved | −139.58 | not locked, drift 2.8 ps | 770 |

Settled times here are the lock rule of model/risinj/lock.py applied to the raw wave, which places the settling a little later than the bench's figure. The supply's drop while the reference's falling edge runs through the blocks moves the tank through the supply dependence of the loads hung on it, and that instant sits at one tank phase in lock, so it acts as a kick every cycle. In a beat the instant walks through every tank phase and the kick averages out, which is why the beats and the held runs agree with the block. The block has no path from the supply to its phase, so it misses this kick. At tt it accounts for 4.2 mV of the 7.0 mV between the 4 GHz deck and the block. The rest, the 15 mV at ss_hot and the wander of the block's timing error at tt were not traced.

A block that follows the 4 GHz deck must therefore carry the supply's kick as a function of tank phase, fitted at the corner like the sampler's pull, or keep the tank at 4 GHz after refc's falling edge as well as around the strobe, which gives up about a third of the saving. Until the block keeps every verdict of the bench, the sign-off runs the 4 GHz acquisition. The sampler's track window, which the design note on the held voltage on the injected tank wants shortened, is the source of the pull that the block must reproduce, and a shorter window makes that pull smaller.

## The supply's kick and the default

The block now carries the supply's kick after refc's fall as a phase step against the tank phase, a mean and two harmonics, spread over a window from refc's fall to 1.1 ns after it (benches/behav/README.md). On the 4 GHz deck in lock at tt (the plain run of 575794a in the design note on the behavioural divider's delay, folded over its last 160 ns) the tank gains about 0.23 ps over that window, beyond its steady rise. The kick is fitted from the two sampler runs, with a step at every strobe and another at every window: at tt the mean is −0.03 ps and the harmonics reach 0.24 ps. The two runs give kicks of different shape (about 0.4 ps peak below 4 GHz and 0.1 ps above), so the fit is no better than about 0.2 ps at tt.

The sign-off's lock bench now runs the acquisition in phase, and `--acq-4ghz` runs the 4 GHz deck. With the divider's delay set from the prerolls, both settling decks put the tank where the whole deck holds it, and at tt both swing with a period of about 1 µs and are not locked at 1.2 µs (design note on the behavioural divider's delay), as the whole deck is not. Every verdict of the bench at tt is that of the CI run on 575794a: β, the deck acquisition and the comparison with the model pass, and the settling acquisition, the settling injection and both deck injection runs fail (`python3 benches/lock.py --corner tt --folder build/run/new2 --width 1` on commit 1303f09).

| run at tt (plain, one at a time, other work sharing the machine) | CPU s |
|---|---|
| 4 GHz acquisition (`--acq-4ghz --acq-only`, commit 1303f09) | 856 |
| in phase: acquisition, sampler runs and preroll in phase | 197 + 108 + 11 |
| whole bench in phase | 1517 |
| whole bench with the 4 GHz acquisition (CI run on 575794a) | 2329 |

At ss_hot and ff_cold the block changes the acquisition's verdict. At ss_hot the 4 GHz deck locks with the divider's delay from the prerolls (design note on the behavioural divider's delay), while the block swings by about ±20 ps with a period of about 800 ns and is not locked at 1.2 µs (spread 7.9 ps, drift 6.0 ps), its control ending at 170.8 mV against 152.1 mV and its PFD offset at 26.6 ps against 13.6 ps. In lock the block therefore runs about 2.5 MHz slower at a given control than the 4 GHz deck, as on commit 367b4f2 (15 mV at ss_hot), and the supply's kick as fitted there (mean −0.34 ps, harmonics 0.21 ps) does not make that up. At ff_cold the block settles in 456 ns and then creeps by about 2.5 ps over its last 300 ns, 1.19 ps of drift against the rule's 1 ps, so it fails where the CI run's 4 GHz deck of 575794a locked. The 4 GHz deck with the divider's delay from the prerolls was not run at ff_cold. Runs: `python3 benches/lock.py --corner C --folder build/run/new2 --width 1` on commit 1303f09. Both changes fail the bench where the 4 GHz deck passes, never the other way round, and the cause of the remaining difference at ss_hot is not found.

How much of the block's agreement with the 4 GHz deck comes from the kick was not measured: no run of the block without it was made on these cells.

## Shorter beat runs

The two beat runs now walk once through the tank's phase in eight strobes, 31.25 MHz below and above 4 GHz and 39 ns long, where they took sixteen strobes at 15.6 MHz in 71 ns. That halves their CPU (83.6 and 82.4 CPU s at tt in the .ci/run of commit f619767, 35.4 and 36.4 s in `signoff sim signoff/risinj.toml lock --corner tt --samples 0 -j 1` on commit bc9e92b). Every part kept its verdict at tt and ff_cold in those runs. The settling acquisition at tt settled after 620 ns against 604, with a spread of 0.126 ps against 0.118, a drift of 0.019 ps against 0.033, a settled control of −20.33 mV against −19.46 and a PFD offset of 4.39 ps against 4.73. At ff_cold it still missed the drift rule (spread 1.55 ps against 1.78, drift 1.14 ps against 2.04). ss_hot was not run.

