Layout
======

tank_tune
---------

tank_tune is the only drawn block. layout/tank_tune.tcl draws it in Magic from the kit's device generators (MIMs, cap_var_lvt varactors, res_high_po_0p35 resistors and nfet_01v8 switches) and the kit's sky130_fd_sc_hd__inv_1 and tapvpwrvgnd_1 cells, with every wire painted explicitly. ``make layout`` runs the script in batch, writes build/layout/tank_tune.gds and redraws doc/figures/tank_tune_layout.png from that GDS with layout/plot.py. The target fails when Magic's own DRC of the top cell finds an error.

.. image:: figures/tank_tune_layout.png

The figure is drawn from the GDS of ``make layout`` (drawn layout, not extracted).

Floorplan
~~~~~~~~~

The block is two mirrored halves about its vertical centre line, tank_p's on the left and tank_n's on the right. From top to bottom it holds the driver row (vdd rail on the outer edge) with a metal3 channel for on_k and off_k below it, the three bank rows, C5, the four varactor rows, the bias lines, and the offset ladder under its four filter MIMs, which sit 2 by 2 on one vss plate.

Each bank bit's MIM pair sits directly above its switch, which is turned sideways so that its drain and source strips join the two plates through a metal2 comb and a via2 array. Each varactor group has its coupling MIMs side by side with the varactors under the outer part of each MIM, both halves in one n-well joined by a neck and a metal1 strap. The gate strip rises through a via stack just outside the MIM, and the gate bias resistors lie flat beside it.

tank_p and tank_n are 3 µm metal4 buses that merge into the MIM top plates, so the tank needs no vias. Between bank rows each bus steps outward past the switch's comb. The two tank ports sit side by side between the bank and the varactors. C5's bottom plate would load tank_n alone, so a tank_p plate under half of it evens out the two nodes. The script reads every size from the schematic netlist (build/xschem/tank_tune.spice), so the drawing follows the schematic and LVS matches by construction.

Ports
~~~~~

The ports are labelled on their met3 tracks, in the schematic's order:

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - tank_p, tank_n
     - inout
     - tank nodes
   * - vtune_p, vtune_n
     - in
     - differential tuning voltage from the loop filter
   * - band0, band1, band2
     - in
     - bank bits from the logic
   * - vdd, vss
     - inout
     - supply; vss also ties the substrate through the driver row's taps

Results
~~~~~~~

These figures come from ``signoff run signoff/tank_tune.toml`` and ``signoff extract signoff/tank_tune.toml tank_tune`` on commit bb9d7d6, the net pairs read from build/extracted/tank_tune.spice.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - area (tank_tune.area_um2)
     - 5,752 µm² (46.2 µm by 124.6 µm)
   * - extracted wiring capacitance (tank_tune.wiring_fF)
     - 442 fF
   * - wiring on tank_p, tank_n (to every other net)
     - 52.5 fF, 52.2 fF
   * - largest difference between the two tank nodes to one net and its mirror
     - 0.18 fF (on1)
   * - tank_p to tank_n
     - 4.6 fF
   * - differential wiring (other nets at AC ground)
     - 28.5 fF
   * - each varactor gate node to its own tank node, to every other net
     - 8.9 to 9.1 fF, 7.2 to 7.4 fF
   * - switch nodes sp0 and sn0, sp1 and sn1, sp2 and sn2 (against the bit's MIM)
     - 5.6 and 5.1 fF (14.0), 8.1 and 6.3 fF (27.0), 11.4 and 9.8 fF (53.2)
   * - LVS
     - match
   * - DRC, KLayout deck
     - clean
   * - DRC, Magic full rules
     - 16 errors (licon.16, one on each varactor)

Most of the gate nodes' capacitance to other nets lies inside the devices: the MIM's own bottom plate, the two varactors and the resistor end give about 4.4 fF for a 7 µm MIM, extracted one device at a time. The switch nodes of bits 0 and 1 exceed a quarter of their MIM, so each bit's MIM was sized on the extracted block rather than by its area.

The extraction is capacitance only. The series resistance of each RF path, estimated from the drawing (squares times sheet resistance, vias by count), is small against the devices' own: 0.1 to 0.5 Ω from a tank port to the varactor groups' MIMs, 0.2 to 0.6 Ω to the bank MIMs, and 1.4 to 2.3 Ω from a bank MIM's plate to its switch, against the switches' own on-resistance of 48 Ω (bit 2) to 192 Ω (bit 0) at tt, from an operating point of the nfet_01v8 alone at 10 mV. The benches do not include these resistances.

The licon.16 errors are the kit's: Magic's full rules count the varactor's own gate diffusion as a tap that needs a contact, and a cap_var_lvt drawn alone with the generator's defaults gets the same error. They remain a miss.

Checking
~~~~~~~~

.. code-block:: sh

   make netlists layout
   signoff extract signoff/tank_tune.toml tank_tune
   signoff run signoff/tank_tune.toml --only drc,lvs,pex

The planted fault tests/faults/bank_via.patch leaves out the via2 array under C6's bottom plate. Applied to a copy, Magic's DRC stays clean and LVS fails on the floating plate.
