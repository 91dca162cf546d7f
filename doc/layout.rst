Layout
======

tank_tune
---------

tank_tune is the only drawn block. layout/tank_tune.tcl draws it in Magic from the kit's device generators (MIMs, cap_var_lvt varactors, res_high_po_0p35 resistors and nfet_01v8 switches) and the kit's sky130_fd_sc_hd__inv_1 and tapvpwrvgnd_1 cells, with every wire painted explicitly. ``make layout`` runs the script in batch, writes build/layout/tank_tune.gds and redraws doc/figures/tank_tune_layout.png from that GDS with layout/plot.py. The target fails when Magic's own DRC of the top cell finds an error.

.. image:: figures/tank_tune_layout.png

The figure is drawn from the GDS of ``make layout`` (drawn layout, not extracted).

Floorplan
~~~~~~~~~

Two rows face one routing channel. The lower row holds the resistors, varactors, switches and drivers, the upper row the MIMs. The rows are laid out in mirrored order: the tank_p half of every varactor group and every bank bit sits left of the switches and drivers and its tank_n twin right of them, and the bank's units come in the same order on both sides (bit 2, bit 1, bit 0 from the outside in, C5 in the middle). The offset ladder (Rref1 to Rref5 and its four 16 µm filter MIMs) takes the two ends.

Every net has one met3 track in the channel. Lower-row pins rise to their track on met2, MIM plates drop to it on met4, so a drop only crosses other tracks on another metal. Tracks are packed left-edge first, and nets whose spans do not overlap share a track. The two varactors of a pair share one n-well, because separate wells would sit closer than the 1.27 µm well spacing.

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

These figures come from ``signoff run signoff/tank_tune.toml --only drc,lvs,pex`` and ``signoff extract signoff/tank_tune.toml tank_tune`` on the committed script.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - area (tank_tune.area_um2)
     - 18,255 µm² (218.2 µm by 83.7 µm)
   * - extracted wiring capacitance (tank_tune.wiring_fF)
     - 634 fF
   * - wiring on tank_p, tank_n (to every other net)
     - 59.3 fF, 58.7 fF
   * - tank_p to tank_n
     - 1.4 fF
   * - differential wiring (other nets at AC ground)
     - 30.9 fF
   * - LVS
     - match against the schematic of 1a1b1b9
   * - DRC, KLayout deck
     - clean
   * - DRC, Magic full rules
     - 16 errors (licon.16, one on each varactor)

In the layout the differential wiring capacitance is taken out of the fixed MIM C5: 4.4 µm square gave 42.1 fF (2 fF/µm² and 0.19 fF/µm of edge), and 42.1 − 30.9 = 11.2 fF is drawn as 2.18 µm square (11.1 fF). It counts every other net as AC ground, which overstates the share that reaches the tank through the varactor branches, so the extracted tune bench, not this sum, judges the band overlap. The schematic still holds C5 at 4.4 µm and its 28 estimated wire loads, because the macro's benches run on it and the drawn block does not yet hold their rows (design note on the drawn tuning network in the macro's benches). The layout matched the schematic of commit 1a1b1b9, which had both changes, and does not match today's.

The licon.16 errors are the kit's: Magic's full rules count the varactor's own gate diffusion as a tap that needs a contact, and a cap_var_lvt drawn alone with the generator's defaults gets the same error. They remain a miss.

Checking
~~~~~~~~

.. code-block:: sh

   make netlists layout
   signoff extract signoff/tank_tune.toml tank_tune
   signoff run signoff/tank_tune.toml --only drc,lvs,pex

The planted fault tests/faults/bank_via.patch leaves out the via3 under C6's bottom plate. Applied to a copy, Magic's DRC stays clean and LVS fails on the floating plate.
