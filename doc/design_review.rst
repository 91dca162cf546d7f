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
     - osc.drift_room_low_mhz and osc.drift_room_high_mhz at three corners (built, at least 53 MHz against a measured drift of 3.5 MHz); the ramp once the model exists.
   * - V5
     - A 1.5% margin through the band step alone needs a 1.57% step, and the search window then overlaps only 6.4% of a step at ss_hot.
     - medium
     - Less fixed MIM and a larger coil, with Kvco, pump current and tracking gain re-budgeted together.
     - tune_low, tune_high and band_overlap at three corners (met).
