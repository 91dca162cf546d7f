Loop model
==========

The loop model (model/risinj/loop.py) is a time-step model of the whole macro around its control pins. It steps once per reference cycle, and once per output cycle where output edges matter. Its parameters are measured at each corner on the transistor cells by benches/model.py, which then runs the model for the specification's model rows. The logic's cocotb bench closes its loops around the same model, and the noise budget takes its injection and tracking transfers from it.

Every figure in this manual comes from the model, with parameters measured on the schematic netlists, unless it says otherwise. The macro's benches simulate tank_tune's schematic, not its drawn layout.

Equations
---------

Time is counted in reference cycles n of T = 4 ns. The tank's timing error e is its zero crossing less the injection pulse's centre (s, positive when the tank is late). It is kept against the nearest of the two lock states, 125 ps apart, so that it lies within ±62.5 ps, and the lock state k counts half output periods. pol is k mod 2, so it changes on every half-cycle slip.

**Injection.** With inj_en high, each pulse maps the error before it onto the error after it through the correction curve C measured on the real tank:

   e⁺ₙ = C(eₙ),   β = 1 − C′(0)

**Drift between pulses.** The tank then runs at the table's frequency f between strobes, and every strobe of the sampler, which runs in every mode, delays it by δ. With injection on, the switch's pull p adds to that:

   eₙ₊₁ = e⁺ₙ − (f̄ₙ − F)·T/F + δ + p·inj_en,   F = 4 GHz

f̄ₙ is the mean frequency over the cycle, f(band, v, θ) + detuning_hz, with v = vtune_p − vtune_n and θ the temperature. The table is a cubic in v for each band, linear between −40, 27 and 125 °C.

**Detector and tracking pump.** The sampler holds the tank at the pulse centre, and the chopper flips the held voltage by pol, so the voltage on the pump's input is the same function of e in both lock states:

   vₙ = A·sin(2πF·(eₙ − e_off)),   A = abs(S) / (2πF)

S is the detector's slope and e_off its offset, both from the detector bench. In track (mode_trk and pump_en high) the pump drives gm(gm_sel)·vₙ into the filter for the whole cycle, with the sign that makes the loop's feedback negative. The model takes the magnitudes of S and gm and sets that sign from Kvco alone, so a tracking loop of the wrong sign on the transistors does not show in its rows (design review, M1).

**PFD pump.** In acquisition (mode_trk low, pump_en high) the PFD's UP is set by the reference edge and its DN by the divided edge, where the oscillator's phase passes a multiple of 16 cycles, and both reset when both are set. The pump drives +I_cp while UP is set and −I_cp while DN is set. Within each stretch of constant current the filter is solved exactly, and the phase is integrated with the frequency taken as linear in v about the stretch's start.

**Filter.** The floating filter between vtune_p and vtune_n is R in series with C1, with C2 across. With q = C1·v₁ + C2·v the charge and u = v − v₁:

   dq/dt = I,   du/dt = I/C2 − u/τ,   τ = R·C1·C2/(C1 + C2),   v = (q + C1·u)/(C1 + C2)

lf_preset puts both controls at vcm (v = 0), and pump_en low holds them.

**Status.** vt_window's comparators act on vtune_p − vcm = v/2: vt_hi and vt_lo outside ±0.13 V, trk_hi and trk_lo outside ±0.30 V. lock_smp is fb_q taken at the reference edge, which is 1 while the divided phase lies within a quarter of a divided period of the reference edge, as it does in PLL lock.

**Output edges.** In the handover the model keeps, for each reference cycle, the 32 half periods of the output: 125 ps·F/f̄ each, and the one that holds the pulse shortened by the pulse's jump eₙ − e⁺ₙ.

Small-signal loops
------------------

The tracking loop's open-loop gain, with z = e^{j2πfT}, is

   L(f) = G·Kvco·Z(f)·β/(z − (1 − β))·(1 − z⁻¹)/(j2πfT),   G = gm·A·2πT/β

where Z is the filter's impedance. The injection term passes a detuning to the held error (it is 1 at low frequency) and the last term is the pump's hold over a cycle. The PLL's is

   L(f) = I_cp·Kvco·Z(f)/(16·j2πf)·e^{−jπfT}

with the PFD's sampling as half a cycle of delay. Each crossover is where the magnitude of L is 1, and the phase margin is 180° plus the phase of L there.

Parameters
----------

LoopParams holds the parameters of one corner. ``LoopParams.load(path)`` and ``params.save(path)`` read and write them as TOML in SI units. A missing, unknown or garbled field raises ValueError.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - field
     - meaning
     - measured by benches/model.py on
   * - temperatures, bands, controls, frequency
     - free-running frequency between strobes by temperature, band and v
     - every band at zero control at the corner's temperature, the band nearest 4 GHz at seven controls there and at −0.26, 0 and +0.26 V at the other two temperatures; 7 ns runs of the oscillator with its loop loads, the bias cell, ref_rx, pulse_gen and the sampler (the detector bench's oscillator deck), read from 2.5 ns with the strobe's step fitted out. The other entries follow from the tank's capacitance, and the table is set by the injection run's settled frequency (design note on the model's tuning table)
   * - strobe_delay
     - δ, the tank's delay at a strobe, averaged over the tank's phase
     - the mean step at the strobe in the 20 free-running runs
   * - curve_before, curve_after, beta
     - C and β
     - one injection run on the real tank (the injection bench's deck with the control about vcm), 26 cycles: the first pulse about 48 ps late, then reference steps 65 ps later and 35 ps earlier. The error before each pulse and the drift between pulses give the jump of each pulse, fitted by a constant and two harmonics of sine and cosine in the lock state
   * - switch_pull
     - p, the lag a cycle that the pulse and strobe add in lock beyond δ
     - the fit's constant less δ
   * - detector_slope, detector_offset
     - S and e_off
     - the detector bench's deck (det.deck), at the swing and common mode of the free-running run at zero control, with the pump's DC sweep run from zero out to −0.16 V and to +0.16 V, each point from its neighbour, since only the gain about the three held voltages is read and a sweep from one end can fall onto ngspice's slow transient operating point
   * - track_gm
     - gm at gm_sel 0 to 3
     - the detector bench's pump current per held volt at gm_sel 01, and the pump bench's deck at ±20 mV about the held common mode for the ratios of the other codes
   * - pfd_current
     - I_cp
     - the pump bench's deck at ±250 ps of feedback lag, zero control, averaged over two reference cycles after one (the pump bench averages six after two, which reads 0.3 to 0.5% higher)
   * - filter_r, filter_c1, filter_c2, vcm
     - R, C1, C2 and vcm
     - an AC run of lpf with the bias cell, 10 kHz to 100 MHz, and its operating point
   * - search_window, track_limit
     - 0.13 V and 0.30 V on vtune_p against vcm
     - vt_window's design values

Python interface
----------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - name
     - use
   * - ``Pins``
     - the macro's control inputs: en, band (0 to 7), lf_preset, pump_en, mode_trk, inj_en, gm_sel (0 to 3)
   * - ``Status``
     - the status outputs: vt_hi, vt_lo, trk_hi, trk_lo, lock_smp, pol
   * - ``Loop(params, temperature=27.0)``
     - the model; ``step(pins)`` advances one clk_ctrl cycle (four reference cycles) and returns the Status at its end
   * - ``Loop.temperature``, ``Loop.detuning_hz``
     - may change between steps, for ramps and for a detuned oscillator
   * - ``Loop.track(cycles, band, gm_sel, temperature)``
     - the same equations in track, written out for long runs (the ramp)

Model bench
-----------

benches/model.py is a command bench of the sign-off with every block in its cell list. It measures the parameters through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes them to $SIGNOFF_DIR/params.toml with the run that made them, runs the model and prints its figures. It imports the decks and measurement functions of benches/det.py, inj.py and pump.py and shares no results with them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - how the model gives it
   * - track_bw_khz, track_pm_deg
     - the tracking loop at the band nearest 4 GHz, at the balance (the control where the held voltage rests at zero) and at both tracking limits (v = ±0.60 V), each with Kvco from the table there. track_bw_khz is the one nearest to leaving 140 to 260 kHz by ratio, track_pm_deg the lowest
   * - ramp_slips
     - two runs in track, with the band fixed and a detuning that puts the balance at a search-window edge (v = ±0.26 V) at −40 °C: 50 µs to settle, then −40 to 125 °C in 10 ms and back. Each half-cycle slip counts, and a run in which trk_hi or trk_lo was ever set counts one more
   * - handover_settle_us, handover_min_pulse_pct
     - from PLL lock at the corner's temperature, the tank's error at the first pulse at −61, −45, −25, 0, +25, +45 and +61 ps: the pump held for 64 clk_ctrl cycles with injection on, then tracking for 30 µs. The settling time is when the error last leaves 1 ps of its final value, the worst of the seven starts. The shortest output phase is the shortest half period of all seven, as a share of 125 ps
   * - pll_bw_mhz, pll_pm_deg
     - the PLL at the control where it locks
   * - g_ua_per_mhz, kvco_mhz_per_v, a_mv, beta
     - G, Kvco at the PLL's control, A and β
   * - jitter_fs
     - the noise budget of benches/noise.py, ``budget(header, netlist, folder, params)``, called with the measured parameters; each source's share is printed with the prefix ``noise_``

The bench also writes $SIGNOFF_DIR/noise_spectra.csv: a first line ``# run:`` that names the bench, corner and commit, then one row per offset frequency from 10 kHz to 100 MHz (40 a decade) with each source's timing density at the output and the total, in s²/Hz. The bench fails if it cannot write it. benches/noise_figure.py draws the phase-noise figure from that file alone, and fails on a missing file, a missing run line, a row of the wrong length, a value that is not a number, a frequency that does not rise, or a total that is not the sum of the sources.

``python3 benches/model.py --params FILE``, with the same variables set, skips the block runs and runs the model and the noise budget on a saved parameter file.

The bench prints its CPU time as cpu_s, and its parts as cpu_free_s, cpu_blocks_s, cpu_curve_s, model_cpu_s and noise_cpu_s. Without benches/noise.py's budget it prints every other figure and no jitter_fs, so the jitter row fails. At most two ngspice runs go at once, one thread each. The detector deck and the two runs of the correction curve converge on currents of 1 nA and voltages of 0.1 mV, as the injection bench's decks do. The free-running runs and the noise budget's kick run keep ngspice's defaults, because the strobe delay and the tail step's frequency change move under those bounds (design note on the model bench's CPU time).

.. list-table:: CPU of the bench at tt (``signoff sim signoff/risinj.toml model --corner tt --samples 0 -j 1``, model bench of commit dc1b906)
   :header-rows: 1
   :widths: 60 20

   * - part
     - CPU (s)
   * - 20 free-running runs of 7 ns (cpu_free_s)
     - 80
   * - detector deck, pump deck (two PFD runs and eight operating points), filter AC run (cpu_blocks_s)
     - 46
   * - injection run (a 4.5 ns free run to place the reference, then 26 cycles) (cpu_curve_s)
     - 49
   * - the model: small-signal loops, two ramps of 5 million cycles, seven handovers (model_cpu_s)
     - 5
   * - noise budget (benches/noise.py) (noise_cpu_s)
     - 66
   * - whole bench (cpu_s)
     - 246

The bench takes 244 and 293 CPU s at ss_hot and ff_cold. The figures scatter by about 10% with the load of other runs on the machine (design note on the model bench's CPU time).

Phase noise
-----------

.. figure:: figures/phase_noise_tt.png

   Phase noise of the 4 GHz output by source at tt, with each source's jitter integrated from 10 kHz to 100 MHz. Model with parameters measured on the schematic netlists, from the spectra of ``signoff sim signoff/risinj.toml model --corner tt --samples 0 -j 1 --out build/model_tt``, started on commit 65bc025 and naming commit 23c378c, which differs from it in documents only. Redrawn from that run's noise_spectra.csv by ``make phase-noise-figure`` (``make phase-noise`` runs the bench first). It is an estimate from simulated sensitivities and device noise, because ngspice is noiseless in transient.

The run gives jitter_fs 215.52, as CI does. The oscillator contributes 162.6 fs, nearly all of it the tail current's noise through pushing (157.2 fs at −38.7 MHz/mA), and the reference's floor 133.7 fs. Every other source is under 35 fs (design note on the jitter budget). The bench took 400 CPU s, 114 of them in the noise budget.

Comparison with the transistors
-------------------------------

The lock bench (benches/lock.py) prints lock.agree_pct. After its deck runs it measures the detector, pump and filter with the model bench's functions, and builds a parameter set from its own runs: the whole deck's free-running frequency at three controls, the deck's β with a sine-shaped curve, and the lag a cycle from the settled cycles of its β run. The model then starts from the deck runs' own starts.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - deck run
     - compared
   * - acquisition, divided edge placed ahead of its settled offset
     - the change of the control vtune_p − vtune_n over each of the twelve cycles from the pump's enable, less that of the twin placed at the settled offset, read half a cycle after each reference edge
   * - injection, rising and falling states with tracking, and the twin with the pump held
     - the correction of each pulse, e + d − e′, from the tank's crossings before each pulse and its drift between pulses; the model's tank runs at the deck's drift of each cycle

In acquisition the model reads its control at the same instants as the deck, so the step that each PFD pulse leaves across C2, which decays into C1 with τ, is in both. The shared-out control q/(C1 + C2) leaves out R times the pump's mean current, which is most of what the deck's control does in twelve cycles (design note on the model against the deck in acquisition). Each run of the pair starts the model from its own state half a cycle before the first reference edge after the enable: its control, the voltage on C1 (xlpf.za less xlpf.zb) and its divided edge's place against the settled offset, measured at that edge. The twin is placed from the free run and does not sit exactly at its offset (8.2 ps ahead at tt). A leading divided edge's first down pulse is charged before the first reading, and the divided edge must stay on one side of the reference edge over the run. The bench checks this in the deck, from the PFD's own UP and DN pulses, and in the model, for both runs of the pair. When the edge crosses, or the deck and the model put it on different sides, the bench prints that it made no comparison and prints no agree_pct, so the row fails (lock runs manual, comparison with the model).

Reading the pair after its preroll of two cycles, with the model started from each run's state there, also compares the response to the same starting phase step. Both runs share everything but the reference's placement, the twin takes off what they have in common (the enable's kick and the oscillator's start-up drift), and the phase step at the read is the placed one less what the loop has corrected in two cycles, which is measured in each run rather than assumed. The filter's state then holds the response so far. With the model read as the deck is read, that comparison agrees less well than the one from the enable (design note), so it is not used.

Each comparison gives the largest difference over its cycles as a share of the deck's largest, and agree_pct is the worst of the four. Each is printed as agree_acq_pct and agree_inj_STATE_pct, and the two placements as agree_acq_placed_ps and agree_acq_twin_placed_ps.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 34 22 14 15 15

   * - figure
     - specification
     - tt
     - ss_hot
     - ff_cold
   * - integrated jitter, 10 kHz to 100 MHz (model.jitter_fs, fs)
     - at most 1200 (900 stretch)
     - 215.5
     - 192.4
     - 213.9
   * - tracking crossover, worst of the three points (model.track_bw_khz, kHz)
     - 140 to 260
     - 156.6
     - 123.9
     - 243.6
   * - the same at the balance, at −0.60 V and at +0.60 V (kHz)
     -
     - 160.0, 156.6, 182.7
     - 144.4, 123.9, 126.5
     - 243.6, 187.6, 209.8
   * - tracking phase margin, lowest (model.track_pm_deg, °)
     - at least 60
     - 99.6
     - 100.4
     - 98.1
   * - slips in the ramp, both edges (model.ramp_slips)
     - 0
     - 0
     - 0
     - 0
   * - handover settling (model.handover_settle_us, µs)
     - at most 5
     - 0.09
     - 1.94
     - 1.36
   * - shortest output phase in the handover (model.handover_min_pulse_pct, %)
     - at least 80
     - 93.4
     - 93.8
     - 93.7
   * - PLL crossover and phase margin (MHz, °)
     -
     - 2.48, 59.0
     - 3.03, 58.1
     - 2.35, 55.8
   * - G (µA/MHz)
     -
     - 0.0806
     - 0.0771
     - 0.1035
   * - Kvco at the PLL's control, at −0.60 V and at +0.60 V (MHz/V)
     -
     - 131.8, 129.0, 149.5
     - 137.7, 119.2, 121.5
     - 137.6, 107.0, 119.3
   * - A (mV)
     -
     - 556
     - 588
     - 472
   * - β
     -
     - 0.310
     - 0.310
     - 0.250
   * - detector offset e_off (ps)
     -
     - −1.51
     - −2.69
     - −0.96
   * - band nearest 4 GHz
     -
     - 4
     - 5
     - 3
   * - strobe delay δ and switch pull p (ps)
     -
     - 4.24, −0.72
     - 5.80, −1.53
     - 3.15, −0.67
   * - gm at gm_sel 01 (nS), I_cp (µA)
     -
     - 1789, 98.6
     - 1621, 102.5
     - 2181, 101.2
   * - R (kΩ), C1 and C2 (pF)
     -
     - 20.0, 10.07, 0.70
     - 23.9, 11.27, 0.79
     - 16.7, 8.93, 0.62
   * - table corrected by the injection run (table_error_mhz)
     -
     - 3.83
     - 4.53
     - 2.76
   * - bench CPU (cpu_s)
     -
     - 336
     - 331
     - 381

The figures come from ``signoff sim signoff/risinj.toml model --corner C --samples 0 -j 1`` on commit 8822d6b, and the CI run on commit 91e5f70 (.ci/run in a fresh clone) printed the same for every row. They are the model's, with its parameters measured on the schematic netlists. The jitter is an estimate from simulated sensitivities and device noise (design note on the jitter budget), because ngspice is noiseless in transient.

The tracking crossover is met at tt and ff_cold and missed at ss_hot, where the lower tracking limit gives 123.9 kHz (design note on the tracking bandwidth, which records the three changes that brought it from 66.2, 28.7 and 56.5 kHz). Every other model row is met at the three corners.

In the CI run on commit 91e5f70 (.ci/run in a fresh clone, schematic netlists) lock.agree_pct is 89.3 at tt, 37.6 at ss_hot and 76.6 at ff_cold, against the specification's 20, so the row is missed at every corner. Acquisition sets it at every corner, and the injection runs agree within 1.5 to 4.3%. At tt the deck's control moves by −18.66 mV over the twelve cycles and the model's by −11.43 mV (the CI run on commit 575794a, which printed the same figures). That difference has not been traced.

An earlier run, of the lock bench of commit 06105c2 on the schematic netlists of commit 48b294c (``python3 benches/lock.py --corner C --folder build/agree/a3_C --width 4``, 2 at ss_hot and ff_cold, outside the sign-off), gave 18.65 at tt, 34.5 at ss_hot and 12.1 at ff_cold, set by acquisition at every corner. Its injection runs agreed within 1.34, 1.87 and 5.68% in the rising state, 1.22, 1.68 and 4.03% in the falling state, and 1.35, 3.47 and 3.96% with the pump held. Those netlists came before the tracking transconductor's constant-gm cell on res_high_po, the tracking limits at vcm ± 0.30 V and the varactor offsets at 0.10 and 0.80 V (design notes on the model against the deck in acquisition and on the tracking bandwidth). The CI run on commit 99ba318, before the model was read at the deck's instants, gave 78.3, 87.8 and 83.0.

Planted fault
-------------

tests/faults/track_mirror_ratio.patch draws the diode loads of the tracking transconductor's input pair in cpump (M28, M29) with 120 fingers instead of 60, so the output sinks mirror a 60th of the pair's current instead of a 30th. The tracking transconductance halves, and G with it. The fault is aimed at track_bw, and the sign-off can judge it only once that row is met at every corner without it. In the sign-off run on commit 8827886 (extracted tank_tune) track_bw under the fault read 88.71, 71.96 and 119.08 kHz at tt, ss_hot and ff_cold.

An earlier run, on the cells before the transconductor's constant-gm cell moved to res_high_po (commit c147da0), with the fault then halving the transconductance from 864 to 449 nS at tt, gave:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - row
     - tt
     - tt, fault
     - ss_hot
     - ss_hot, fault
   * - track_bw (kHz)
     - 66.2
     - 34.1
     - 28.7
     - 14.3
   * - handover_settle (µs)
     - 2.05
     - 3.15
     - 4.33
     - 7.45

ff_cold was not run with the fault.

Not run
-------

- The whole-deck acquisition from a phase error against the model over the settling (in progress, design review, M3).
- The tracking crossover swept over the whole control range between the simulated trip points, and the ramp's peak control against them (design review, M2 and M5). track_bw reads three points, and the ramp prints its end control.
- The model bench under mismatch, at the crossings of the ranges, or on an extracted layout.
- The ramp from 125 °C down and back, and the handover at temperatures other than the corner's.
- The logic driving the model through a handover; the model bench sets the pins as the logic's sequence does.
