Tuning network bench
====================

The tuning network (tank_tune) is judged on its own by signoff/tank_tune.toml, a configuration of kind analog that includes the locked signoff/tank_tune.limits.toml. Its one row, tune_overlap, asks for at least 10% band overlap at the search-window edges at tt, ss_hot and ff_cold, on the extracted layout.

Configuration
-------------

Only tank_tune is listed in ``[library]``, with its layout in build/layout/tank_tune.gds (``make layout``), its schematic netlist in build/xschem/tank_tune.spice and capacitance-only extraction. The rest of the tank is not drawn yet, so it comes from the schematic netlists through ``[spice] include`` (vco_core, bias, inj_switch, tank_buf, cml_buf and sampler), which puts them in the header that every simulation reads. Listing them as cells would ask for their layouts. The coil is spice/coil.spice and the oscillator's wiring spice/osc.spice, both included by the bench.

Bench
-----

benches/tune.py is a command bench on tank_tune. It builds the oscillator deck as the osc bench does (the same loads from ``osc.loads``, the same control and band sources through their source resistance), with the bias cell driving the core's vbp as in the macro. An AC current of 1 A is applied across tank_p and tank_n, and the differential impedance is swept from 3 to 5 GHz in 2 MHz steps at the operating point, with the cross-coupled pair biased. The resonance is the frequency where the reactance turns from inductive to capacitive, interpolated between points, and the size of the real part must peak within 5% of it. The pair's negative conductance exceeds the tank's loss (about −440 Ω at resonance at tt), so the magnitude peak is broad and the reactance zero is the sharper reading.

Every band code 0 to 7 is run at vtune_p − vcm of −0.30, −0.13, 0, +0.13 and +0.30 V (the tracking limit and the search window of model/risinj/tuning.py, vcm taken as vdd/2 as in the osc bench). The table goes through ``risinj.tuning.summarize``, so the overlap has the osc bench's definition.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - overlap_min_pct
     - smallest overlap of adjacent bands at the search-window edges, as a share of their step
   * - step_mhz
     - step between the centres of that pair at zero control
   * - fine_mhz
     - reach of that pair toward each other over the search window, so the overlap is (fine − step) / step
   * - pair_low_band, pair_high_band
     - the band codes of that pair
   * - cover_low_ghz, cover_high_ghz, f_center_ghz, kvco_mhz_per_v
     - as in the osc bench, from the small-signal table
   * - cpu_s
     - CPU time of the bench's ngspice run

A run of 40 sweeps takes 22 to 32 CPU seconds a corner. The tests are in tests/test_tune.py.

Results
-------

The figures come from ``signoff run signoff/tank_tune.toml`` on commit bb9d7d6 (extracted layout).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - overlap_min_pct
     - 52.35
     - 15.47
     - 170.3
   * - step_mhz and fine_mhz
     - 52.6 and 80.1
     - 53.2 and 61.4
     - 46.6 and 126.0
   * - worst pair
     - 3 and 4
     - 1 and 2
     - 3 and 4
   * - kvco_mhz_per_v
     - 156.6
     - 134.2
     - 246.0
   * - cover_low_ghz to cover_high_ghz
     - 3.725 to 4.252
     - 3.708 to 4.299
     - 3.758 to 4.246

ss_hot is the corner that sets the bank's step, because the varactors' C–V curve moves there and the search window sits off its steepest part. Every pair at ss_hot overlaps by 15.5 to 20.2%, and its steps rise smoothly from 50.3 to 66.7 MHz with frequency.

Against the oscillator bench
----------------------------

The oscillator bench on the same extracted block reads OSC_OVERLAP. The large swing averages the varactors' capacitance over a wide part of their C–V curve, while this bench takes the slope at the bias point only.
