Design review
=============

The plan was reviewed before design work began. Each finding below was shown by a failing case worked through the plan, and the plan was changed where a fix is given. The last column names the test or run that covers the finding, and says so where that test does not exist yet.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the filter zero at 530 kHz the tracking loop crossed at 218 kHz, and the bandwidth row held only for G·Kvco between −33% and +16% of nominal. β of 0.2 or 0.4 alone moved it to 303 or 136 kHz.
     - high
     - Filter R 20 kΩ, C1 10 pF, C2 0.7 pF (zero at 800 kHz), crossover centred at 190 kHz, G·Kvco held within 0.75 to 1.33 of nominal, β held to 0.2 to 0.3, gm_sel kept as a trim.
     - track_bw and track_pm at every corner on the model bench, which prints G, Kvco, A and β, and the model test that the crossover follows G·Kvco (tests/test_loop.py). On commit 8822d6b track_bw is 156.6, 123.9 and 243.6 kHz at tt, ss_hot and ff_cold, met at tt and ff_cold and missed at the lower tracking limit at ss_hot, after three recorded changes: the transconductor's constant-gm cell on a poly resistor with a 24:1 mirror, the tracking limits at vcm ± 0.30 V, and the varactor offsets at 0.10 and 0.80 V (design note on the tracking bandwidth).
   * - R2
     - A ±0.225 V search window spanned 117 MHz against a 92 MHz band step, only 88 MHz at the lowest Kvco, so some targets had no accepting band. A band accepted at the window edge left 33.5 MHz for a drift of up to 92 MHz.
     - high
     - Band step 1.45%, fine range of at least 3.5 steps, search window ±0.65 step at the lowest Kvco (vt_hi, vt_lo), and a separate tracking limit (trk_hi, trk_lo).
     - band_overlap at every corner on the oscillator bench, the model's ramp in both directions started at both window edges (ramp row), and the logic bench's case with 4 GHz midway between two band centres (band_midway).
   * - R3
     - The three-step band search never tried code 000, so at ff_cold with 4 GHz in band 000 it reported a calibration failure.
     - high
     - Successive approximation, then a verify trial of the resolved code and a step to the flagged neighbour.
     - Logic bench cases with the answer at 000 and at 111 (band_000, band_111), and the planted fault that steps to the wrong neighbour.
   * - R4
     - Hold capacitors of 50 fF per side tracking 2 ns of every 4 ns moved the frequency by 1 to 2%, gave a −26 to −20 dBc spur, and shifted the frequency by 20 to 40 MHz when the strobe started with injection.
     - high
     - A track window of about 100 ps ending at the strobe, 10 fF hold capacitors counted in the tank, sampler and strobe running in every mode.
     - The oscillator bench runs with the sampler tracking, and the lock bench's injection run has the sampler on the real tank. The spur row on the injection bench reads the sampler on the real tank (it misses, design note on the held voltage on the injected tank).
   * - R5
     - A built-in strobe lead of about 2.25 ps against the tank pull appeared as offset on the detector bench, about 5.25 ps against 3 ps. Without it the budget summed to exactly 3 ps.
     - high
     - No lead. The detector bench measures the detector alone against the pulse centre (random 3σ at most 2.2 ps, systematic at most 0.3 ps). The tank pull goes to the spur budget.
     - offset and offset_mismatch on the detector bench, and the spur row on the injection bench.
   * - R6
     - Four changes of lock_smp within 64 cycles need 24 to 32 slipped cycles per microsecond, so at 15 to 20 MHz of detuning the output slipped millions of cycles a second while STATUS showed locked.
     - high
     - In track, one change of lock_smp or pol, or trk_hi or trk_lo held for 64 cycles, sets lost_lock. pol comes from the sampler's polarity latch.
     - A logic bench case with the model detuned in track to 1.2 times the range that the whole loop holds (lost_lock), and one with a trk flag held (track_limit). The step is sized from the loop in track rather than from injection alone, because tracking absorbs a step of 1.2 times injection's own range (design note on the logic's loss-of-lock cases).
   * - R7
     - lock_smp stays steady for 8/Δf, over 1 µs for any error below 7.8 MHz, so lock was declared with the control at its rail, and at 16 MHz acquire never ended.
     - medium
     - Lock needs lock_smp steady for 128 cycles with vt_hi and vt_lo clear. Acquire times out after 20 µs, searches once more, then reports a calibration failure.
     - Logic bench cases with a wrong manual band (manual_wrong_band) and with lock never reached (acquire_timeout), and one where calibration can't succeed, which must end in cal_fail with injection never on (cal_fail).
   * - R8
     - The benches as first planned took about 246 CPU minutes, and 296 to 371 with the faults, 37 minutes or more on 8 cores.
     - medium
     - Detector null from three phase points, 30 mismatch samples at tt only, the lock bench measures only what the comparison needs, faults on short benches.
     - The lock bench prints ngspice CPU seconds per simulated nanosecond for each whole-deck run, and the CI time is recorded with each landing.
   * - —
     - The PLL seemed to cross at 7.9 MHz with 40° of margin. That loop gain had left out the PFD's 1/(2π); recomputed, it is 2.7 MHz and 61° with the revised filter.
     - none
     - No change.
     - The model bench prints the PLL's crossover and margin at each corner (2.91 MHz and 59.2° at tt).

Cases from a second reading
---------------------------

These cases were found by reading the plan. Each was worked through with the plan's own numbers before it was entered.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A band accepted at −40 °C with vtune_p at vcm + 0.13 V has 0.40 V of differential control left before a tracking limit at vcm + 0.33 V. At 145 MHz/V that is 58 MHz, and 52 MHz at the lowest Kvco, against a drift budget of 64 MHz, so trk_hi would set lost_lock during the ramp.
     - high
     - trk_hi and trk_lo moved to vcm ± 0.42 V, which left 75 MHz at the lowest Kvco. They now sit at vcm ± 0.30 V for the tracking bandwidth (S3), where the oscillator bench on commit a26b45a gives 43.9 to 49.3 MHz of room below the window and 39.8 to 46.1 MHz above it against an oscillator drift of at most 39.0 MHz (ff_cold, upper half, model bench's table). The oscillator bench measures the coverage with the control inside ±0.30 V.
     - The window thresholds on the pump bench, and the model's ramp started at both window edges, counting a trk flag as a failure (ramp row).
   * - S2
     - With pol or the chopper inverted, a 0.5 MHz starting detuning grows only to 1.6 MHz in 1 µs, still inside the lock range, so a 1 µs injection run reports lock with a tracking loop of the wrong sign.
     - high
     - The injection run starts detuned by about 2 MHz and must show the control moving to remove it. A short run in the other lock state checks the sign of the correction.
     - The lock bench's injection run is preset 2 MHz above 4 GHz by a free-running measurement of the whole deck (1.4 MHz measured at its start at tt), and counts as locked only when the detuning at its end is smaller than at its start (built). The run in the other lock state is not built yet.
   * - S3
     - Kvco is budgeted to ±10% only over the search window. At the tracking limits a MOS varactor's slope can be 25% lower, which takes a 160 kHz crossover at balance to 120 kHz, below the 140 kHz minimum.
     - medium
     - The Kvco budget covers the tracking limits. The model computes bandwidth and margin at balance and at both limits and reports the worst.
     - The oscillator bench's tuning table holds the slope at the limits, and the model bench reports the worst of the balance and both limits in track_bw and track_pm.
   * - S4
     - The spur read where the held voltage equals a 3 ps offset of unspecified sign can take the side that cancels the tank pull: 1.2 ps of real error instead of 4.8 ps, −57 dBc instead of −45 dBc at β of 0.3.
     - medium
     - The spur is evaluated at held voltages equal to +3 ps and −3 ps, and the larger is reported.
     - The injection bench reads the spur at the held voltages of +3 ps and −3 ps and reports the larger.

Findings on the first lock
--------------------------

The first closure on transistors was read back (netlists, benches, design notes and lock waveforms) and run again by .ci/run in a fresh clone. Each case below failed there.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The PFD stage behaves as a differential conductance of about 45 µS while it switches, so the PLL is a leaky integrator. At ss_hot the acquisition preset sat at 208 mV and the run still drifted 2.2 ps per half window after 1 µs.
     - high
     - The average PFD current at a fixed phase offset stays within ±10% of its zero-control value over ±0.84 V differential at every corner.
     - pump.pfd_flat_pct at three corners (built): +6.2%, −6.4% and +7.5% at tt, ss_hot and ff_cold on commit 8f5394c, each source and sink steered between its output and a buffered dummy (design note on steering gain), and +6.8%, +6.9% and +7.8% once the common mode has settled; met on the pump bench. lock_corners not run with it.
   * - F2
     - β is 0.28, 0.20 and 0.40 at tt, ss_hot and ff_cold, because the inj_g width comes from inverter delays. With the detector slope and Kvco the tracking gain spreads 2.6 to 1.
     - high
     - β held by the pulse itself, and the product of detector slope, Kvco and transconductance over β held within 0.75 to 1.33 of its tt value.
     - inj.beta at three corners (met): 0.280, 0.253 and 0.265 in .ci/run on commit 45773af, with an lvt switch between two res_high_po. The transconductor's tails followed a replica of the injection switch (pump.trk_gm_ns 992, 628 and 1438 nS on commit 4a56940), which over-corrected. Its constant-gm cell now uses a res_high_po (commit c147da0), and the model bench on commit 8822d6b gives G of 0.0806, 0.0771 and 0.1035 µA/MHz (0.96 and 1.28 of tt), with G·Kvco at the balance 1.00, 1.00 and 1.34 of tt. track_bw is met at tt and ff_cold and missed at ss_hot. Open.
   * - F3
     - The strobe skew follows inverter delay and the sampler's lead does not, so benches/pulse.sp gave +3.4, +6.6 and −1.3 ps of offset at tt, ss_hot and ff_cold. At ff_cold tracking moved the detuning from 1.74 to 2.02 MHz, away from zero.
     - high
     - Sampling instant held on the pulse centre by construction.
     - offset on the det bench with the tank from the real oscillator (met): −1.42, −2.69 and −0.92 ps at tt, ss_hot and ff_cold on commit dfa303b, with the track switches coupled through 205 fF onto a fixed level of 3/8 vdd, so that the tank's common mode no longer moves the sampling instant. offset_mismatch is not met (mean −3σ of −4.15 ps on commit 9935e52). On the injected tank the sampler's track window delays the tank by about 4 ps a cycle, which puts the tracking balance 4 to 6 MHz from zero drift (design note on the held voltage on the injected tank). Open.
   * - F4
     - Coverage margin was 0.5% at the top at ss_hot (4.120 GHz) and 0.05% at the bottom at ff_cold (3.898 GHz), before the drawn bank adds its capacitance.
     - high
     - At least 1.5% of margin at both ends on the schematic, with less fixed MIM and a larger coil rather than a larger band step alone.
     - tune_low, tune_high, band_overlap (met, at least 2.8% of margin at both ends on a 7.5 nH coil, commit dfa303b, after the fixed MIM was cut for the larger injection switch and the coupled sampler); tune_overlap after extraction.
   * - F5
     - The injection run started about 10 ps from its lock point. From about 50 ps with a 40 ns pump hold it did not lock, and no run covered the other lock state.
     - high
     - The injection settling run starts at least 50 ps away with the hold measured from the midpoint between the states, and short runs cover both states.
     - lock_corners. The settling injection run starts 55 ps from the lock point with a 30-cycle hold, the pull-in from 54.9 ps at ss_hot on the settling deck (lock runs manual), and the deck runs cover both states (built, not locked yet).
   * - F6
     - The lock bench took its band from a table and its injection reference delay from a tt fit. At ss_hot acquisition started 1.08 ns from lock instead of 0.4 ns, and injection 57.7 ps from lock, where it slipped cycles. At ff_cold acquisition started 1.63 ns away.
     - high
     - The bench chooses the band and places the reference from its own runs at each corner.
     - lock_corners. The lock bench chooses the band and places every reference from its own whole-deck runs (built).
   * - F7
     - In the fresh clone one whole-deck run took 3.1 CPU s per simulated ns and .ci/run took 59 minutes on 8 cores with two benches.
     - high
     - The specification's two-run method at every corner in CI, the whole-deck runs as a recorded make target (make lock-deck), and CI under 150 CPU minutes.
     - .ci/run prints its CPU time. On commit 45e08f9, with every lock corner running through (the decks try another way of starting when an operating point fails), it took 174.2 CPU minutes and 34.8 minutes wall, the lock bench 105 of them. Open.
   * - F8
     - The detector's tracking current of about 50 nA from a 48 to 1 mirror is on the scale of the pump's junction leakage on vtune at 125 °C.
     - medium
     - The det bench runs the pump at the corner's temperature, so the leakage appears in the offset.
     - offset at ss_hot (built). The pump bench reads at most 1.8 nA of leakage at 125 °C, about 0.13 ps.
   * - F9
     - With the reference moved 125 ps later the injection run locked in the other state, and tracking drove the detuning from 1.40 to 1.77 MHz until the oscillator slipped into the first state at about 480 ns.
     - high
     - The polarity latch gives the right pol in both states at every corner, with margin for tank_buf's unequal rising and falling delays.
     - The lock bench's ten-cycle deck runs in both injection states at every corner (built). The polarity gate now closes on a delayed copy of trk, and benches/pulse.sp, with tank_buf's own ck_n, gives the right pol in both states at every corner. The det bench's slope has the same sign at every corner.

Findings on the revision
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - β held within 0.2 to 0.3 alone does not hold the tracking bandwidth. The gain goes as slope × Kvco × gm / β, which was 1.53 and 0.59 times tt at ss_hot and ff_cold, about 302 and 111 kHz against 140 to 260 kHz.
     - high
     - The product is held within 0.75 to 1.33 of its tt value.
     - As F2.
   * - V2
     - Six 1 µs whole-deck runs cost 130 to 300 CPU minutes, so a switch to the two-run method judged per run let through a CI of 160 minutes on 2 cores.
     - high
     - The two-run method at every corner, CI capped at 150 CPU minutes.
     - As F7.
   * - V3
     - Setting β by the width from one tap moves the pulse centre by half the change (4 to 8 ps), which a replica of the track switch does not follow.
     - medium
     - Both pulse edges move about the strobe, or the strobe comes from the pulse midpoint.
     - offset at three corners.
   * - V4
     - The drift room of 75 MHz assumed a constant Kvco to the tracking limit. The measured coverage implied 56 to 61 MHz against a 64 MHz drift budget.
     - medium
     - Drift room read from f(V) at each corner and end, against the measured drift.
     - osc.drift_room_low_mhz and osc.drift_room_high_mhz at three corners (built), and the model's ramp row, whose oscillator runs on the bias cell. The 3.5 MHz drift at tt was measured with the oscillator bench's ideal 20 µA bias and leaves out the bias cell's own drift.
   * - V5
     - A 1.5% margin through the band step alone needs a 1.57% step, and the search window then overlaps only 6.4% of a step at ss_hot.
     - medium
     - Less fixed MIM and a larger coil, with Kvco, pump current and tracking gain re-budgeted together.
     - tune_low, tune_high and band_overlap at three corners (met).

Findings on the corners
-----------------------

The work on the corners was read back (cells, benches, design notes, pending list and lock records), and .ci/run was run again in a fresh clone with an empty HOME. Each case below failed there or in the project's own recorded runs. The fixes are changes 11 to 15 of the architecture's revision after the corners. Where a fix is being made, the last column says in progress and names the row or run that will judge it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With 16 µm track switches and the hold capacitor on for 127 ps, the tank falls 3.69 ps behind at every strobe (free-running deck at tt). Tracking then balances 5.4 to 6.7 MHz from zero drift at tt, the spur is −32.9, −32.1 and −36.1 dBc at tt, ss_hot and ff_cold, the settling injection run tracks away from 4 GHz (2.11 to 2.65 MHz at tt), and lock_typical, met at the first lock, is lost.
     - high
     - The tracking balance in lock, in both lock states, within ±1 MHz at every corner. pulse_gen gives two gates from the taps that set the strobe: a short one of about 40 to 55 ps for small track switches, and one as long as before for the polarity latch, ending at the same instant. The loop model carries the strobe delay and the switch's pull as parameters measured at the corner.
     - balance_rise and balance_fall on the injection bench, met at every corner in the .ci/run of 40e9976 (+0.27 and +0.54 MHz at tt, +0.49 and +0.09 at ss_hot, −0.07 and −0.10 at ff_cold), with spur (−44.7, −45.9 and −46.0 dBc) and lock_typical met. lock_corners is still missed at ss_hot and ff_cold (pending item risinj:spec:lock_corners). The model bench measures the strobe delay and the switch's pull at every corner.
   * - C2
     - The sampling instant hangs on starved, small stages. MPh1 moves the offset by 0.8 to 1.6 ps per 0.1 µm, the 30 samples at tt give a mean of −1.40 ps with σ 1.50 ps (mean −3σ at −5.89 ps), and the det bench reads −6.67 ps at ff, 1.71 V, 125 °C.
     - high
     - σ at most 0.55 ps at tt, with the sampler's and the pump's shares each near 0.3 ps, by area or longer channels on the devices that set the instant and the null. The systematic offset within ±0.8 ps at every corner and crossing, and no device moving the instant by more than 0.3 ps per 0.1 µm of its width. A 30-sample run at ss_hot is recorded.
     - offset and offset_mismatch on the det bench (offset_mismatch missed, pending item risinj:spec:offset_mismatch), and the det bench at the crossings (``make crossings``, pending item crossing_det_bench). The resizing and the 30-sample run at ss_hot are not built yet.
   * - C3
     - The oscillator bench feeds the core's tail mirror from an ideal 20 µA into a diode, so coverage, Kvco and swing leave out the bias cell's spread with the resistor corner, and the coverage at the crossings was judged without it.
     - medium
     - The bias cell biases the core in the oscillator bench.
     - Not built yet. The oscillator bench keeps its 20 µA stand-in. tune_low, tune_high and band_overlap at every corner and crossing will judge it. The model bench's free-running runs already take the bias cell.
   * - C4
     - At ff, 1.89 V, −40 °C with res and cap high the coverage ends at 4.110 GHz on ddba8ed and 4.127 GHz on 367b4f2 (0.7% of margin), where band 7, the top code, holds 4 GHz. The drawn bank's wiring lowers every band, so 4 GHz may then need a code above the top.
     - medium
     - The bank's wiring capacitance comes out of the fixed MIM in the change that draws the bank, and that crossing is run again on the extracted block.
     - The oscillator bench at ff_cold_rc_high (``make crossings``, crossings manual). The run on the extracted block is not made yet, because the macro's benches still simulate tank_tune's schematic (pending item layout_tank_tune).
   * - C5
     - CI took 174.2 CPU minutes on 45e08f9 against 150, with lock, det and inj at 104.9, 42.7 and 17.0. The det bench cost about 78 s a run against a planned 15.
     - medium
     - The budget holds on a run in which every part of every bench goes through, and the det bench is cut first.
     - The CPU line of .ci/run, still over the budget: 155.4 CPU minutes on 40e9976 with every part of every bench run, against 198.5 on f619767 and 248.3 on 575794a (pending item bench_cpu, design note on CI CPU time against the budget).
   * - C6
     - The planted strobe fault (MPh1 0.5 µm narrow) is caught only because the strobe is a knife edge. Once C2's fix holds, the same slip moves the offset by at most 1.5 ps and is no longer caught.
     - medium
     - The fault is replanted as a slip that the sized strobe can't absorb, such as the strobe taken from the neighbouring tap. The design is never made weaker to catch it.
     - The fault strobe_pmos_width on the det bench's offset row, still the narrow MPh1 and caught today. The new fault waits on C2's fix and is not built yet.

Findings on the second revision
-------------------------------

The plan with changes 11 to 16 was read once more against the specification and the design notes on the sampler, and cases were worked through the changes. Each was recomputed before the plan was changed. The same reading found the hold's kT/C noise harmless (0.05 ps a sample, about 2.4 fs after the 190 kHz loop) and a buffer of 1 to 2.5 mW inside the power headroom.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A limit on the free-running tank delay a strobe judges the wrong phase. In lock one tank phase applies, and the single strobes at ss_hot ranged from −0.45 to +1.56 ps about a mean of 0.51 ps. With lock at the top of that range the drift is 0.253 × 4.8 + 1.56 = 2.77 ps a cycle and the spur −39.1 dBc, while a mean of 0.5 ps passes.
     - high
     - The tracking balance is judged in lock in both lock states (within ±1 MHz), and the free-running delay a strobe is kept as a diagnostic.
     - balance_rise and balance_fall on the injection bench, met at every corner (as C1). The injection bench prints the free-running delay a strobe as a diagnostic (0.93, 0.82 and 0.04 ps), and the model bench its spread (strobe_delay_spread_ps).
   * - W2
     - σ of 0.7 ps with 0.8 ps of systematic offset leaves 0.1 ps on the 3σ row, which a 30-sample estimate scatters by about 0.3 ps. Four times the strobe's area halves only the sampler's share: √(0.43² + 0.65² + 2·0.54·0.43·0.65) = 0.95 ps.
     - high
     - σ at most 0.55 ps, with the pump's share cut as well as the sampler's, and a 30-sample run at ss_hot recorded.
     - As C2.
   * - W3
     - A track gate shortened inside the sampler adds 52, 67 and 40 ps of inverter delay at tt, ss_hot and ff_cold that pulse_gen does not track, about +13 ps of offset at ss_hot. A buffer on the constant-gm bias does not follow the strobe chain (+2.9 and −2.3 ps for a 10 ps buffer). Delaying the strobe through trk moves the polarity capture, which has 15 ps to spare at ff_cold. Complementary switches add 35 fF of static load and take the top of the coverage at ss_hot to about 4.08 GHz.
     - high
     - Both gates come from pulse_gen's strobe taps. A buffer is allowed only with a replica in the strobe path and its input capacitance counted in the tank. Complementary switches are ruled out.
     - offset on the det bench (−0.50, +0.80 and +0.56 ps), balance_rise and balance_fall, and tune_high at ss_hot are met in the .ci/run of 40e9976. The lock bench's ten-cycle deck runs in both injection states correct the right way at tt and ss_hot and the wrong way at ff_cold (pending item risinj:spec:lock_corners).
   * - W4
     - The planted strobe fault stops being caught once C2's fix holds (C6).
     - medium
     - Replant it as a slip that the sized strobe can't absorb.
     - As C6.
   * - W5
     - Stopping a failing lock corner at its first failed part would meet the CPU budget only while the bench fails, and would print the other lock state's polarity check as not run at every corner, which is the known weakness of the short-window route.
     - medium
     - Every part of the lock bench runs at every corner, and the budget is met on a run in which every part goes through.
     - The lock bench makes every run at every corner, whatever an earlier run gave (lock runs manual). Such a run took 155.4 CPU minutes on 40e9976 (as C5).

Findings on the model and the drawn tank
----------------------------------------

A fresh clone of commit 575794a was run through .ci/run with an empty HOME. It ended SIGNOFF OPEN after 248.3 CPU minutes and 59.8 minutes wall on 8 cores, and every printed figure of the rows equalled the project's results table. Four readings followed: the loop model and its noise budget (the model run on CI's own parameter files), the logic with one run of its bench, the drawn tank_tune with its own extraction, and changes 17 to 22 of the architecture's revision after the model and the drawn tank. Each finding was checked against the files or runs that it names before the plan was changed. The fixes are those changes, and P1 to P5 are cases worked through their first text.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model discards the signs of the detector slope and the transconductance and sets the tracking sign from Kvco alone, so a polarity slip, the fault that this loop has shown on transistors (F9), passes every model row.
     - high
     - The detector slope, the transconductance and Kvco enter the model with their measured signs in both lock states, and the model bench fails where the tracking loop's gain is positive.
     - Not built yet. The model bench's rows will fail on it, track_bw first (pending item risinj:spec:track_bw).
   * - M2
     - track_bw reads three points at the corner's temperature. At tt a sweep of the control gives 148.3 kHz at −0.25 V against the printed 156.6 kHz.
     - medium
     - track_bw is the lowest and the highest crossover over the whole control range between the simulated tracking trip points at the corner.
     - Not built yet. track_bw will judge it (pending item risinj:spec:track_bw).
   * - M3
     - lock.agree_pct compares twelve cycles after the pump's enable, 0.75 rad at the PLL's crossover, and checks no alignment of the two series. CI gives 89.3% at tt, where the totals differ by 39% (−18.66 against −11.43 mV). The injection comparisons use the deck's own β and lag, so their 1.3% is nearly circular.
     - medium
     - The twelve-cycle pair stays as the CI figure, with its precondition (the divided edge stays on one side of the reference edge) checked and a failure where it does not hold. A recorded comparison covers the settling: the whole-deck acquisition of ``make lock-deck`` from a phase step at tt, phase error against time, against the model started from the same state, within 20% over the settling.
     - agree, which prints no figure at any corner because the precondition does not hold (pending item risinj:spec:agree). The comparison over the settling is recorded in the lock runs manual (8.2% at tt, make lock-settling on b356382).
   * - M4
     - The documents disagreed with CI. The loop model manual gave the agreement as 18.65, 34.5 and 12.1% (a lock bench run on older netlists), the results text said that the tracking crossover misses at every corner, and the phase-noise figure came from stand-in parameters that the bench could not regenerate.
     - medium
     - The model bench writes the spectra that it computes, the figure is redrawn from them (``make phase-noise``), and both texts give the CI run's figures and name it, with the older figures named as an earlier run.
     - The model bench's noise_spectra.csv and its reader (tests/test_noise_bench.py and tests/test_model_bench.py, with a known answer and a garbled or missing file that fails), and the model bench's run at tt that drew the figure (loop model manual, Phase noise).
   * - M5
     - The ramp prints only slips and the end control. At ff_cold the control reaches +0.568 V against the 0.60 V limit, about 4 MHz of room, on table entries that were filled rather than measured.
     - medium
     - The ramp prints its peak control against the simulated trip points.
     - Not built yet. The ramp row (model.ramp_slips) will carry it.
   * - L1
     - A stopped reference freezes the logic in track with STATUS reading locked, while the ADC receives a free-running clock.
     - high
     - A small analog cell detects the stopped reference (a capacitor charged by a current and reset on every reference edge, with a comparator, about 1 µs to trip). Its output drives a ref_lost pin of the macro and asynchronously sets ref_lost and clears locked in the logic, and is released through the reset synchroniser (as corrected by P1).
     - Not built yet. There is no cell and no logic bench case, and a stopped-reference case of the logic bench will judge it through logic_bench.
   * - L2
     - No case of the logic bench depends on lock_smp, the only loss detector in pll_lock. Acquire lasts exactly 128 cycles in every start-up case.
     - medium
     - A case in pll_lock with a detuning step beyond the band's reach that expects lost_lock from lock_smp and a new search, and the mutation that removes lock_change recorded as caught.
     - Not built yet. The new case will count in logic_bench.
   * - T1
     - The drawing script gives every net one met3 track over all of its pins (22 tracks), so the track packer sets the wiring: 634 fF in all, 17 to 19 fF on each varactor gate node, and 15.8, 20.3 and 22.4 fF on the switch nodes against bit MIMs of 13.7, 26.4 and 51.8 fF. The bank's binary weighting breaks, and the 3→4 step is the worst pair at every corner.
     - high
     - A compact floorplan: each varactor group in one well under its coupling MIMs, each bank switch under its MIM pair, every wire placed by the script with no router and via arrays on every RF connection. The extracted block is held to at most 3 fF from a gate node to every net but its own tank node, switch-node wiring at most a quarter of its bit's MIM, at most 300 fF of wiring and about 5,000 µm². The bank is then sized on the extracted figures.
     - Drawn again (layout/tank_tune.tcl, doc/layout.rst): 442 fF of wiring and 5,752 µm². Each gate node has 7.2 to 7.4 fF to other nets, and the switch nodes of bits 0 and 1 exceed a quarter of their MIM, so those two budgets are missed. tune_overlap is met at every corner.
   * - T2
     - tank_p couples 6.08 fF to vdd and tank_n 0.99 fF, vtune_n carries 30.4 fF and vtune_p 8.8 fF, and the tank ports sit at the two ends of one track.
     - medium
     - Mirrored halves, the tank buses away from vdd, the tank ports side by side at the centre, and tank_p and tank_n within 1 fF of each other to every net.
     - Met: the two tank nodes differ by at most 0.18 fF to any net and its mirror, neither couples to vdd, and the ports sit side by side (doc/layout.rst).
   * - T3
     - The 30.9 fF taken off C5 counted about 24 fF a side of tank-to-gate capacitance, which is in series with the coupling MIMs, as ground capacitance.
     - medium
     - Only the tank nodes' wiring to ground and between them comes out of the fixed MIM.
     - C5 (2.8 µm) is set on the oscillator bench with the extracted block in the macro, at the two worst crossings, not from a wiring sum (design note on the drawn tuning network in the macro's benches).
   * - T4
     - Magic's full rules flag licon.16 on every cap_var_lvt from the kit's generator, in six settings, because the deck counts the varactor's gate region as an uncontacted tap, while the GDS holds one tap polygon enclosing 24 licons. The kit's KLayout deck has no such rule, so its pass is no evidence either way.
     - medium
     - A pending item whose reason starts with 'tool:', with this evidence, and a short check on the GDS that every tap polygon encloses a licon.
     - The pending item tank_tune:drc:tank_tune/licon.16 and the design note on the varactor rules hold the evidence. The reason does not start with 'tool:' yet, and the GDS check is not built yet.
   * - T5
     - bank_via's ``fails = "lvs"`` holds whether or not the via is there, because LVS already fails on C5 and the wire loads. With a matching schematic LVS reports 38 nets against 37 and splits sp0, which is the right reason.
     - medium
     - LVS against the schematic without wire loads, then the fault judged.
     - LVS matches the schematic, which has no wire loads, and the sign-off catches bank_via through LVS.
   * - T6
     - In the macro, the first drawing missed band_overlap at tt and ss_hot (8.9, −2.4%).
     - high
     - Redrawn, 9.5 µm coupling MIMs, bank sized on extraction, C5 2.8 µm.
     - band_overlap met at every corner and crossing, tune_overlap at every corner.
   * - P1
     - The first text of L1's fix let a synchroniser in clk_ctrl's domain carry the loss of reference, and that clock never ticks again once the reference stops. It also offered a watchdog on the oscillator, which has no clock at power-up without a reference.
     - high
     - An analog detector that sets ref_lost and clears locked asynchronously, with a ref_lost pin, released through the reset synchroniser.
     - As L1.
   * - P2
     - The gate-node budget of 5 fF to ground is already met by the first drawing's 4.9 fF to vss, and the schematic with no wiring reads −0.64% of overlap at ss_hot on the tune bench, so no wiring budget alone gives the row's 10%. From 12 to 5 fF gains about 10% of reach, about 54 MHz against the 66 MHz that 10% needs.
     - high
     - At most 3 fF from each gate node to every net but its own tank node, and the varactor share raised first, taken from the fixed MIM, until the reach of a band over its step at ss_hot is at least 1.25. The coverage at the worst crossings and the tracking gain are then checked again.
     - The coupling MIMs grew from 7 to 9.5 µm. On the extracted block the reach over the step at ss_hot is 1.15 to 1.20 (tune_overlap 15.47%), short of 1.25, and the gate-node budget is missed (T1). The crossings hold coverage (crossings manual).
   * - P3
     - A swept track_bw can only widen today's span of 1.97 (243.6 over 123.9 kHz) against the row's 1.86, and the best centring of the gain gives 136 kHz at the low end. G spreads 0.96 and 1.28 of tt with res_high_po, and no change touched it.
     - high
     - The tracking transconductance is referenced to something that does not follow res_high_po (for example a switched-capacitor resistor on cap_mim_m3_1 clocked by the reference), and the swept highest over lowest crossover is budgeted at 1.7. Otherwise the row is shown out of reach with this analysis.
     - Not built yet. track_bw will judge it (pending item risinj:spec:track_bw, with the three attempts so far in the design note on the tracking bandwidth).
   * - P4
     - Counts on Newton, gmin and source stepping do not bound the transient operating-point fallback that follows them. It took about 800 CPU s in one det sample, and in CI on 575794a sample 27 at tt ran in the pump's DC sweep until the sign-off's 30-minute time-out.
     - medium
     - The fallback is switched off or cut to a few steps in every deck, so that a run that does not converge fails within seconds and says why. The pump sweep of sample 27 is mended at its cause, found from that sample's own run.
     - Every ngspice run of a bench is bounded by counts. The det bench's 30 samples at tt all ran through in the .ci/run of 40e9976 (offset_mismatch, missed at −3.02 ps, pending item risinj:spec:offset_mismatch), and the CPU line is as C5.
   * - P5
     - The 20 Ω bound on a varactor branch was given a Q above 100 as its reason, but the kit's varactor alone has a Q of about 4 to 11 at 4 GHz, so its loss, not the wiring's, is what a larger varactor share costs in start-up margin.
     - low
     - The tank's loss is budgeted as the coil's plus the varactors', the RF paths' resistance is estimated from the drawing and put in the tune and oscillator benches' tank, and start-up is judged on the oscillator bench at ss, 1.71 V, −40 °C with the extracted block.
     - Not built yet. The oscillator bench at ss_cold (``make crossings``) will judge it. The oscillator does not start there today in the det bench's free-running runs (pending item crossing_det_bench).

The same readings found the model's equations sound (each pulse mapped through the measured curve, the filter solved exactly), the reference floor carried correctly through the injection transfer (about 134 fs of the jitter at β 0.31), the logic's clock domain crossings and reset correct, and the logic bench closed around the model rather than replaying values.
