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
     - whole deck, free running, each of the eight bands at zero control, 6 ns
     - the band nearest 4 GHz (``band``)
   * - free running
     - whole deck in that band at −0.4, 0 and +0.4 V of control, 14 ns
     - f against control, tank swing and common mode, ck_p to fb_i and tank to fb_i delays, pulse centre (fall of trk) and the lag of the pad crossing behind the source
   * - deck β
     - whole deck at zero control, pump held, reference at 16 free-running periods, injection from the pulse centre, 12 cycles
     - β and the lock point of the real oscillator (``deck_beta``)
   * - behavioural fit
     - settling deck at the three controls, from a first guess, 14 ns
     - the tuning expression, limiter current and divider delay that match the whole deck
   * - prerolls
     - settling deck free running at the acquisition and injection presets, 20 ns
     - the phase of the behavioural tank and divider at the release, and the fit check at both presets
   * - settling β
     - as deck β, on the settling deck at the injection preset
     - β and the lock point of the behavioural tank (``settle_beta``)
   * - settling, acquisition
     - settling deck, pump on the PFD from 20 ns, 700 ns
     - lock by the rule, settled control and PFD offset
   * - settling, injection
     - settling deck, injection from 20 ns, pump held for the hold, then tracking for 300 ns
     - lock by the rule, detuning at the release and at the end, pull-in time
   * - deck, free running
     - whole deck at the settled acquisition control, 14 ns
     - divider phase, receiver delay and tank crossings at the release
   * - deck, acquisition
     - whole deck at the settled control, divider placed 30 ps ahead of the settled PFD offset, pump on at 14 ns
     - count per cycle, control slope and up less down over ten cycles
   * - deck, injection, states a and b
     - whole deck at the settled tracking control moved by +1 MHz, the rising (a) or falling (b) tank crossing placed on the lock point, pump held two cycles, then tracking
     - count per cycle, held voltage and control slope over ten cycles

The behavioural oscillator (benches/behav/settle.spice) is the real coil model with its centre tap held at the tank's measured common mode, a tanh limiter for the core, and a tuning capacitance computed from a parabola in the control, held on a real capacitor. The divider is an XSPICE divide-by-16 clocked from the transistor tank_buf's ck_p, with its delay fitted to the whole deck. ref_rx, pulse_gen, the injection switch, tank_buf, cml_buf, the sampler, pfd, cpump, lpf, bias and vt_window are the transistor cells. lock_smp and ref_div4 act on nothing in the loop and are left out, with their clock pins as load.

The placed start of each run is measured again in that run (``settle_acq_start_error_ns``, ``settle_inj_start_error_ps``, ``deck_acq_placed_error_ps``, ``deck_inj_a_start_error_ps``), so a placement that misses is seen.

Judging
-------

A run locks when, over its last 50 reference cycles, every cycle holds 16 output cycles, the timing error stays within ±5 ps of its mean, and that mean moves by less than 1 ps between the two halves. The settling injection run must also end with a smaller free-running detuning than it started from, which fails a tracking loop of the wrong sign.

A deck run passes when each of its ten cycles after the preroll of two reference cycles holds exactly 16 output cycles, and its correction has the right sign. In acquisition the divider is placed ahead of its settled offset, so the oscillator leads and both the control slope and the PFD's up less down must be negative. In injection the oscillator is placed above 4 GHz, so the control slope must be negative in both states. The held voltage is printed for both states, and ``deck_inj_held_chopped`` is 1 when it has the same sign in both.

``locked`` is 1 only when both settling runs, the three deck runs and the β check hold at that corner.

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
     - pending
     - pending
     - pending

Records
-------

Two-run bench
~~~~~~~~~~~~~

Whole-deck runs
~~~~~~~~~~~~~~~
