Lock runs
=========

The loop is shown to reach and hold lock at each corner by the specification's two-run method. The settling run closes the loop with the oscillator and the divider behavioural, fitted at that corner to runs of the whole transistor deck that the same bench makes, and every other block on transistors. Ten reference cycles on the whole transistor deck, started in lock, then show the right output count and a correction of the right sign. Both are made by benches/lock.py, which signoff runs as the lock bench. The whole-deck runs from a phase error are kept as ``make lock-deck``, outside CI.

Every figure below comes from the schematic netlists (no layout is drawn yet), simulated in ngspice 45 with trap integration and a 5 ps maximum step, one thread a run.

Runs of the lock bench
----------------------

The bench makes its runs in the order below, at most two at once. Every run is bounded by a simulated time fixed in the bench.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - run
     - deck
     - what it gives
   * - band choice
     - whole deck, free running at zero control, 6 ns, bands 2 and 5 first, then the band that their step points to and its neighbour
     - the band nearest 4 GHz (``band``), in three or four runs
   * - free running
     - whole deck in that band at −0.4, 0 and +0.4 V of control, 12 ns
     - f against control, tank swing and common mode, ck_p to fb_i and tank to fb_i delays, pulse centre (fall of trk) and the lag of the pad crossing behind the source
   * - deck β
     - whole deck at the injection preset, pump held, reference at 16 free-running periods, injection from the pulse centre, 12 cycles to settle, then the reference 20 ps late for 5 cycles and back for 6
     - β of the real oscillator (``deck_beta``, the mean of ``deck_beta_up`` and ``deck_beta_down``) from the decay after each step, and the lock point from the three cycles before the first step
   * - behavioural fit
     - settling deck at the three controls, from a first guess, 12 ns
     - the tuning expression, limiter current and divider delay that match the whole deck
   * - amplitude's pull
     - whole deck free running at zero control with one injection pulse on the second reference edge, its centre 20 to 35 ps after a tank crossing, 12 ns, with the free-running run as its twin; the same on the settling deck's first guess, with the fit run at zero control as its twin
     - how the real tank's frequency follows its amplitude after a pulse and how fast the amplitude recovers (``deck_pull_*``, ``settle_first_pull_*``), and from them the behavioural tank's pull and recovery (``settle_pull_mhz_per_v``, ``settle_restore_per_v``; design note on β of the early tank, attempt 3)
   * - prerolls
     - settling deck free running at the acquisition and injection presets, 20 ns
     - the phase of the behavioural tank at the release, the fit check at both presets, and the settling deck's tank to fb_i delay
   * - sampler runs (``--acq-phase`` only)
     - settling deck free running with the pump held, 31.25 MHz below and above 4 GHz, 39 ns, so that the strobes walk once through the tank's phase in eight strobes
     - the behavioural tank's frequency between the sampler's strobes at two controls, the strobe window, and the sampler's pull on the 4 GHz tank (``settle_sampler_kick_ps``, ``settle_sampler_pull_ps``)
   * - preroll in phase (``--acq-phase`` only)
     - acquisition deck in phase free running at the acquisition preset, 20 ns
     - the phase of fb_i at the release, and its tank to fb_i delay
   * - settling β
     - as deck β, on the settling deck at the injection preset
     - β and the lock point of the behavioural tank (``settle_beta``)
   * - settling, acquisition
     - settling deck (with ``--acq-phase`` the acquisition deck in phase), pump on the PFD from 20 ns, 1.2 µs, from 0.45 ns at the PFD
     - lock by the rule, settled control and PFD offset
   * - settling, injection
     - settling deck, injection from 20 ns, pump held for the hold, then tracking for 250 ns
     - lock by the rule, detuning at the release and at the end, pull-in time
   * - deck, free running
     - whole deck at the settled acquisition control, 14 ns
     - divider phase, receiver delay and tank crossings at the release
   * - deck, acquisition
     - whole deck at the settled control, pump enabled at 14 ns, divider placed 30 ps ahead of the settled PFD offset, and a twin run placed at the settled offset
     - count per cycle, and the control slope and up less down of the run less those of its twin, over ten cycles
   * - deck, injection, rising and falling states
     - whole deck at the settled tracking control (moved to 1 MHz above 4 GHz when it ends within 0.5 MHz of it), the rising or the falling tank crossing placed on the lock point, injection from 13 ns, and a twin in the rising state with the pump held
     - count per cycle, held voltage, and control slope less the twin's over ten cycles
   * - settling, acquisition, as the sign-off runs it
     - acquisition deck in phase (the sampler runs and the preroll in phase above are always made); ``--acq-4ghz`` runs the 4 GHz settling deck instead
     - lock by the rule, settled control and PFD offset
   * - supply's kick, from the sampler runs
     - the two sampler runs, fitted with a step at every strobe and another at every window from refc's fall to 1.1 ns after it
     - the kick after the reference's falling edge against the tank phase, for the deck in phase (``settle_supply_kick_ps``, ``settle_supply_pull_ps``)
   * - divider delay, from the prerolls
     - the prerolls at the acquisition and injection presets
     - the behavioural divider's delay moved onto the whole deck's tank to fb_i delay for every settling run after them (``settle_divider_shift_ps``)
   * - β, read from both β runs
     - deck β and settling β runs
     - one fit of each run with the lock point's drift, the start's own decay and a ratio for each step's decay (``*_beta_up`` for the early tank, ``*_beta_down`` for the late one, ``*_beta_fit_rms_ps``); β is the mean of the two

With ``--acq-phase`` the settling acquisition runs on the oscillator and divider in phase (benches/behav/settle.spice, risinj_phase), whose equations are in benches/behav/README.md. The sign-off does not use it yet, because it changes verdicts of the bench (design note on the settling acquisition in phase). The behavioural oscillator (benches/behav/settle.spice, risinj_settle) is the real coil model with its centre tap held at the tank's measured common mode, a tanh limiter for the core, and a tuning capacitance computed from a parabola in the control, held on a real capacitor. The divider is four continuous-time latches clocked from the transistor tank_buf's ck_p, with its delay fitted to the whole deck. ref_rx, pulse_gen, the injection switch, tank_buf, cml_buf, the sampler, pfd, cpump, lpf, bias and vt_window are the transistor cells. lock_smp and ref_div4 act on nothing in the loop and are left out, with their clock pins as load.

In the deck injection runs the pump is enabled from the operating point on. In acquisition that lets the PFD slip during the oscillator's start-up (the second tt run below), and enabling it during the run kicks the control by about 100 mV (the first tt run), ten times what the placed error moves it in ten cycles, so the twin run's movement is taken off. The settling run locks injection with the falling crossing on the pulse centre, the state of the first lock, and the deck runs cover both states.

The placed start of each run is measured again in that run (``settle_acq_start_error_ns``, ``settle_inj_start_error_ps``, ``deck_acq_placed_error_ps``, ``deck_inj_a_start_error_ps``), so a placement that misses is seen.

Judging
-------

A run locks when, over its last 50 reference cycles, every cycle holds 16 output cycles, the timing error stays within ±5 ps of its mean, and that mean moves by less than 1 ps between the two halves. The settling injection run must also end with a smaller free-running detuning than it started from, which fails a tracking loop of the wrong sign.

A deck run passes when each of its ten cycles after the preroll of two reference cycles holds exactly 16 output cycles, and its correction has the right sign. In acquisition the divider is placed ahead of its settled offset, so the oscillator leads and both the control slope and the PFD's up less down must be negative. In injection the oscillator is placed above 4 GHz, so the control slope less that of the twin with the pump held must be negative in both states. The control moves by several millivolts in the first 40 ns as the oscillator starts, which is more than tracking moves it in ten cycles, and the twin takes that movement off. The held voltage is printed for both states, and ``deck_inj_held_chopped`` is 1 when it has the same sign in both.

The behavioural tank must answer the transistor injection switch as the real tank does, so the β of the settling deck must lie within 10% of the whole deck's (``settle_beta_error_pct``). The timing error of the β runs is read as the inj bench reads it, from the tank crossings in the nanosecond before each pulse centre, so the pulse's own disturbance is left out, and β comes from the steps in lock rather than from the pull-in. A pull-in read the real oscillator's slow start-up drift as a β of 0.21 at tt, where the steps give 0.53.

``locked`` is 1 only when the β check, both settling runs and the three deck runs hold at that corner.

Pull-in time and the pump hold
------------------------------

The pump is held after injection starts for as long as injection takes to pull in from the midpoint between the two lock states (62.5 ps from the lock point) at the slowest corner. ``python3 benches/lock.py --corner C --pull-in`` adds a run of the settling deck from that start with the injection preset (about 2 MHz above 4 GHz) and the pump held for 320 ns, and prints the time after which the timing error stays within 5 ps of its final value.

.. list-table::
   :header-rows: 1

   * - corner
     - start from the lock point (ps)
     - pull-in (ns)
     - reference cycles
   * - tt
     - 58.6
     - 48
     - 12
   * - ss_hot (commit 4a56940, ``--pull-in-only``)
     - 54.9
     - 120
     - 30
   * - ff_cold
     - not run
     - not run
     - not run

The tt figure is from commit fc16a49, before the injection switch was resized for a β near 0.25. On commit 4a56940, with β of 0.28 on the whole deck and 0.26 on the settling deck at ss_hot, the pull-in from 54.9 ps takes 120 ns, so the hold is 30 reference cycles (120 ns). ff_cold was not measured.

Whole-deck runs
---------------

``make lock-deck CORNER=C`` (``python3 benches/lock_whole.py --corner C``) chooses the band, places the reference and measures β and the lock point from its own runs, then runs acquisition (1 µs from 0.45 ns at the PFD) and injection with tracking (55 ps from the lock point with the falling crossing, pump held for the hold, then 600 ns of tracking) side by side. ``make lock`` is the same run at tt. ``LOCK_WIDTH=1`` runs one ngspice at a time instead of two.

The script prints each part (band choice, free running, β and prerolls, acquisition and injection) with the time of day as it starts, with each run's simulated stop time, and as it ends, with each run's CPU seconds. While a part runs, each running ngspice's last reported time point and its CPU seconds are printed every two minutes, read from its log and from /proc, and a run that is still in its operating point is printed as such. Each run keeps its deck, log and waves in build/run/lock_deck/C/RUN, and the folder holds run.txt (commit, command, corner, start) and lock.png: the control of both runs and the acquisition's error at the PFD against time. The committed doc/figures/lock_tt.png is changed only by ``make lock-figure``, which draws it again from the last tt run without simulating.

Comparison with the model
-------------------------

The lock bench's agreement (loop model manual, the comparison with the deck) reads the acquisition pair's control half a cycle after each reference edge and holds one PFD pulse a cycle only while the divided edge stays on one side of the reference edge over the twelve cycles. The bench checks this for both runs of the pair in the deck and in the model, and the side must also be the same in both. The deck's side is read from the PFD's own pulses (DN's rise less UP's in each cycle), because fb_i's slow edge puts its pin about 30 ps ahead of what the PFD takes at tt (design note on the PFD's skew). When the check fails, the bench prints ``lock bench: no comparison with the model`` with the run, the range of its places and the side that differs, and prints no agree figure, so lock.agree_pct has no value and its row fails.

``make lock-settling`` (``python3 benches/lock_settling.py --corner tt``) compares the whole settling of the last tt run's acquisition with the loop model started from the same state. The model's parameters come from that run's own free-running runs (frequency at three controls), its β run (β and the lag), and the detector, pump and filter measured on the same netlists with the model bench's functions (about 80 CPU s, one ngspice at a time). The deck's phase error at each reference edge is DN's rise less UP's, from the edge nearest the first fb_i edge after the enable to the end of the run. The model starts at that first edge from the deck's error there, its band, and its control and C1 voltage (xlpf.za less xlpf.zb) read half a cycle after the edge for a leading start, whose down pulse is then over, or half a cycle before it for a lagging one. The model's frequency table is taken as 4 GHz at the deck's mean control over its last 50 cycles. The largest difference between the two curves over every cycle is printed as a share of the initial error (``settle_difference_pct``), against the agree row's 20% as the goal, with the curves in build/run/lock_deck/tt/settling/curves.txt and a figure beside them. A slip, fewer than 100 cycles or a start within 10 ps of lock fails the comparison. ``make lock-figure`` draws doc/figures/lock_settling_tt.png again from the curves.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - figure
     - meaning
   * - ``settle_start_error_ps``
     - the deck's error at the PFD at the first edge, where both curves start
   * - ``settle_start_control_mv``, ``settle_start_c1_mv``
     - the control and C1's voltage read for the model's start
   * - ``settle_rest_control_mv``
     - the deck's mean control over its last 50 cycles, the model's rest
   * - ``settle_deck_end_ps``, ``settle_deck_end_ps_per_cycle``
     - the deck's mean error over its last 50 cycles and its movement a cycle there
   * - ``settle_pin_skew_ps``
     - fb_i less refc at their pins, less the error at the PFD, over the last 50 cycles
   * - ``settle_deck_overshoot_ps``, ``settle_model_overshoot_ps``
     - the furthest that each curve passes beyond lock
   * - ``settle_largest_difference_ps``, ``settle_largest_difference_at_ns``
     - the largest difference and its time from the first edge
   * - ``settle_difference_pct``
     - that difference as a share of the initial error

Records
-------

Two-run bench
~~~~~~~~~~~~~

**.ci/run on commit 40e9976** (the sign-off's lock bench at every corner, in a fresh clone with an empty HOME, every other bench sharing the machine; 155.4 CPU minutes, 36.9 minutes wall). The bench carries the amplitude's pull in the behavioural tank and beat runs of eight strobes. At tt every part passes and locked is 1 (band 4, settling β −5.9% from the deck's, the settling acquisition settled after 620 ns, the settling injection tracks from 1.89 to 0.59 MHz). At ss_hot (band 5) every part passes but the settling injection, which tracks from 1.86 to 0.42 MHz but leaves a drift of 1.77 ps over the last 50 cycles against the rule's 1 ps; settling β is +9.5% from the deck's. At ff_cold (band 3) the settling acquisition (drift 1.13 ps) and the settling injection (drift 1.20 ps) miss the same rule, and both deck injection states hold −57 and −56 mV while the control rises at 9.7 and 13.9 mV/µs, the wrong way; settling β is +2.1% from the deck's. The comparison with the model stopped on its precondition at tt and ss_hot and on the pump's block run at ff_cold, so no agree figure was printed. The bench took 1446, 1348 and 1736 CPU s.

**.ci/run on commit f619767** (as above, with other work on the machine in its last ten minutes; 198.5 CPU minutes, 44.9 minutes wall). The bench differs only in its beat runs of sixteen strobes. Every part passed or failed as on 40e9976, and the bench took 1907, 1862 and 2500 CPU s; at ff_cold three whole-deck runs found their operating point only on the sixth start, and both deck injection states held +176 and +154 mV with the control rising at 118 and 137 mV/µs.

**tt, commit b0f90fa, after the short track gate and the chopper's sense** (``signoff sim signoff/risinj.toml lock --corner tt --samples 0 -j 1`` in a clone of that commit, with other runs sharing the machine; 2084 CPU s). Every part passes and locked is 1, so lock_typical is met. Band 4, whole deck 4.0021 GHz, Kvco 130.8 MHz/V, deck β 0.294 with the settling β 2.0% from it. The settling acquisition in phase locks. The settling injection starts 1.89 MHz above 4 GHz and tracks down to 0.64 MHz. The deck acquisition counts 16 in every cycle and corrects the right way, and both deck injection states hold −48.5 and −47.9 mV and correct the right way. The comparison with the model stopped on its precondition, so no agree figure was printed.

**tt, commit 8c994be, the precondition of the comparison** (``python3 benches/lock.py --corner tt --folder build/deck/lockbench --width 1``, a plain run on the circuits of 575794a, other work sharing the machine; 32 minutes wall, 1921 CPU s). Band 4, deck β 0.292, settling β −7.8% against it. The settling acquisition is not locked after 1.2 µs (spread 2.07 ps, drift 1.15 ps, PFD offset 8.19 ps at the pins) and the settling injection tracks away from +1.88 to +2.63 MHz, so locked is 0. The three deck runs pass. The comparison with the model stopped on its precondition: ``AgreementError: run 1: the divided edge leads in one of the deck and the model and lags in the other (deck +10.97 ps, model −31.14 ps)``, so no agree figure was printed. The placed run's fb_i lies 29.8 to 12.1 ps ahead of refc at the pins over the twelve cycles, but the PFD takes it 1.1 to 19.5 ps behind, and the twin's 34 to 60 ps behind, because of the 30 ps that fb_i's slow edge adds (design note on the PFD's skew).

**.ci/run on commits dfa303b and 45773af** (the sign-off's lock bench at every corner, in fresh clones, with every other bench sharing the machine). Both carry the pump with its steered PFD stage, the injection switch for a β near 0.25, the coupled sampler, the 30-cycle hold and 1.2 µs of settling acquisition. 45773af differs only in the start kick of the whole-deck runs (centred at 0.55 V instead of 0.6 V).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - part
     - tt, dfa303b
     - ss_hot, dfa303b
     - tt, 45773af
     - ss_hot, 45773af
   * - band, deck β, settling β against deck
     - 5, 0.283, −6.8%
     - 5, 0.268, −5.1%
     - 5, 0.277, −4.1%
     - 5, 0.281, −8.7%
   * - settling acquisition after 1.2 µs
     - not locked, spread 13.1 ps, drift 14.0 ps
     - not locked, spread 5.3 ps, drift 3.3 ps
     - not locked, spread 4.0 ps, drift 1.8 ps
     - not locked, spread 17.2 ps, drift 15.6 ps
   * - settling injection from +2.0 MHz
     - to 2.75 MHz, tracks away
     - to 2.62 MHz, tracks away
     - to 2.74 MHz, tracks away
     - to 2.66 MHz, tracks away
   * - deck acquisition
     - passes (−298 mV/µs)
     - fails (−438 mV/µs)
     - passes (−317 mV/µs)
     - fails, a cycle slipped (15 to 16 counts)
   * - deck injection, held voltage rising and falling
     - +29, +39 mV, wrong way
     - +180, +181 mV, wrong way
     - +49, +58 mV, wrong way
     - +196, +198 mV, wrong way
   * - CPU total (s)
     - 2118
     - 1936
     - 2433
     - 2240

At ff_cold the bench stopped in its first band runs on both commits: band 2 on dfa303b and band 4 on 45773af failed their operating point in ngspice (design note on the start kick). locked is 0 at every corner. The held voltage has the same sign in both lock states, but it is positive at +2 to +3 MHz, so tracking drives the oscillator away from 4 GHz, towards the balance that the inj bench reads 5 to 7 MHz from zero drift.

**.ci/run on commit 2b04764 under taskset -c 0,1** (a fresh clone with an empty HOME, on two cores, with other runs on the remaining six; 150.0 CPU minutes, 82.5 minutes wall). The lock bench is unchanged from 9d9ca24, and every printed figure of the osc, inj and lock benches at every corner, other than CPU, is the same as in that run. The lock bench took 2138, 2043 and 1918 CPU s, of which the settling acquisition took 883, 874 and 816 s and the settling injection 348, 326 and 259 s.

**.ci/run on commit 9d9ca24** (a fresh clone, every other bench sharing the machine; 178.7 CPU minutes, 38.9 minutes wall). The lock bench is that of 45e08f9 with the acquisition in phase as an option that the sign-off does not use. Every part passed or failed as on 45e08f9, and the settling acquisition (808, 816 and 656 ns), the β agreement (+2.3%, −8.2% and +12.2%) and the deck injection's held voltages (+47 and +54, +128 and +132, +24 and +34 mV at tt, ss_hot and ff_cold) are the same. The bench took 2154, 2020 and 2379 CPU s, of which the settling acquisition took 868, 829 and 920 s and the settling injection 306, 295 and 308 s.

**Settling acquisition in phase against 4 GHz, tt and ss_hot** (plain runs: ``python3 benches/lock.py --corner C --acq-only`` on commit 367b4f2 for the 4 GHz acquisition, and the whole bench with ``--acq-phase`` for the deck in phase, same band, fit and start). Locked 1 and 0 at tt, 1 and 1 at ss_hot; settled in 808 and 816 ns at tt, 816 and 640 ns at ss_hot; settled control −138.9 and −131.9 mV at tt, 105.4 and 120.5 mV at ss_hot; PFD offset 0.84 and 0.69 ps at tt, 15.06 and 19.79 ps at ss_hot; CPU of the acquisition 836 and 198 s at tt, 802 and 190 s at ss_hot, with 122 and 108 s more for the sampler runs and the preroll in phase. In the bench in phase at ss_hot the deck acquisition and the deck injection in the rising state pass, where they fail with the 4 GHz acquisition. The comparison and what was ruled out are in the design note on the settling acquisition in phase, and the sign-off keeps the 4 GHz acquisition.

**.ci/run on commit 45e08f9** (a fresh clone, every other bench sharing the machine; 174.2 CPU minutes, 34.8 minutes wall). The settling runs are back at 1.2 µs from 0.45 ns and 250 ns of tracking, with 12 ns free-running and fit runs.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - part
     - tt
     - ss_hot
     - ff_cold
   * - deck β, settling β against deck
     - 0.277, +2.3%
     - 0.286, −8.2%
     - 0.256, +12.2%, outside ±10%
   * - settling acquisition, 1.2 µs from 0.45 ns
     - locked, settled in 808 ns, spread 0.54 ps, drift 0.08 ps
     - locked, settled in 816 ns, spread 0.17 ps, drift 0.05 ps
     - locked, settled in 656 ns, spread 4.2 ps, drift 0.98 ps
   * - settling injection from about +2 MHz
     - locked, to 2.65 MHz, tracks away
     - not locked, to 2.34 MHz, tracks away
     - not locked, to 2.91 MHz, tracks away
   * - deck acquisition
     - passes
     - fails, a cycle slipped (15 to 16 counts)
     - passes
   * - deck injection, held voltage rising and falling
     - +47, +54 mV at +2.65 MHz, wrong way
     - +128, +132 mV at +2.34 MHz, wrong way
     - +24, +34 mV at +2.91 MHz, wrong way
   * - CPU total (s)
     - 2056
     - 2003
     - 2235

The settling acquisition locks at every corner for the first time. locked is 0 at every corner, from the injection runs (tracking away from 4 GHz), the ss_hot deck acquisition and the ff_cold settling β.

**.ci/run on commits 7a9ccec and b0e23f9** (fresh clones, every other bench sharing the machine). Both carry the ladder of starts and the continuous-time behavioural divider. On 7a9ccec every corner stopped after its free-running run at the settled control, because the deck runs had been released at 10 ns and the placement found two pad edges (design note on the deck release), so it has settling figures only. b0e23f9 released the deck runs at 14 ns again and ran the settling acquisition from 0.42 ns for 1.05 µs and the tracking for 200 ns.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - part
     - tt
     - ss_hot
     - ff_cold
   * - deck β, settling β against deck (7a9ccec)
     - 0.277, −1.2%
     - 0.281, −7.6%
     - 0.239, +12.6%, outside ±10%
   * - settling acquisition, 1.2 µs from 0.45 ns (7a9ccec)
     - locked, settled in 808 ns, spread 0.88 ps, drift 0.39 ps
     - not locked, spread 6.1 ps, drift 3.4 ps
     - locked, settled in 732 ns, spread 0.18 ps, drift 0.17 ps
   * - settling acquisition, 1.05 µs from 0.42 ns (b0e23f9)
     - not locked, settled in 776 ns, spread 2.1 ps, drift 2.6 ps
     - not locked, spread 2.9 ps, drift 3.4 ps
     - locked, settled in 644 ns, spread 0.25 ps, drift 0.23 ps
   * - settling injection from about +2 MHz (7a9ccec, 250 ns of tracking)
     - locked, to 2.71 MHz, tracks away
     - not locked, to 2.35 MHz, tracks away
     - not locked, to 2.94 MHz, tracks away
   * - deck acquisition (b0e23f9)
     - passes
     - fails, a cycle slipped (15 to 16 counts)
     - passes
   * - deck injection, held voltage rising and falling (b0e23f9)
     - +44, +51 mV at +2.58 MHz, wrong way
     - +173, +170 mV at +2.38 MHz, wrong way
     - +89, +90 mV at +2.79 MHz, wrong way
   * - CPU total (s), 7a9ccec without deck runs / b0e23f9
     - 1405 / 1765
     - 1367 / 1674
     - 1543 / 2095

locked is 0 at every corner in both runs. The acquisition now locks at tt and ff_cold when given 1.2 µs. Injection tracks away from 4 GHz at every corner, towards the balance that the sampler's track window sets, and in the deck runs both lock states correct the wrong way. At ff_cold the settling deck's β is 12 to 15% above the whole deck's, whose steps read asymmetric (0.21 up against 0.27 down on 701899c).

**Acquisition alone at tt** (``python3 benches/lock.py --corner tt --acq-only``, plain runs, load about 2). On commit accdd3f, with the continuous-time behavioural divider (design note on the settling acquisition), the settling acquisition locks: settled in 808 ns, spread 0.88 ps, drift 0.39 ps, PFD offset 0.62 ps, control −107 to −144 mV, 830 CPU s. On commit 7c493ad the first version of that divider divided by 8 and the control ran to the rail; with the XSPICE divider (45773af, CI) the run was not locked at 1.2 µs.

**Commit 701899c at ff_cold** (``python3 benches/lock.py --corner ff_cold``, a plain run with the kit's combined models, two helpers' runs sharing the machine, load about 1.5). The blocks are those of 45773af; the decks try their next way of starting when an operating point fails (design note on the start kick). Band 4, free0 and beta_deck needed the second start, and every run got through.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - part
     - ff_cold, 701899c
   * - band, deck β (up, down), settling β against deck
     - 3, 0.239 (0.207, 0.272), +14.9%, outside ±10%
   * - settling acquisition after 1.2 µs
     - locked, settled in 736 ns, spread 0.33 ps, drift 0.08 ps
   * - settling injection from +2.05 MHz
     - to 3.16 MHz, tracks away
   * - deck acquisition
     - passes (−38 mV/µs, up less down −17.5 ps)
   * - deck injection at +3.16 MHz, held voltage rising and falling
     - +104, +110 mV, both states correct (−16 and −19 mV/µs)
   * - CPU total (s)
     - 1945 (settle_acq 754, settle_inj 302, five deck runs 476)

locked is 0, from the settling β and the settling injection. The deck injection runs pass because they start at the detuning where the settling run ended, 3.16 MHz, which lies above the balance that the sampler's track window sets.

**Commit b9fc3c2, every corner** (``python3 benches/lock.py --corner C``, plain runs with the kit's combined models, one corner at a time with three other workers sharing the machine, load about 5). β from reference steps in lock, the band searched from its step, a pump-held twin for the deck injection runs, and 700 ns of settling acquisition. The blocks are those of commit 0836ab9.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - part
     - tt
     - ss_hot
     - ff_cold
   * - band (runs), whole deck, Kvco
     - 5 (3), 4.0100 GHz, 152.6 MHz/V
     - 6 (3), 4.0295 GHz, 157.9 MHz/V
     - 3 (4), 3.9747 GHz, 141.0 MHz/V
   * - β deck at zero control (up, down)
     - 0.531 (0.542, 0.520)
     - 0.429 (0.447, 0.410)
     - 0.574 (0.577, 0.572)
   * - β settling, against deck
     - 0.586, +10.4%, fails
     - 0.447, +4.2%
     - 0.631, +9.8%
   * - settling acquisition from −0.45 ns
     - locked, settled at 316 ns, spread 0.04 ps
     - not locked, spread 3.3 ps, drift 2.4 ps, the control still creeping 28 mV/µs at 700 ns
     - not locked, spread 7.2 ps, drift 6.6 ps, the control still rising from 140 to 184 mV between 180 and 700 ns
   * - settling injection (+2.0 MHz)
     - locked, detuning 2.00 to 2.08 MHz, fails (tracks away)
     - locked, detuning 1.98 to 1.38 MHz
     - locked, detuning 2.01 to 1.24 MHz
   * - deck acquisition (placed error, up less down, control)
     - −32.6 ps, −14.0 ps, −38.2 mV/µs, 16 counts
     - −34.2 ps, −25.5 ps, −207.7 mV/µs, 16 counts
     - −20.4 ps, −16.0 ps, −30.2 mV/µs, 16 counts
   * - deck injection, held voltage rising and falling state
     - −4.7 and −2.0 mV
     - +47.2 and −52.2 mV
     - −127.1 and −123.1 mV
   * - deck injection, control less twin, rising and falling
     - +2.5 (fails) and −3.1 mV/µs
     - +7.5 (fails) and −30.3 mV/µs
     - −25.6 and −33.6 mV/µs
   * - CPU (s): settling acquisition, settling injection, total
     - 445, 246, 1428
     - 416, 218, 1319
     - 381, 226, 1327
   * - locked
     - 0
     - 0
     - 0

At tt the oscillator sits near the detector's null on the injected tank at +2 MHz, so the held voltage is a few millivolts and tracking barely moves (the detector's offset on the injected tank, listed with the spur). At ss_hot the rising state still had the wrong polarity on these blocks (design note on the polarity latch). At ss_hot and ff_cold the acquisition settles with a slow tail, the error and the control still moving at 700 ns with a time constant of roughly 200 ns, which 700 ns does not cover. The ff_cold settling acquisition deck of that run, rerun to 1.22 µs, holds the lock rule when judged at 1.22 µs (spread 1.33 ps, drift 0.38 ps) and not when judged at 0.8, 0.9, 1.0 or 1.1 µs, so the run is now 1.2 µs long at every corner.

**Commit 2b77001, tt and ss_hot** (``python3 benches/lock.py --corner C``, the bench of commit cbfb320 with 1.2 µs of settling acquisition and a 12-cycle hold, the sampler coupled onto a fixed level and the polarity capture on a delayed trk, the pump and the injection switch not yet changed; both corners side by side with two other workers sharing the machine).

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - part
     - tt
     - ss_hot
   * - band, deck β, settling β against deck
     - 5, 0.543, +11.4% (fails)
     - 6, 0.436, +5.8%
   * - settling acquisition
     - not locked, spread 17.5 ps, drift 18.2 ps, the control wandering between −51 and +5 mV to the end
     - locked, spread 0.39 ps, drift 0.05 ps
   * - settling injection (+2.0 MHz)
     - detuning 2.00 to 2.38 MHz, fails (tracks away)
     - detuning 1.98 to 2.77 MHz, fails (tracks away)
   * - deck acquisition, control
     - −308.3 mV/µs, passes
     - −20.9 mV/µs, passes
   * - deck injection, held voltage rising and falling
     - +2.9 and +15.4 mV
     - +92.5 and +100.0 mV
   * - deck injection, control less twin, rising and falling
     - +3.4 and +2.2 mV/µs, both fail
     - +20.2 and +21.7 mV/µs, both fail
   * - CPU total (s)
     - 1730
     - 1634

The held voltage now has the same sign in both lock states at both corners, so the polarity holds at ss_hot. It is positive at +1.4 to +2 MHz of detuning, so tracking drives the oscillator further from 4 GHz. That is the balance point 4 to 6 MHz from zero drift that the inj bench reads on the injected tank, set by the sampler's track window (design note on the held voltage on the injected tank). The acquisition at tt did not settle, with the loop near zero control; the cause was not looked into, and the PFD stage was replaced after this run.

Earlier versions
~~~~~~~~~~~~~~~~

Each record gives the commit of the bench, the run and its figures. CPU time is user plus system time of ngspice, with other jobs sharing the machine (load of about 12 on 8 cores).

**tt, commit fc16a49** (``python3 benches/lock.py --corner tt --pull-in``, plain run with the kit's combined models). The settling injection run locked with the rising crossing on the pulse centre and the hold at 40 cycles, and the deck injection runs were enabled two cycles after injection.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - part
     - figures
     - result
   * - band choice, whole deck
     - band 4 at 3.9991 GHz, Kvco 146.9 MHz/V, swing 0.869 V
     -
   * - β
     - deck 0.115, settling 0.172 (+49%)
     - fails the 10% agreement
   * - behavioural fit at the presets
     - −0.33 and −0.34 MHz, swing 0.882 V against 0.869, tank to fb_i 7.8 ps against 2.1
     -
   * - settling, acquisition (−0.45 ns at the PFD, 700 ns)
     - spread 11.5 ps, drift 11.5 ps, PFD offset still falling (72 to 16 ps from 220 to 700 ns)
     - not locked
   * - settling, injection (51.7 ps from lock, +2.0 MHz, rising crossing)
     - locked at 60 ns, spread 0.32 ps, drift 0.24 ps, detuning 2.00 to 2.67 MHz
     - fails, tracking of the wrong sign
   * - pull-in from the midpoint (58.6 ps), pump held
     - 48 ns, 12 cycles
     -
   * - deck, acquisition (placed 34 ps ahead of the settled offset)
     - 16 counts in every cycle, up less down +13.5 ps, control +1164 mV/µs after the enable kick
     - fails, the kick swamps the correction
   * - deck, injection, rising crossing (+3.67 MHz)
     - counts 16 to 17, held +208 mV, control +60.7 mV/µs, error −3.0 to −25.5 ps
     - fails, wrong sign and a slip
   * - deck, injection, falling crossing (+3.67 MHz)
     - 16 counts in every cycle, held −206 mV, control −39.0 mV/µs
     - passes
   * - CPU (s)
     - bands 257, free running 183, deck β 197, fit 96, prerolls 79, settling β 81, settling acquisition 1096, settling injection 730, pull-in 546, deck free 57, deck acquisition 241, deck injection 241 and 235, total 4037
     - over the 30 minutes a corner

**tt, commit badd36b** (``python3 benches/lock.py --corner tt``). Settling injection with the falling crossing, hold 12 cycles, tracking 300 ns, deck runs with the pump on from the operating point.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - part
     - figures
     - result
   * - β
     - deck 0.115, settling 0.172 (+49%)
     - fails the 10% agreement
   * - settling, acquisition (−0.45 ns at the PFD, 700 ns)
     - spread 9.9 ps, drift 9.7 ps, PFD offset 17.2 ps
     - not locked
   * - settling, injection (47.4 ps from lock, +2.0 MHz, falling crossing)
     - pulled in within 48 ns, spread 2.67 ps, drift 2.53 ps, detuning 2.00 to 1.61 MHz
     - tracks with the right sign, not locked by the drift rule after 300 ns of tracking
   * - deck, acquisition, pump on from the start
     - counts 15 to 16, placed error 1129 ps (a slip during start-up)
     - fails
   * - deck, injection, rising crossing (+1.61 MHz)
     - 16 counts in every cycle, held +133 mV, control +19.9 mV/µs, error −1.1 to −11.4 ps
     - fails, wrong sign
   * - deck, injection, falling crossing (+1.61 MHz)
     - 16 counts in every cycle, held −131 mV, control −54.5 mV/µs, error −1.0 to −9.4 ps
     - passes
   * - CPU (s)
     - bands 264, free running 172, deck β 192, fit 97, prerolls 80, settling β 88, settling acquisition 1176, settling injection 607, deck free 70, deck acquisition 255, deck injection 254 and 218, total 3525
     - over the 30 minutes a corner
   * - locked
     - 0
     -

The held voltage has opposite signs in the two states, so the chopper does not follow the state and the rising state tracks away from lock (design note on tracking of the wrong sign). After this run the tracking time was raised to 500 ns, the deck acquisition given its twin run and the pump enabled at 14 ns, and β read over 20 cycles. That version has not been run.

**ss_hot, commit ede9d7a** (``python3 benches/lock.py --corner ss_hot --width 1 --fit-only``, stopped after the fit by design). Band 6 is nearest 4 GHz at 3.9720 GHz (27.9 MHz below it), with Kvco 124.7 MHz/V, swing 0.842 V, tank common mode 0.742 V, tank to fb_i 149.6 ps and the pulse centre 625.3 ps after the pad edge. The deck β run from the pulse centre did not settle in 12 cycles: the error moved steadily from −9.8 to −45.7 ps, 3.6 ps a cycle at the end, so the lock point lies more than 50 ps before the pulse centre. A second run on commit 949c7a9, with β over 20 cycles, gave the same band and free-running figures and stopped at the deck β run. The error moved from −9.8 to −62.8 ps at about 3.5 ps a cycle and passed the midpoint into the other state, so no β can be read from that start (the bench stopped there on the quarter-period bound, since widened by 5% for a tank 0.7% slow). Injection at ss_hot does not hold the tank at zero detuning from the pulse centre, and the cause is not known yet. CPU 702 s and 692 s.

**ff_cold, commit ede9d7a** (``python3 benches/lock.py --corner ff_cold --width 1 --fit-only``, stopped after the fit by design). Band 1 is nearest 4 GHz at 4.0057 GHz, with Kvco 134.6 MHz/V, swing 0.939 V, tank common mode 0.607 V, tank to fb_i 149.3 ps and the pulse centre 391.3 ps after the pad edge. The deck β is 0.547 with the lock point 12.6 ps before the pulse centre (12 cycles). CPU 780 s for the bands, free running, deck β and fit.

**tt, commit 5c41c6a on the merged blocks** (``signoff sim signoff/risinj.toml lock --corner tt``: the 7.5 nH tank, the sampler with its transmission-gate polarity latch, the pump unchanged). Band 5 at 4.0109 GHz, whole deck 4.0100 GHz, Kvco 152.6 MHz/V, swing 0.895 V, tank common mode 0.536 V. Deck β 0.213 with the lock point 477.7 ps after the pad edge. The behavioural fit missed by −22.3 and −22.1 MHz at the two presets with a swing of 1.83 V, because the settling deck still computed its tuning capacitance for a 2.5 nH coil, and the settling β run then found no step above 0.05 ps and stopped the bench (PlacementError). CPU 1009 s to that point. The inductance is now passed to the settling deck (commit 14f5fe0); that version was started at tt and stopped during its band runs, so it has no record here.

Whole-deck runs
~~~~~~~~~~~~~~~

**make lock on commit b356382** (a clone of that commit, two ngspice at once, with CI's sign-off run sharing the machine; 25 minutes wall, 2313 CPU s). Both runs lock, so ``locked = 1``. Band 4, whole deck 4.0021 GHz at zero control, deck β 0.294. The acquisition from −0.454 ns at the pins settles in 608 ns (spread 0.16 ps, drift 0.08 ps, control −4.9 to −18.0 mV, 1.15 CPU s a simulated ns). Injection starts 39.0 ps from its lock point and 2.26 MHz above 4 GHz, pulls in within 128 ns, and tracking brings the detuning between pulses down to 0.61 MHz (control +2.4 to −10.9 mV; spread 0.44 ps, drift 0.43 ps). ``make lock-settling`` on the same run compares the acquisition with the loop model: from −424.2 ps at the PFD the largest difference is 34.6 ps at 48 ns, 8.2% of the initial error, against 20% (deck overshoot 90.6 ps, model 73.7 ps). doc/figures/lock_tt.png and lock_settling_tt.png were drawn from this run by ``make lock-figure``. The whole-deck runs at ss_hot and ff_cold were not repeated on these cells.

**ss_hot and ff_cold, commit bda1a9e** (``make lock-deck CORNER=C LOCK_WIDTH=1``, the two corners side by side, one ngspice each, other work sharing the machine; 41.3 and 51.3 minutes wall). The script printed its progress throughout, and both ran through to their verdict. At ff_cold band 5's operating point failed Newton, gmin and source stepping and then took 393 CPU s in ngspice's transient operating point, which converged.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - part
     - ss_hot
     - ff_cold
   * - band (runs), whole deck at zero control, Kvco, swing
     - 5 (3), 3.9751 GHz, 133.2 MHz/V, 0.838 V
     - 3 (4), 3.9920 GHz, 136.5 MHz/V, 0.926 V
   * - deck β (up, down), lock point after the pad edge
     - 0.298 (0.163, 0.434), 601.7 ps
     - 0.256 (0.200, 0.312), 376.9 ps
   * - acquisition from −0.45 ns at the pins, 1 µs
     - not locked: spread 1.60 ps, drift 1.54 ps, control 184.9 to 137.1 mV
     - locked, settled in 620 ns, spread 0.59 ps, drift 0.41 ps
   * - injection with tracking from about +2.2 MHz
     - not locked (spread 132.9 ps, drift 97.6 ps), started 46.4 ps from the lock point, tracked away to +3.63 MHz
     - not locked (spread 83.3 ps, drift 39.3 ps), started 45.4 ps from the lock point, tracked away to +3.35 MHz
   * - locked
     - 0
     - 0
   * - CPU (s)
     - 2436: acquisition 1297, injection 817, β 138
     - 3040: acquisition 1322, injection 933, β 135, bands 465 (band 5 alone 393)

The pins' skew of fb_i against what the PFD takes is −45.3 ps at ss_hot and −21.7 ps at ff_cold (``make lock-settling`` on these runs, below). The same commands on commit 8c994be, again side by side, gave every printed figure other than CPU as above and ran through in 34.0 and 44.6 minutes wall, with 2035 and 2668 CPU s (band 5 at ff_cold 341 s in its transient operating point).

**tt, commit 995eb4f** (``python3 benches/lock_whole.py --corner tt --folder build/deck/tt_r1``, the circuits and script of 575794a with C1's nodes saved in the acquisition run, other work sharing the machine; 27.7 minutes wall). Every figure is that of the fresh clone's ``make lock`` below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - part
     - tt, 995eb4f
   * - band (runs), whole deck at zero control, Kvco, swing
     - 4 (3), 3.9780 GHz, 126.9 MHz/V, 0.895 V
   * - deck β (up, down), lock point after the pad edge
     - 0.281 (0.247, 0.316), 481.3 ps
   * - acquisition from −0.451 ns at the pins, 1 µs
     - not locked: spread 4.03 ps, drift 3.76 ps, control 180.3 to 159.2 mV
   * - injection with tracking from +2.23 MHz
     - locked (spread 1.00 ps, drift 0.99 ps), started 39.9 ps from the lock point where 55 ps was placed, pull-in 152 ns, but tracked away to +3.22 MHz
   * - locked
     - 0
   * - CPU (s)
     - 2785 in all: acquisition 1427 (1.40 a simulated ns), injection 1025 (1.38), β 119, bands 87, free running 63, prerolls 64

doc/figures/lock_tt.png is drawn from this run. The acquisition's tail is in the design note on the settling acquisition, and the injection's tracking away from 4 GHz is the sampler's pull (design note on the held voltage on the injected tank).

**make lock LOCK_WIDTH=1 on commit 8ffd8e6** (one ngspice, beside the lock bench run at tt; 38.8 minutes wall, 2311 CPU s). It printed 39 lines of progress as it ran, gave every figure of the tt run on 995eb4f above, and left its figure in build/run/lock_deck/tt/lock.png with doc/figures unchanged.

**Settling comparison at tt** (``python3 benches/lock_settling.py --corner tt --folder build/deck/tt_r1`` on commit ddee022, on the acquisition of the run on 995eb4f above, and ``python3 benches/lock_settling.py --corner C`` on ddee022 on the ss_hot and ff_cold runs of bda1a9e; the loop model against the schematic deck, with about 80 CPU s of block runs each).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - tt, 995eb4f
     - ss_hot, bda1a9e
     - ff_cold, bda1a9e
   * - initial error at the PFD
     - −422.9 ps
     - −408.5 ps
     - −434.8 ps
   * - start control, C1's voltage, rest control
     - 143.5, 181.7, 158.2 mV
     - 146.4, 190.1, 137.6 mV
     - 30.7, 67.0, 61.5 mV
   * - overshoot, deck and model
     - 99.4 and 58.9 ps
     - 79.2 and 5.4 ps
     - 101.7 and 97.8 ps
   * - deck's mean error and movement over its last 50 cycles
     - −0.83 ps, +0.15 ps a cycle
     - +1.28 ps, +0.06 ps a cycle
     - +1.65 ps, −0.02 ps a cycle
   * - largest difference (time from the first edge)
     - 68.3 ps (144 ns)
     - 87.6 ps (136 ns)
     - 25.4 ps (40 ns)
   * - ``settle_difference_pct`` (goal 20)
     - 16.1
     - 21.4
     - 5.8

doc/figures/lock_settling_tt.png shows both curves at tt. The deck reaches lock sooner than the model and overshoots further at tt and ss_hot (design note on the model against the whole deck over the settling).

**make lock in a fresh clone of commit 575794a** (before this script printed its progress). It took 23 minutes wall and printed nothing for the first twenty of them, then printed ``locked = 0``: the acquisition drifted 3.76 ps over the last 200 ns of its microsecond, and injection tracked away from +2.23 to +3.22 MHz. It copied its figure over doc/figures/lock_tt.png.

**Commit a4fc8a6, every corner** (``make lock-deck CORNER=C``, merged blocks, the three corners side by side, with the crossings and other benches sharing the machine).

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - corner
     - result
   * - ss_hot
     - band 6 at 4.0279 GHz, whole deck 4.0295 GHz, Kvco 157.9 MHz/V, swing 0.858 V, tank to fb_i 156.6 ps. The β run from the pulse centre stopped the script (PlacementError: the steps change sign, so the error does not settle monotonically), so neither acquisition nor injection was run. CPU 761 s.
   * - ff_cold
     - band 3 at 3.9761 GHz, whole deck 3.9747 GHz, Kvco 141.0 MHz/V, swing 0.943 V, tank common mode 0.507 V. The preroll at the acquisition preset stopped in ngspice at its first steps (singular matrix at a varactor node of tank_tune, then "out of range for cosh"), so neither run was made. CPU 494 s.
   * - tt
     - locked in both runs. Band 5, whole deck 4.0100 GHz, Kvco 152.6 MHz/V, deck β 0.213. Acquisition from −0.454 ns at the PFD: settled in 520 ns, spread 1.59 ps, drift 0.16 ps. Injection with tracking: placed for 55 ps from the lock point but measured 16.1 ps at its start, pulled in within 8 ns, spread 0.03 ps, drift 0.03 ps, detuning 2.25 to 2.20 MHz. CPU 5439 s in all (acquisition 2.68 and injection 2.82 CPU s per simulated ns).

