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

The schematic figures come from ``signoff sim signoff/tank_tune.toml tune --corner C --samples 0 -j 1 --out build/tune/C --schematic`` on the cells of commit 1a1b1b9, the extracted ones from ``signoff run signoff/tank_tune.toml`` on the layout of the same commit.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - overlap_min_pct, extracted layout
     - 15.13
     - −17.99
     - 100.6
   * - step_mhz and fine_mhz, extracted layout
     - 53.6 and 61.7
     - 60.0 and 49.2
     - 47.2 and 94.6
   * - worst pair, extracted layout
     - 3 and 4
     - 3 and 4
     - 3 and 4
   * - kvco_mhz_per_v, extracted layout
     - 123.1
     - 105.1
     - 188.0
   * - overlap_min_pct, schematic
     - 37.55
     - −0.64
     - no band reaches 4.0 GHz
   * - step_mhz and fine_mhz, schematic
     - 69.7 and 95.9
     - 67.6 and 67.1
     -

The row misses at ss_hot on the extracted layout (design note on the tuning overlap at ss_hot). The schematic no longer stands for the tank alone, because C5 was reduced by the differential wiring that the extraction adds. That is why every schematic band at ff_cold lies above 4.0 GHz.

Against the oscillator bench
----------------------------

``signoff sim signoff/risinj.toml osc --corner tt --samples 0 -j 1`` on the same schematic netlists gives overlap_min_pct 28.05 at tt, for the same pair of bands 3 and 4, against 37.55 from this bench. The small-signal band centres lie 0.8 to 1.1% above the transient ones, and the step of the pair is 69.7 against 65.2 MHz, but the fine reach is 95.9 against 83.5 MHz. The large swing (0.84 V differential peak) averages the varactors' capacitance over a wide part of their C–V curve, which flattens the tuning, and the small-signal reading takes the slope at the bias point only. The small-signal overlap therefore reads about 9.5 points high at tt. The osc bench gave 20.33 on the schematic before C5 was reduced, which is not comparable.
