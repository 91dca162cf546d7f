# Slow settling of the acquisition: the PFD gain near lock is not the cause

## Symptom

The settling acquisition run of the lock bench at tt (behavioural oscillator and divider, every other block on transistors, 1.2 µs from −0.45 ns at the PFD) did not meet the lock rule on commit 45773af: spread 4.0 ps, drift 1.8 ps, settled at 980 ns. At ss_hot the spread was 17 ps. After the first pull-in, the timing error of the tank against the reference crept from −43 ps at 550 ns to −10 ps at 1100 ns, while a linear model of the loop with the budgeted values (Icp 100 µA, R 20 kΩ, C1 10 pF, C2 0.68 pF, Kvco 147 MHz/V, N 16) settles within 0.5 µs. The loop therefore acts as if its gain near lock were much lower than at large errors.

## PFD gain at small errors

The pump bench drives the real pfd with the feedback clock at a fixed lag and averages the current into the held control over whole reference cycles. It now also runs mirrored lags at zero control and compares the gain (I(+lag) − I(−lag)) / (2·lag) with the same gain at ±250 ps, so the pump's offset drops out. The bench prints the change at 5, 20 and 50 ps (`pfd_gain_pct_5` and so on) and the largest of them as `pfd_small_gain_pct`. With `--sweep` it also runs 2, 10 and 100 ps and prints every average current (`pfd_sweep_ua_*`).

`benches/pump.py --sweep` on commit 548b0a4 (at tt, commit fe5cbe7 gives the same currents), with the header and netlist of `signoff sim signoff/risinj.toml pump --corner C --samples 0` (schematic), gives these average currents at zero control in µA (feedback lag positive when the feedback is late):

| lag (ps) | tt | ss_hot | ff_cold |
|---|---|---|---|
| −250 | −6.114 | −6.336 | −6.286 |
| −100 | −2.424 | −2.536 | −2.480 |
| −50 | −1.201 | −1.255 | −1.223 |
| −20 | −0.4816 | −0.4861 | −0.4666 |
| −10 | −0.2267 | −0.2302 | −0.2251 |
| −5 | −0.1081 | −0.1009 | −0.1209 |
| −2 | −0.0286 | −0.0121 | −0.0485 |
| +2 | +0.0620 | +0.0711 | +0.0636 |
| +5 | +0.1388 | +0.1628 | +0.1342 |
| +10 | +0.2563 | +0.2935 | +0.2393 |
| +20 | +0.5139 | +0.5521 | +0.4921 |
| +50 | +1.264 | +1.341 | +1.263 |
| +100 | +2.504 | +2.652 | +2.525 |
| +250 | +6.200 | +6.465 | +6.350 |

Gain against the gain at ±250 ps:

| lag (ps) | tt | ss_hot | ff_cold |
|---|---|---|---|
| ±2 | −8.1% | −18.8% | +10.8% |
| ±5 | +0.2% | +3.0% | +0.9% |
| ±10 | −1.9% | +2.3% | −8.1% |
| ±20 | +1.1% | +1.4% | −5.2% |
| ±50 | +0.1% | +1.4% | −1.6% |
| ±100 | +0.1% | +1.3% | −1.0% |

The plain bench (`signoff sim signoff/risinj.toml pump --corner C --samples 0`, commit 548b0a4) gives `pfd_small_gain_pct` of +1.05% (20 ps) at tt, +3.03% (5 ps) at ss_hot and −5.16% (20 ps) at ff_cold. `pfd_flat_pct` is unchanged at +6.16%, −6.42% and +7.51%.

The PFD and pump have no dead zone and no loss of gain down to 5 ps. Both reset pulses last about 340 ps at every error, so each error only lengthens a pulse that is already on. The ±2 ps row is a difference of 0.07 to 0.36 fC per cycle between two averages of about 25 fC pulses. That is at the resolution of a run with a 5 ps step, so it is not read as a gain, and it is left out of `pfd_small_gain_pct`. Nothing in the pfd or cpump was changed.

## Cause

The oscillator is pulled toward the reference by the sampler, which tracks the tank for about 100 ps on every reference edge in every mode (Architecture, Modes). The charge that its hold capacitors exchange with the tank at each track depends on where the tank is at the strobe, so the sampler acts as a weak injection with a stable phase of its own. In acquisition it acts together with the PFD, but its stable phase is not the PFD's lock point.

The runs below used the settling acquisition deck of the lock bench from the CI run on commit 45773af at tt (its cells and fitted behavioural oscillator), with the pump held (pump_en low), the filter started at a fixed control, and inj_en low. Each was 400 ns long with a 5 ps step, run as `ngspice -b run.sp` on a copy of the CI deck. "Track off" ties the sampler's trk input to ground in a copy of benches/behav/settle.spice, so the sampler holds throughout.

| run | control (mV) | sampler | result |
|---|---|---|---|
| held | −118 | tracking | the tank locks to the reference within 120 ns and stays at 4000.00 MHz, 39.8 ps after the reference edge |
| held, track off | −118 | held | free running at 4004.1 MHz, with ±0.3 MHz left over the beat |
| held, far | −88 | tracking | not locked, beating at about 5 MHz, the frequency swinging between 4003.3 and 4006.7 MHz over each beat |

The last run gives a pull of about ±1.7 MHz. Near its stable phase that is 0.043 MHz/ps, against about 0.08 MHz/ps for the PLL's proportional path (Icp·R·Kvco per picosecond at the PFD). The tracking sampler also loads the tank, which lowers its frequency by about 4 MHz.

In the CI run, the tank frequency less the fitted tuning expression moved by 3.8 MHz as the timing error moved by about 70 ps, at about 0.057 MHz/ps, while the PFD and pump gain was the one measured above.

The settling acquisition run at ss_hot of the same CI run shows the same coupling. There the tank frequency less the fitted expression moved between −141.1 and −143.8 MHz as the timing error moved between 53 and 96 ps (about 0.063 MHz/ps). The error swung with a period of about 0.9 µs and had not settled at 1.2 µs (spread 17.2 ps, drift 15.6 ps). The linear picture below predicts a slow real root rather than a swing, so the shape of the swing at ss_hot was not explained, but the track-off run below shows that it comes with the pull.

The pull adds to the proportional path of the loop, with a stable phase of its own, and does not add to the integral path. With the rates above converted to time error, the proportional coefficient is 1.7·10⁷ /s for the PLL and 1.1·10⁷ /s for the pull, and the integral coefficient is 8.6·10¹³ /s². The loop then has a real root at about 285 ns instead of a pair that decays in 116 ns. In that model the error is first pulled to a point between the two stable phases, and then moves on to the PFD's lock point along that slow root. This is the tail in the CI run (−43 to −10 ps between 550 and 1100 ns). A smaller loss of gain in the pump would not remove it.

An acquisition run on the same deck with track off (pump on the PFD from 20 ns, 820 ns, the control starting as in the CI run, so the start is about 4 MHz further from 4 GHz because the sampler's load is gone) settles in 456 ns. Judged at 700 ns it meets the lock rule (spread 3.3 ps, drift 0.82 ps). Judged at 820 ns it does not (spread 4.1 ps, drift 2.1 ps).

The same change on the ss_hot deck of that CI run (1.02 µs) settles in 324 to 336 ns and meets the lock rule when judged at 700 ns (spread 2.1 ps, drift 0.27 ps), 820 ns (0.57 ps, 0.14 ps) and 1020 ns (0.92 ps, 0.66 ps), against a spread of 17.2 ps and a drift of 15.6 ps with the sampler tracking.

| deck | sampler | judged at (ns) | locked | spread (ps) | drift (ps) | settled (ns) |
|---|---|---|---|---|---|---|
| tt, CI run | tracking | 1220 | no | 3.99 | 1.82 | 980 |
| tt | track off | 700 | yes | 3.30 | 0.82 | 456 |
| tt | track off | 820 | no | 4.13 | 2.10 | 476 |
| ss_hot, CI run | tracking | 1220 | no | 17.2 | 15.6 | not settled |
| ss_hot | track off | 820 | yes | 0.57 | 0.14 | 336 |
| ss_hot | track off | 1020 | yes | 0.92 | 0.66 | 324 |

The lock rule was applied to the tank's output crossings by the project's own lock judge, as the lock bench applies it.

## Divider quantisation in the settling deck

The wander left at tt is attributed to the behavioural divider. A run with a finer step was not made to confirm it. It detects ck_p through an adc_bridge, so its output edge falls on the time point where the crossing is seen, and the delay from ck_p to fb_i varies between 208 and 217 ps with a 5 ps maximum step. When the reference and the time steps line up, fb_i keeps the same place for many cycles, while the tank moves. In the CI run fb_i stayed 17.48 ps after refc from 1081 to 1200 ns, while the tank moved by 1.2 ps and the control by 4 mV. In the track-off run fb_i held at 10.9 to 11.0 ps from 700 to 780 ns, while the tank moved from −14.1 to −16.4 ps. The PFD then sees no error over a band of up to 5 ps, so the loop wanders within that band, which is wider than the rule's 1 ps drift. The whole deck divides on transistors and does not have this band.

## Status

Not fixed. The PFD and pump gain near lock is within ±10% of the large-error gain at tt, ss_hot and ff_cold, so the pfd and cpump stay as they are, and the filter is not the cause. Two changes outside those cells are needed:

- the sampler's pull in acquisition must become small against the PLL's proportional path (for instance a smaller exchange of charge at the track edge, or no strobe until handover, if the step in load that this gives at handover can be allowed)
- the behavioural divider of the settling deck must place its edge by interpolation, or run with a step well below 1 ps near its input crossing, so that it does not add a band of up to 5 ps

`python3 benches/lock.py --corner tt --folder build/run/lock_acq --acq-only` was not run, because no cell changed. The figures come from the schematic netlists, in transient runs, which are noiseless in ngspice. ff_cold was not run on the loop, because the CI run has no settling deck for it.
