# Detector bench held-voltage settling

## Symptom

The det bench's offset depends on how long its main run warms up before the phase points. On copies of the tt det.sp written by `signoff sim signoff/risinj.toml det --corner tt --samples 0 -j 1` on commit 73b697a (schematic), read by the bench's own analysis, sixteen warm-up cycles instead of ten move det.offset_ps from −0.497 to −0.860 ps, about 0.06 ps a cycle. The held voltage has not settled when the points are read, and the slope and the offset are read at one instant of a slow transient.

## Cause

The held differential settles in two modes. After a phase step a fast mode (0.4 to 0.7 a reference cycle) has mostly died within five cycles. A slow mode then remains, at 0.87 to 0.92 a cycle over the runs below. Its origin was not isolated in full. On a copy of the tt deck held at one phase, bias resistors of a tenth of their length (0.35 × 4 µm instead of 0.35 × 40 µm) brought the slow ratio from 0.88 to 0.82, so the coupling capacitor and its bias resistor on each side (about 8 ns) carry part of it. The charge shared between the hold and held nodes is the likely rest. The bench's three holds after each step carry both modes, and the settle ratio it reports (0.77 to 0.80) is a blend of the two. Aitken's extrapolation of those holds removes the fast mode only.

The bench's own start adds a second slow transient. The tank source's phase at time zero leaves the coupling capacitors with a differential charge error of 2·amp·sin(ph0), about 0.31 V at tt. It decays with the same 8 ns, and ten warm-up cycles leave about 1% of it. The held nodes start at the tank's common mode (0.535 V at tt), while their settled common mode is about 0.66 V at tt, so the held common mode climbs through the whole run (0.628 V at the end of the warm-up and 0.642 V at the end of the run at tt). At ss_hot the held common mode falls to about 0.58 V, close to the bench's start there.

## Settled values

In the runs below the tank's phase ramps from zero at time zero to its first value by 0.5 ns, so the tank starts at its common mode, and the held nodes start at the sampler's switch-side level. Held for 31 cycles at one tank phase each, copies of the tt det.sp settle to the held differentials below. The phase is read against the run's own pulse centre, as in the bench.

| phase (ps) | settled held differential (mV) |
|---|---|
| −2.60 | −30.6 |
| +1.33 | +48.2 |
| +5.26 | +124.8 |

They lie on a line of 19.8 mV/ps that crosses zero at −1.07 ps, against the bench's sampler_offset_ps of −0.5602 and slope of 15.52 mV/ps. A fourth run held at −1.12 ps stays within 2.1 mV of zero over its 31 cycles and ends at −0.4 mV.

A settled read of the same procedure takes eight cycles a point and fits two modes and a constant to the last five holds of each point (Aitken's extrapolation of the last three holds agrees within 0.02 ps). It gives a sampler offset of −1.076 ps at tt, within 0.01 ps of the held runs. Its figures, with the bench's for comparison, are below. Each settled figure interpolates the pump sweep of its own run.

| run | bench offset_ps | settled offset (ps) | bench slope_mv_per_ps | settled slope (mV/ps) | slow mode ratio |
|---|---|---|---|---|---|
| tt | −0.4967 | −1.019 | 15.52 | 19.34 | 0.87 to 0.89 |
| ss_hot | +0.9779 | +0.995 | 13.71 | 18.82 | 0.89 to 0.92 |
| ff_cold | +0.5565 | +0.176 | 16.27 | 20.42 | 0.87 to 0.88 |
| tt sample 1 | −2.176 | −2.480 | 15.99 | 20.13 | 0.88 to 0.91 |
| tt sample 2 | +0.001366 | −0.503 | 15.39 | 19.35 | 0.87 to 0.88 |
| tt sample 27 | −1.359 | −1.681 | 15.87 | 19.81 | 0.87 to 0.89 |

The bench figures are from `signoff sim signoff/risinj.toml det --corner C --samples 0 -j 1` and `--corner tt --samples 2 -j 2` on commit 73b697a. Sample 27 was run as `python3 benches/det.py` on the sample-1 header with its seed set to 27. The settled figures come from copies of each run's det.sp with the changes above and 1 + 3 × 8 cycles, read outside the bench. At ss_hot the held runs at one phase (39 cycles each) still drift with the held common mode, so the settled ss_hot figure is good to about 0.1 ps.

The settled slope is 25 to 37% above the bench's, and the offset moves by +0.02 to −0.52 ps. At ss_hot and in sample 1 the slow mode settles more slowly than the 0.9 a cycle that the bench's check accepts, so a settled read with that check stops there ("held voltage does not settle", steps −3.04 and −2.77 mV at ss_hot).

The same two-mode fit on the first five holds after each step reads within 0.04 ps and 2.2% in slope of the fit on the last five at tt, ff_cold and samples 1, 2 and 27, and 0.08 ps and 3.8% low at ss_hot. Five cycles a point and one warm-up cycle make 16 cycles against the bench's 19, so a settled read of this kind would cost about what the bench costs now.

The model bench's detector deck (four cycles a point, the first hold left out) reads 16.91 mV/ps and −0.562 ps at tt (`signoff sim signoff/risinj.toml model --corner tt --samples 0 -j 1` on commit 73b697a), so its slope is about 13% below the settled one as well. The tracking gain goes with this slope. The model was not run with a settled slope.

## Status

Not fixed. A settled read changes the offset row's reference figures and the detector slope that the model takes, and its settle ratio passes 0.9 at ss_hot and in sample 1. Both need a decision on the bench's procedure before any change to the deck.
