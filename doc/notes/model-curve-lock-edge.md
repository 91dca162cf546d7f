# Correction curve across the lock state's edge

## Symptom

On commit b0f90fa the model bench runs at tt and ss_hot, but at ff_cold it stops in `correction_fit` with "the fitted correction curve folds back, so an error would be over-corrected", and every model row gives no value there. The run was `signoff sim signoff/risinj.toml model --corner ff_cold --samples 0 -j 1 --out build/model_ff` (schematic netlists).

## Cause

The curve run's errors are read by `cycle_errors` against the nearest lock state, so they lie within ±62.5 ps. The fit took each jump e − (e′ − d) as it came, and a pulse whose error passes the lock state's edge gives a jump one half period (125 ps) off.

The first pulse lands 12 to 25 ps earlier than its aim of −38 ps at the three corners (first errors −57.9 ps at tt, −50.2 ps at ss_hot). At ff_cold it lands on the edge and reads +62.0 ps. The tank stays on the edge for two pulses, where the injection barely pulls, and then slips into the lock state at −61.5 ps. It has only reached −19.9 ps when the reference step moves the pulses 65 ps later, which carries the error past the other edge to a reading of +46.9 ps. Two of the 25 jumps are therefore read 125 ps off:

| pulse (from 0) | error before (ps) | error after (ps) | drift (ps) | jump read (ps) | jump on the nearest half period (ps) |
|---|---|---|---|---|---|
| 1 | +62.18 | −61.50 | +1.87 | +125.55 | +0.55 |
| 9 | −19.87 | +46.86 | −62.45 | −129.18 | −4.18 |

The other 23 jumps lie between −5.4 and +8.0 ps. The two large ones are not corrections the tank made, since a correction that large would need a slope of the curve far above one, and the fit bent both harmonics to follow them, which folded the curve.

The measured curve itself does not over-correct. Once the two jumps are brought onto the nearest half period, the same 25 pulses fit two harmonics with 0.18 ps rms residual, β 0.249 and a lag of +0.185 ps a cycle, and the curve rises over the whole ±62.5 ps (its smallest slope is 0.70). The run spans 123.7 ps of errors, so two harmonics and the lag (five unknowns) are well set by 25 pulses. The figures come from the waves of the failing run (build/model_ff/spec/model/ff_cold/curve) read with the bench's own functions.

At tt and ss_hot no jump passes an edge (the largest are 7.7 and 4.8 ps), so the change leaves their fits, and every model figure there, exactly as they were.

## Fix

`correction_fit` brings each jump onto the nearest half period before the fit. This holds while the correction less the lag stays within ±62.5 ps, which any curve that does not fold meets. The fold check and the β range are unchanged, and a curve that truly over-corrects still fails (test below). The harmonics check, which could never fire because of its `and`, now fails a fit with fewer pulses than unknowns.

Tests (tests/test_loopfit.py):

| test | what it holds |
|---|---|
| test_curve_across_the_lock_edge | a pull-in that starts on either edge and a reference step that passes the other edge, errors wrapped as the bench reads them, give β and lag back (fails on b0f90fa with the fold) |
| test_curve_that_over_corrects_fails | a curve with β 0.6 at zero error and a slope of 1.3 at a quarter of the half period fails with the fold |
| test_curve_with_too_few_pulses_fails | five pulses for two harmonics, or zero harmonics, fail |

## Runs

Model bench runs on the schematic netlists, `signoff sim signoff/risinj.toml model --corner C --samples 0 -j 1 --out build/model_C`, one corner at a time. The ff_cold run was started on commit fb1e104 and the tt and ss_hot runs on commit 7ca99f7, which differ from it only in tests and a comment. The figures are from the loop model on parameters measured on the schematic.

| row | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| jitter (fs) | 214.94 | 224.71 | 180.6 | at most 1200 |
| track_bw (kHz) | 265.69 | 227.44 | 374.22 | 140 to 260 |
| track_pm (deg) | 103.39 | 105.52 | 102.26 | at least 60 |
| ramp (cycles) | 0 | 0 | 0 | at most 0 |
| handover_settle (µs) | 1.068 | 2.248 | 1.256 | at most 5 |
| handover_pulse (%) | 93.746 | 94.341 | 93.471 | at least 80 |
| β | 0.276 | 0.245 | 0.249 | |
| lag a cycle (ps) | +0.418 | +0.370 | +0.185 | |
| span of errors (ps) | 99.4 | 104.4 | 123.7 | |

The tt and ss_hot figures equal those of commit b0f90fa to their printed digits. At ff_cold every model row now gives a value, and track_bw misses its upper limit, as it already does at tt on b0f90fa. The worst point at ff_cold is the balance, at 374.22 kHz against 223.23 kHz at the balance at tt. The pump's transconductance (2154 against 1835 nS), the oscillator gain at the balance (137.6 against 129.5 MHz/V) and the lower β raise it, and the smaller filter resistor (16.7 against 20.0 kΩ) lowers it. That is a property of the loop at the corner, not of the fit, and it is left to the tracking loop's design.
