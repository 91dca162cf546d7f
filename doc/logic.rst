Logic
=====

risinj_ctrl sequences the macro from power-up to injection lock and watches the lock afterwards. It is SystemVerilog in rtl/ (the sequencer risinj_seq, the synchronisers risinj_sync and risinj_reset_sync, and the top with its register block) and is synthesised onto sky130_fd_sc_hd. It runs on clk_ctrl, the reference divided by four (62.5 MHz, 16 ns), and has an active-low asynchronous reset. Reset is asserted at once and released through two flip-flops (risinj_reset_sync), on the second rising edge of clk_ctrl after rst_n rises, so the release never falls inside a flip-flop's recovery window. The register port takes writes from that edge on. Every status input from the macro passes through two flip-flops before the sequencer sees it, and every output to the macro is driven straight from a flip-flop, so no decode glitch reaches an analog input.

After reset the enable and auto_relock bits are set, so the macro calibrates itself without a register write.

Sequence
--------

The sequencer starts the bias and the oscillator, searches the band with the PLL closed in each trial band, acquires lock with the PFD, hands over to injection with the pump held, and then tracks with the sampler.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 10 9 10 9 32

   * - code
     - state
     - en
     - lf_preset
     - pump_en
     - mode_trk
     - inj_en
     - leaves when
   * - 0
     - idle
     - 0
     - 1
     - 0
     - 0
     - 0
     - enable is set
   * - 1
     - start
     - 1
     - 1
     - 0
     - 0
     - 0
     - 2 µs have passed
   * - 2
     - search
     - 1
     - 1, then 0
     - 0, then 1
     - 0
     - 0
     - a band is accepted, or none is
   * - 3
     - acquire
     - 1
     - 0
     - 1
     - 0
     - 0
     - lock is declared, or 20 µs have passed
   * - 4
     - handover
     - 1
     - 0
     - 0
     - 1
     - 1
     - 64 cycles have passed
   * - 5
     - track
     - 1
     - 0
     - 1
     - 1
     - 1
     - lock is lost and auto_relock is set
   * - 6
     - pll_lock
     - 1
     - 0
     - 1
     - 0
     - 0
     - lock_smp changes and auto_relock is set
   * - 7
     - fail
     - 1
     - 1
     - 0
     - 0
     - 0
     - enable is cleared

Clearing enable returns the sequencer to idle from any state, and setting it again starts from the beginning. The fail state is left only that way or by reset, and injection is never turned on from it.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - step
     - cycles
     - time
   * - bias and oscillator start
     - 125
     - 2.000 µs
   * - preset of each band trial
     - 32
     - 0.512 µs
   * - settling of each band trial
     - 188
     - 3.008 µs
   * - lock_smp steady with vt_hi and vt_lo clear
     - 128
     - 2.048 µs
   * - acquire time-out
     - 1250
     - 20.000 µs
   * - handover, pump held
     - 64
     - 1.024 µs
   * - trk_hi or trk_lo held in track
     - 64
     - 1.024 µs

Band search
~~~~~~~~~~~

Each trial presets the filter to vcm with the pump off, then closes the PLL in the trial band and reads vt_hi and vt_lo at the end of the settling time. A higher code gives a higher frequency, so vt_hi asks for a higher code and vt_lo for a lower one. The search is a successive approximation from code 100: a bit under trial is cleared when vt_lo is set and kept otherwise. The resolved code then gets a verify trial. If neither flag is set it is accepted. If one is set, the neighbour on the flagged side gets one trial and is accepted only if neither flag is set, and otherwise no band is accepted. Codes 000 and 111 are both reached this way. A search takes four or five trials (14 or 17.6 µs).

With manual_band set, the search is replaced by a preset in the code of the BAND register, and acquisition starts from it.

No accepted band ends the calibration in fail. An acquire time-out starts the search once more, and a second time-out ends it in fail.

Lock and loss of lock
~~~~~~~~~~~~~~~~~~~~~

Lock is declared in acquire after 128 consecutive cycles in which the synchronised lock_smp did not change and neither vt_hi nor vt_lo was set. With no_injection set the sequencer then stays in pll_lock with the PLL closed. Otherwise it holds the pump for 64 cycles while injection pulls the phase in, and then releases the pump on the sampler in track. mode_trk changes at the start of the handover, while the pump is still held.

In track, one change of lock_smp or of pol between two cycles, or trk_hi or trk_lo set for 64 consecutive cycles, is a loss of lock. It sets lost_lock and clears locked. With auto_relock set the sequencer goes back to band search (without the 2 µs start), and otherwise it stays in track with injection on. In pll_lock only a change of lock_smp counts.

The logic runs on the reference divided by four, so a stopped reference stops it where it is, and STATUS keeps reading locked. The logic has no loss-of-reference input yet (design review, L1 and P1).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - port
     - direction
     - function
   * - clk_ctrl
     - in
     - 62.5 MHz from ref_div4
   * - rst_n
     - in
     - asynchronous reset, active low
   * - addr[1:0]
     - in
     - register address, sampled on the rising edge of clk_ctrl
   * - wdata[7:0]
     - in
     - write data
   * - wr
     - in
     - write strobe, one cycle a write
   * - rdata[7:0]
     - out
     - the register at the address of the previous cycle
   * - vt_hi, vt_lo, trk_hi, trk_lo, lock_smp, pol
     - in
     - status from the macro, synchronised
   * - en, band[2:0], lf_preset, pump_en, mode_trk, inj_en, gm_sel[1:0]
     - out
     - the macro's control pins, as in the state table; gm_sel comes from TRIM

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 40 14 12

   * - address
     - register
     - bits
     - field
     - access
     - reset
   * - 0
     - CTRL
     - 0
     - enable
     - read, write
     - 1
   * -
     -
     - 1
     - auto_relock
     - read, write
     - 1
   * -
     -
     - 2
     - manual_band
     - read, write
     - 0
   * -
     -
     - 3
     - no_injection
     - read, write
     - 0
   * - 1
     - BAND
     - 2:0
     - selected code (the band pins)
     - read
     - 100
   * -
     -
     - 6:4
     - manual code (written from wdata[2:0])
     - read, write
     - 100
   * - 2
     - STATUS
     - 2:0
     - state code
     - read
     - 0
   * -
     -
     - 3
     - locked
     - read
     - 0
   * -
     -
     - 4
     - lost_lock, sticky
     - read, write 1 to clear
     - 0
   * -
     -
     - 5
     - cal_fail (state fail)
     - read
     - 0
   * -
     -
     - 6
     - track_limit (trk_hi or trk_lo, synchronised)
     - read
     - 0
   * - 3
     - TRIM
     - 1:0
     - gm_sel
     - read, write
     - 01

A loss of lock in the same cycle as a clearing write leaves lost_lock set. Unused bits read 0. Mode bits written to CTRL while the sequencer runs take effect at the next search, except enable, which acts at once.

Netlist
-------

``make netlists`` synthesises the logic with Yosys (read_slang, rtl/synth.tcl) onto the typical sky130_fd_sc_hd Liberty and writes build/logic/risinj_ctrl.v. rtl/cells_to_spice.py then writes build/logic/risinj_ctrl.spice, a subcircuit of kit cell instances to be included with the kit's libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice. The power-gating (lpflow) and probe cells are not used, constants come from conb_1 cells, and mode_trk is a buffer of inj_en because the two are equal in every state. On commit 5aeb9d6 the netlist has 328 cells, 76 of them flip-flops, and 3422 µm² of cell area.

The subcircuit's ports are, in order::

   vdd vss clk_ctrl rst_n addr0 addr1 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wr
   rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 vt_hi vt_lo trk_hi trk_lo lock_smp pol
   en band0 band1 band2 lf_preset pump_en mode_trk inj_en gm_sel0 gm_sel1

Every cell's VPWR and VPB go to vdd and its VGND and VNB to vss. An unused conb_1 output is left on a net of its own. One ngspice 45 transient of the netlist of commit 5aeb9d6 with the kit's cells at tt (clock from 8 ns, reset released at 50 ns, every other input low) put en, lf_preset, band2, gm_sel0 and rdata0 within 0.1 mV of 1.8 V at 119 ns, as the RTL does. That 120 ns run took 5.5 CPU minutes.

Testbench
---------

benches/logic.py is the logic bench of the sign-off. It runs the reset test and the cocotb cases (tb/logic_tests.py, through tb/harness.py) on the RTL in Icarus 13, synthesises the netlist again with rtl/synth.tcl in its own folder, and runs both once more on that netlist with the kit's zero-delay cell models. It prints ``failures`` (cases that failed or did not report, RTL and netlist added), ``reset_unknowns`` (output bits found unknown, both levels added), each level's share, one ``pass_CASE`` a case and ``cpu_s``. Each check of each case goes to standard error.

The cases close the logic around the loop model (model/risinj/loop.py). At every falling edge of clk_ctrl the harness reads the control pins, advances the model one clk_ctrl cycle (four reference cycles) with ``Loop.step``, and drives the status it returns, which the logic samples at the next rising edge. The address is held on STATUS between register accesses, so the state and flags are recorded every cycle. The model's ``detuning_hz`` moves the free-running frequency, which puts 4 GHz in any band and drives the loss-of-lock cases.

Parameter sets
~~~~~~~~~~~~~~

tests/cases/logic_tt.toml, logic_ss_hot.toml and logic_ff_cold.toml are the parameter files that the model bench wrote at each corner, run as ``signoff sim signoff/risinj.toml model --corner CORNER --samples 0 -j 1`` on commit 8822d6b (schematic netlists), copied unchanged under a line that names that run. The figures below are read from them (Kvco in band 4 between the controls either side of zero).

.. list-table::
   :header-rows: 1
   :widths: 14 13 13 12 13 12 12 11

   * - set
     - temperature
     - Kvco (MHz/V, differential)
     - β
     - strobe delay (ps)
     - switch pull (ps)
     - gm at 01 (nS)
     - PFD (µA)
   * - tt
     - 27 °C
     - 126.4
     - 0.310
     - 4.24
     - −0.72
     - 1789
     - 98.6
   * - ss_hot
     - 125 °C
     - 133.0
     - 0.310
     - 5.80
     - −1.53
     - 1621
     - 102.5
   * - ff_cold
     - −40 °C
     - 140.7
     - 0.250
     - 3.15
     - −0.67
     - 2181
     - 101.2

The model's table holds the frequency between strobes, and every strobe delays the tank, so the mean free-running frequency lies below the table by the strobe delay per reference period (4.24 MHz at tt). The bench places 4 GHz and judges the chosen band on that mean frequency.

Cases
~~~~~

Every figure below comes from the loop model with the parameter sets above, run by ``python3 benches/logic.py`` on commit 8822d6b with those sets in place. Every case passed on the RTL and on the netlist (``failures`` 0, ``reset_unknowns`` 0, 25.8 CPU s).

.. list-table::
   :header-rows: 1
   :widths: 16 10 44 30

   * - case
     - set
     - checks
     - result
   * - start_tt, start_ss_hot, start_ff_cold
     - each
     - start 125 cycles; every trial 32 + 188 cycles; track reached in a band whose search window holds 4 GHz; at least 128 cycles in acquire; inj_en only in handover and track; pump held for exactly the 64 handover cycles; the model's pull-in from 0.5 ps off the midpoint between the lock states within the hold; 20 µs in track without a loss
     - trials 4, 6, 5, 5 / 4, 6, 5, 5 / 4, 2, 3, 3; bands 5, 5 and 3 (windows holding 4 GHz: 4 and 5, 5, 3); track 1199 cycles after rst_n rises (19.2 µs); pull-in 18, 28 and 21 reference cycles against 256
   * - band_000
     - tt
     - 4 GHz on the mean centre of band 0 (+210.5 MHz); locks in band 0
     - trials 4, 2, 1, 0; band 0
   * - band_111
     - tt
     - 4 GHz on the mean centre of band 7 (−130.1 MHz); locks in band 7
     - trials 4, 6, 7, 7; band 7
   * - band_midway
     - tt
     - 4 GHz midway between the mean centres of bands 4 and 5; locks in one of them
     - trials 4, 6, 5, 5; band 5
   * - neighbour_up, neighbour_down
     - tt
     - 4 GHz moved onto the centre of a neighbour of the resolved code during the preset of its verify trial; the verify flags and the neighbour on the flagged side is accepted
     - trials 4, 6, 5, 5, 6 and 4, 6, 5, 5, 4; bands 6 and 4
   * - manual_wrong_band
     - ss_hot
     - manual band two codes from every band that holds 4 GHz at 125 °C; the band is never changed, no lock, no injection, two 20 µs time-outs, then fail
     - band 3 held (band 5 holds 4 GHz); acquire 1250 and 1250 cycles; fail
   * - cal_fail
     - tt
     - every band 200 MHz above 4 GHz at its lowest; the search ends at 000, verify flags with no neighbour below, fail with injection never on
     - trials 4, 2, 1, 0; fail
   * - acquire_timeout
     - tt
     - the oscillator jumps three band steps at each entry to acquire; two time-outs, two searches, fail with injection never on
     - acquire 1250 and 1250 cycles; searches of 880 cycles each; fail
   * - lost_lock
     - tt
     - after lock, a detuning step of 1.2 times the largest step that the loop holds in track; lost_lock set, the search starts again, lock is regained with lost_lock still set, and writing 1 clears it
     - held step 7.00 MHz (injection alone 8.28 MHz), step 8.40 MHz flagged after 9 cycles; track again, STATUS 0x0d after the clear
   * - track_limit
     - tt
     - auto_relock off; the oscillator drifts down (2 MHz/µs, then 0.25 MHz/µs once the control is past 60% of the tracking limit) until tracking reaches its limit; lost_lock set by trk_hi held 64 cycles with no slip in the model; the sequencer stays in track with locked clear
     - flagged after −110.0 MHz of drift at +0.602 V, 65 cycles after track_limit was first read, no slip
   * - registers
     - tt
     - reset values; TRIM reaches gm_sel; enable off parks the macro in idle; the manual band reads back and reaches the pins; no_injection locks the PLL alone; a write to STATUS without bit 4 changes nothing
     - CTRL 0x03, BAND 0x44, TRIM 0x01 after reset; BAND 0x66 in manual; pll_lock reached with inj_en never on; STATUS 0x0e before and after a write of 0xef in pll_lock
   * - reset_in_search
     - tt
     - reset asserted 5 ns after a falling edge during the third trial; the outputs take their reset values before the next edge; start-up and search begin again from code 100 and lock
     - en 0, lf_preset 1, pump_en 0, inj_en 0, band 4, gm_sel 1 at once; start 125 cycles; trials 4, 6, 5, 5; locked

The loss-of-lock step is sized from the loop as it stands in track, found by bisection on copies of the model (2000 reference cycles a trial), because the injection's own range (the largest correction of the curve) is not what holds in track. With the hand-typed tt parameters of the model's tests the tracking loop took up a step of 1.2 times that range before the phase slipped (design note on the loss-of-lock cases). With the measured tt set the loop holds less than the injection alone, because the strobe delay leaves the lock point off the pulse centre.

Reset test
~~~~~~~~~~

tb/reset_test.sv drives every input unknown, the clock included, asserts reset, and checks the 20 output bits after the assertion, at eight clock edges with the other inputs still unknown, at four edges with every input known, and at both edges of 600 cycles after the release, with random status inputs (seed 7) and a register write every 97 cycles. Each output bit found unknown counts once at each check (1213 checks). It found none on the RTL or on the netlist. With the reset of rdata taken out of a copy of risinj_ctrl.sv it counted 112.

Planted fault
~~~~~~~~~~~~~

tests/faults/logic_neighbour_step.patch swaps the direction of the step to the neighbour after a flagged verify trial. Applied to a fresh clone of commit 6d81df7 it fails neighbour_up and neighbour_down on both levels (``failures`` 4). The neighbour tried is then 4 instead of 6 and 6 instead of 4, its trial flags, and no lock is reached. Every other case passes. A copy of commit 8822d6b with the parameter sets above and the patch applied gave ``failures`` 4 as well.

Not run
~~~~~~~

The kit's OpenROAD flow and the timing of the netlist at the slow and fast corners are not part of this bench. The netlist is simulated with zero-delay cell models only, not with SDF delays. The parameter sets come from one model-bench run at each corner, and the model's own figures (track_bw is missed at ss_hot, 123.9 kHz, in that run) are not judged here. No case yet depends on lock_smp in pll_lock, where it is the only loss detector (design review, L2).
