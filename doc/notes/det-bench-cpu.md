# Detector bench CPU time

## Symptom

The det bench takes about 50 CPU s a run at tt, 57 s at ss_hot and 64 s at ff_cold (cpu_s of `signoff sim signoff/risinj.toml det --corner CORNER --samples 0 -j 1` on commit 367b4f2, schematic). CI runs it 36 times (three corners, 30 mismatch samples at tt and three corners under the planted fault), and the goal was about 15 s a run with the same figures.

## Where the time goes

The table gives user CPU at tt, from the pieces of the tt run of commit 367b4f2 run alone in ngspice on a copy of its folder. The machine was shared with other runs, so each figure is good to about 10%.

| piece | CPU s |
|---|---|
| one free-running oscillator run of 5 ns (two at tt, three at ss_hot, four at ff_cold) | 3.3 |
| loading det.sp | 1.5 |
| pulse-centre run of 4.5 ns | 2.0 |
| reset after the phases are set | 1.1 |
| main run of 88.85 ns | 33 |
| pump DC sweep and the leakage operating point | 3 |

The main run holds 22 reference cycles, 10 of warm-up and 4 at each of the three phase points. Every one of its 18066 time points sits at the 5 ps limit, at 3.6 Newton iterations a point, and device evaluation takes about 70% of it. cpump holds 126 of the deck's 277 transistors.

In the 30-sample run at tt (`signoff sim signoff/risinj.toml det --corner tt --samples 30 -j 3` on commit c8bc11c), sample 19 took 843 CPU s against 41 to 54 s for the others. Its pump sweep fails Newton, gmin stepping and source stepping at −0.14 V, and the transient operating point that then solves the point takes about 800 s. A rerun of that sample's deck took 856 s and gave the same sweep. The deck after the reset is the same as on commit 367b4f2, so the CI runs of the mismatch statistic most likely carry this cost as well, although that sample was not rerun on commit 367b4f2.

## Attempts

Changes to the main run were tried on copies of the tt det.sp of commit 367b4f2, with its tank of 0.8959 V swing and 0.5362 V common mode. Each one moved the figures.

| change | det.sp CPU s | offset_ps | slope_mv_per_ps | settle_ratio |
|---|---|---|---|---|
| none | 40 | −1.473 | −13.77 | 0.752 |
| 4 warm-up cycles instead of 10 | 35 | −0.988 | −14.36 | 0.679 |
| 3 cycles a point, with the first one read | 36 | −1.523 | −12.51 | 0.706 |
| 8 cycles a point | 59 | −1.516 | −15.79 | 0.827 |
| time step limit of 10 ps | 33 | −1.586 | −12.59 | 0.752 |
| time step limit of 50 ps | 24 | stops, the held voltage does not settle | | |

The held common mode climbs through the whole run, from 0.63 V after the first cycle to 0.776 V at the end of the warm-up and 0.809 V at the end of the run, and far more slowly than the differential (a ratio of about 0.96 a cycle against 0.75). The held voltages extrapolated at each point, and with them the slope and the settle ratio, depend on where the segments fall on that climb. That is why the offset moves by 0.49 ps with a shorter warm-up. With the 10 ps limit the pulse centres fall 1.5 ps later than with 5 ps, and with the 50 ps limit they wander by 3 ps from cycle to cycle.

Solver options were tried on the first 12 ns of the main run. `.option bypass=1` saved about 10% but moved the held differential by up to 1.8 mV. A larger abstol, vntol or reltol cut the Newton iterations by 5% at most.

The pump sweep after the main run reads −3.59 µA on i(vmp) at −0.12 V at tt, against −0.11 µA when it is run alone from a fresh operating point. That point is not a property of the pump. It is the one point of the tt sweep that ngspice solved by its transient operating point, after Newton, dynamic gmin stepping and source stepping had failed, and it lies microamps off the curve through its neighbours (section on the sweep's fallback below).

A first version of this change left out the reset and wrote the phases into the phase source with `alter @vph[pwl]` (commit 0bb82a7). The tt run was the same byte for byte. In the 30-sample run, however, sample 13 stopped with "Transient op failed" in the pump sweep at −0.12 V. Without the reset, the main run's operating point starts from the pulse-centre run's solution, and the held differential of that sample then ran up to 20 mV apart from the run with the reset. The reset is back in commit c8bc11c, and the run of sample 13 is again the same byte for byte as on commit 367b4f2.

## Fix

Two changes, which leave the main run, its time step and the pump sweep as they were (commit c8bc11c):

- The pulse-centre run stops at 1.5 ns, after the first pulse, instead of 4.5 ns. The time step is fixed, so the centre is the same.
- The band search starts at band 4 and steps one band at a time toward 4 GHz, until two adjacent bands lie on either side of it (detector.walk_band). It runs no band that cannot be the nearest, so ff_cold runs bands 4 and 3 instead of 4, 5, 3 and 2. tt runs 4 and 5 and ss_hot 4, 5 and 6, as before.

Every printed figure is unchanged at the three corners. The runs below are `signoff sim signoff/risinj.toml det --corner CORNER --samples 0 -j 1` (schematic), before and after on commits 367b4f2 and c8bc11c.

| corner | oscillator runs before and after | cpu_s before | cpu_s after |
|---|---|---|---|
| tt | 2 and 2 | 49.6 | 49.3 |
| ss_hot | 3 and 3 | 56.9 | 48.7 |
| ff_cold | 4 and 2 | 64.0 | 44.9 |

From the pieces above, the change saves about 1.2 s at tt and ss_hot and about 8 s at ff_cold. The rest of the spread in cpu_s is the load of other runs on the machine.

The 30-sample statistic on commit c8bc11c is a mean of −1.404 ps and σ of 1.495 ps, so mean −3σ is −5.888 ps and mean +3σ is +3.080 ps, as in the CI run on commit 45e08f9.

Under the planted fault (`signoff run signoff/risinj.toml --only faults -j 1` on commit c8bc11c, schematic) the offset reads +2.834, +2.772 and +4.102 ps at tt, ss_hot and ff_cold, so the row fails at ff_cold alone. The bench of commit 367b4f2, run by hand on the faulted netlists of that run, gives the same +2.834 ps at tt and +4.102 ps at ff_cold, with every other figure equal.

## The sweep's fallback

The slow sample of the mismatch run is the pump sweep's fallback, not the pump. In the CI run on commit 9d9ca24, seven of the 33 det runs (tt, ss_hot and samples 5, 7, 19, 21 and 22) solved at least one point of the sweep by ngspice's transient operating point. Those points are wrong: −3.59 and −3.78 µA on i(vmp) and i(vmn) at −0.12 V at tt, −2.91 and −3.05 µA at −0.14 V at ss_hot, and +80 and −131 nA at −0.14 V in sample 19, where the neighbours of each lie between −10 and −230 nA. The points after a fallback also moved by about 0.03 nA. In sample 19 the fallback took about 800 CPU s.

With `option gminsteps=100` before the sweep, ngspice's gmin stepping of 100 steps solves every point of those seven runs, on the curve through its neighbours. Run on copies of the seven decks of that CI run, the offset moved by at most 0.0001 ps, gm_us by 0.0034 µS in sample 21 and by at most 0.0004 µS elsewhere, and sample 19 took 41 CPU s. A source stepping of 100 steps instead left sample 19 on a fallback point of +3.49 µA.

The option is in the bench from the commit that adds this section. Its runs, `signoff sim signoff/risinj.toml det --corner tt,ss_hot,ff_cold --samples 0 -j 3` and `--corner tt --samples 30 -j 6` (schematic), give offsets of −1.473, −2.68 and −0.9111 ps at tt, ss_hot and ff_cold, against −1.473, −2.68 and −0.9113 ps in the CI run, and a 30-sample mean −3σ of −5.888437 ps against −5.888444 ps. Every run took 40 to 47 CPU s, with the machine shared with two other ngspice runs.

These fallbacks were later traced to KLU, and the sweep now runs on Sparse 1.3 with the fallback off (design note on the detector bench's pump sweep on KLU).

## Three cycles a point

On the cells with the short track gate (design note on the short track gate), the det bench took 48.6, 45.5 and 53.8 CPU s at tt, ss_hot and ff_cold, and the main run still held most of it, about 1.5 to 2 CPU s a reference cycle. The bench now runs three cycles at each phase point instead of four and reads all three hold phases of a point, the first one after the phase step included (the analysis's skip of 0 hold phases). The warm-up keeps its ten cycles, so the main run holds 19 cycles instead of 22. The free-running runs that set the stand-in tank end at 4 ns instead of 5 ns, before the second strobe, which moves the tank's common mode by at most 1.7 mV and leaves its swing and the chosen band as they were.

The shorter run still measures the same null. The held voltage after a phase step approaches its new value geometrically, and Aitken's extrapolation of three holds takes out the ratio whether they are the last three of four or all three of three. It takes out one ratio only, and the held voltage also has a slower mode that neither read removes (design note on the detector bench's held-voltage settling). The holds read now lie one cycle nearer the phase step, where the slow drift of the held common mode described above weighs more. That lowers the slope by 8 to 10% and moves the offset by 0.04 to 0.19 ps, against at least 2 ps between every offset and its ±3 ps limit.

| corner | offset_ps before | offset_ps after | slope_mv_per_ps before, after | settle_ratio before, after | cpu_s before | cpu_s after |
|---|---|---|---|---|---|---|
| tt | −0.5599 | −0.4953 | −16.91, −15.52 | 0.809, 0.780 | 48.6 | 37.4 |
| ss_hot | +0.9962 | +0.8067 | −15.02, −13.72 | 0.796, 0.860 | 45.5 | 34.4 |
| ff_cold | +0.5135 | +0.5586 | −18.11, −16.27 | 0.818, 0.773 | 53.8 | 44.7 |

"Before" is `signoff sim signoff/risinj.toml det --corner tt,ss_hot,ff_cold --samples 0 -j 3` on commit 9575fe8, "after" the same command with -j 1 on commit b47dfec (schematic). The machine was shared with other runs, so cpu_s scatters by about 10%.

The 30 mismatch samples at tt (`signoff sim signoff/risinj.toml det --corner tt --samples 30 -j 2` on commit b47dfec) all gave an offset, sample 15 included (−0.826 ps in 40.4 CPU s), whose pump sweep once failed with "Transient op failed, timestep too small" on these cells before the solver bounds. Their mean is −0.325 ps and σ 0.645 ps, so mean −3σ is −2.260 ps and mean +3σ is +1.610 ps, inside ±3 ps. The samples took 1241 CPU s, 37.2 to 48.4 s each. The same 30 samples on commit 9575fe8 (the same command with -j 1 on an export of that commit) gave a mean of −0.393 ps and σ of 0.609 ps, so mean −3σ of −2.221 ps and mean +3σ of +1.436 ps, and took 1400 CPU s. Sample by sample the offset moved by +0.068 ps on average and by at most 0.180 ps, against a σ of 0.61 to 0.65 ps, and the row is met in both runs.

Under the planted fault tests/faults/strobe_pmos_width.patch (MPh1 of pulse_gen at 4.30 µm instead of 4.80 µm) the offset reads +3.448, +5.873 and +4.067 ps at tt, ss_hot and ff_cold, so the offset row fails at all three corners (`signoff sim signoff/risinj.toml det --corner tt,ss_hot,ff_cold --samples 0 -j 1` on a copy of commit b47dfec with the patch of commit 7518362 applied and pulse_gen's netlist rebuilt). The patch's context had been the schematic before pulse_gen was redrawn, and `patch -p1` rejected it on commit 9575fe8; it now makes the same change on the redrawn schematic.

A shorter warm-up was tried with a copy of the bench whose constants were changed, run on the netlists and headers of the "before" runs. It is not kept, because the held voltage at ss_hot does not settle within a point and the offset moves by up to 0.63 ps elsewhere:

| change | tt offset_ps | ss_hot | ff_cold | cpu_s at tt |
|---|---|---|---|---|
| 4 warm-up cycles, four cycles a point | +0.071 | stops: held voltage does not settle, steps 7.46 and 7.25 mV | +0.696 | 36.7 |
| 6 warm-up cycles, three cycles a point | −0.049 | stops: steps 8.95 and 8.22 mV | +0.561 | 33.1 |

The model bench builds its detector deck from this bench, but keeps four cycles a point with the first hold left out. With the det bench's three cycles its detector slope fell by 8 to 9%, which moved the model's tracking bandwidth from 265.6 to 246.3 kHz at tt, across the row's 260 kHz limit, and from 227.3 to 175.1 kHz at ss_hot (`signoff sim signoff/risinj.toml model --corner C --samples 0 -j 1` on commit 96e6e3c at tt and on the tree of commit 838ba62 at ss_hot, against 9575fe8).

## Profile on commit 73b697a

`signoff sim signoff/risinj.toml det --corner tt --samples 0 -j 1` on commit 73b697a (schematic) printed cpu_s 44.0. Its decks were then run alone, det.sp with `rusage cputime` after each step and the oscillator decks under `time`. The machine was shared, so each figure is good to about 10%.

| part | CPU s |
|---|---|
| one free-running oscillator run of 4 ns (bands 4 and 3 at tt) | 3.2 |
| loading det.sp and the pulse-centre run | 0.8 |
| reset, which parses the deck again | 1.4 |
| main run of 76.85 ns, its operating point (0.3 s) included | 32.1 |
| pump DC sweep of 17 points | 1.1 |
| leakage operating point | 0.3 |

The main run is 72% of the bench. Its 15630 time points all sit at the 5 ps limit, at 3.7 Newton iterations a point, and it costs 1.7 s a reference cycle. The ten warm-up cycles alone are about 16 s.

## Candidates on commit 73b697a

Each change was made on a copy of the tt det.sp of the run above and read by the bench's own analysis. The CPU is that of det.sp alone, so the oscillator runs (6.4 s) come on top.

| change | warm-up cycles | offset_ps | slope_mv_per_ps | gain_na_per_ps | det.sp CPU s |
|---|---|---|---|---|---|
| none | 10 | −0.4967 | 15.52 | 29.01 | 43.0 |
| longer warm-up | 16 | −0.8599 | 15.10 | 27.93 | 46.2 |
| tank phase ramped from zero over 0.5 ns, so the tank starts at its common mode | 10 | −0.7790 | 15.07 | 27.98 | 46.4 |
| the same | 20 | −1.0973 | 14.89 | 27.35 | 53.6 |
| held nodes started at the sampler's switch-side level | 2 | +0.0721 | 19.67 | 36.35 | 25.0 |
| both of the above | 2 | −1.1781 | 15.41 | 27.92 | 24.9 |
| pump sweep of 9 points instead of 17 | 10 | −0.4928 | 15.52 | 28.77 | 41.0 |

The offset moves by about 0.06 ps for each warm-up cycle added, because the held voltage is still settling when the points are read (design note on the detector bench's held-voltage settling). Every change to the warm-up or the start therefore moves the offset by far more than 0.05 ps. A held common mode started near its settled value saves 14 s or more, but it reads the figures at another instant of that transient.

The sweep of 9 points saves about 0.5 s and moves gain_na_per_ps by −0.8% and gm_us from 1.632 to 1.599 µS (−2.0%). It is not kept.

A longer step where nothing samples was not tried. ngspice 45 keeps one maximum step for a whole transient, and breakpoints placed to hold the step short near the pulses cut the step after each breakpoint. The free-running runs were not shortened either. They cost 3.2 s each, and a shorter window changes the swing and common mode that the deck takes.

## Status

Not at the goal. The main run is about 72% of a run, and neither fewer cycles nor a longer time step keeps the offset within 0.1 ps of the reference figures. On commit 73b697a a run takes 44 to 61 CPU s (tt 44.0, ss_hot 52.3, ff_cold 60.9, samples 1, 2 and 27 44.8, 51.4 and 46.8). The warm-up is the one part large enough for a third of the run, and its length sets where on the held voltage's slow settling the points are read. A shorter bench needs a settled read, and with it new reference figures for the offset row, the mismatch statistic and the model's detector slope (design note on the detector bench's held-voltage settling). The sweep's fallback, once the largest single cost of the mismatch run, is gone without re-baselining (above).

## Main run on the pump's input stage

The held nodes see only cpump's input pair, and vtune_p and vtune_n are held by ideal sources, so the rest of the pump cannot move them during the main run. The main run (det.sp) therefore carries a copy of cpump with only the elements that set the load on vs_p and vs_n (risinj.netlist.input_stage): the input pair with its tail and diode loads, the mirror devices that those loads drive with their cascodes and switches, and the bias chains of every gate among them. That is 26 of the pump's 104 transistors, 3 of its 5 kit cells and 19 of its 69 capacitors and resistors, and 198 transistors in the deck against 286. The pump's DC sweep and the leakage point need the whole pump, so they run on the whole deck in a second ngspice run (pump.sp), at the held common mode that the main run printed (the same six-digit value that `$&cmv` gave the sweep when both ran in one deck).

The decks differ only in the pump, which comes last in the deck, so every other cell keeps its mismatch draws in a sample. The input stage's own devices are drawn after fewer devices than in the whole pump, so in a sample their mismatch differs from the whole deck's. The sweep runs on the whole deck, so the pump's own offset keeps its draws.

At tt the held voltages of the main run with the input stage agree with those of the whole deck within 7 nV, and the sweep files are equal byte for byte (the bench of 18a91f9 against that of f619767). The settling check and settle_ratio therefore read the same holds as before. The polarity latch's start then moved ss_hot and three samples (design note on the polarity latch at the start), and with the latch started low in both decks the two agree again. Every figure below is from `signoff sim signoff/risinj.toml det --corner C --samples 0 -j 1` (schematic), on an export of f619767 ("before") and on 683c69b ("after"), run in turns on the shared machine. The 30 samples, the fault runs, the comparison at tt with 18a91f9 and one "after" run at each corner (31.97, 29.13 and 36.30 CPU s) ran on the working tree before the commit named, whose code differed from it only in comments.

| corner | offset_ps before, after | slope_mv_per_ps | settle_ratio | held_cm | sampler_offset_ps | pump_offset_ps |
|---|---|---|---|---|---|---|
| tt | −0.4967, −0.4967 | 15.52, 15.52 | 0.7804, 0.7804 | 0.6151, 0.6151 | −0.5602, −0.5602 | 0.06344, 0.06344 |
| ss_hot | +0.9779, +0.8043 | 13.71, 13.72 | 0.795, 0.8596 | 0.578, 0.5788 | +0.9697, +0.7954 | 0.008147, 0.008991 |
| ff_cold | +0.5565, +0.5580 | 16.27, 16.27 | 0.7725, 0.7725 | 0.6555, 0.6555 | +0.5011, +0.5029 | 0.0554, 0.05511 |

The ss_hot change is the latch's start, which the whole deck gives as well. held_mv_at_centre follows the sampler offset (−13.29 to −10.91 mV at ss_hot, −8.155 to −8.184 mV at ff_cold). gm, the leakage and the tank's band, swing and common mode are unchanged at every corner to their printed digits, and so is gain_na_per_ps but for one digit at ss_hot and ff_cold (25.75 to 25.74, 35.6 to 35.61).

The 30 samples at tt (`--corner tt --samples 30 -j 1` on 683c69b) agree with the CI run of f619767 within 0.009 ps in 27 samples. Samples 1, 10, 20 and 27 moved by 0, 0, +0.0022 and +0.0030 ps, and samples 5, 13 and 16, whose whole deck started the latch high, by +0.111, +0.070 and +0.130 ps. Mean −3σ goes from −3.0279 to −3.0155 ps, so offset_mismatch stays missed.

Under the planted fault strobe_pmos_width (the same command on a copy of the tree of 683c69b with tests/faults/strobe_pmos_width.patch applied and pulse_gen's netlist rebuilt, as signoff applies it) the offset reads +3.446 ps at tt and +4.067 ps at ff_cold, against +3.446 and +4.066 ps in the CI run of f619767, and the run at ss_hot stops on the settling check with the same steps (−0.178 and −0.686 mV).

CPU, in CPU s from each run's cpu_s, in the order of the runs. The machine was shared with other runs throughout, and the same deck scattered by up to a third (tt after: 30.19 and 40.15 in two runs a few minutes apart). The last three tt pairs and the last pair of each other corner ran one after the other.

| runs | CI of f619767 | before | after |
|---|---|---|---|
| tt | 45.88 | 42.04, 44.35, 38.37, 37.68 | 31.97, 40.15, 30.19, 30.46 |
| ss_hot | 42.67 | 39.34, 41.74 | 29.13, 26.67 |
| ff_cold | 54.13 | 49.04, 42.47 | 36.30, 33.27 |
| 30 samples at tt, in all | 1376.8 | | 1065.6 |
| strobe_pmos_width at tt and ff_cold | 52.23, 54.56 | | 34.22, 42.89 |

Profile of the "after" tt run, its decks run alone under `time`: the two free-running runs 3.0 s each, det.sp 25.3 s (its main run 23.0 s, 15,630 points at 3.5 Newton iterations, 72% device load), pump.sp 3.1 s. The tt det.sp of f619767, run alone in the same way earlier, took 37.0 s (main run 31.8 s).

The goal of 20 CPU s a run is not reached. Each ngspice deck costs 1 to 2 s to read (det.sp twice, because of the reset, and pump.sp and each free-running run once), and the main run still holds 19 reference cycles at the 5 ps step. A shorter warm-up moves the offset, because the points are read on the held voltage's slow settling (design note on the detector bench's held-voltage settling). With four warm-up cycles on 683c69b (a copy of the bench with WARM_CYCLES changed, on the headers of the runs above) tt reads +0.285 ps in 23.5 CPU s, and ss_hot and ff_cold stop on the settling check (steps −7.43 and −7.47 mV, and −0.764 and −1.14 mV). A bench at 20 s needs a settled read, and with it new reference figures.
