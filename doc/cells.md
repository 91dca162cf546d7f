# Leaf cells and ports

Every leaf cell is one xschem schematic in cells/, netlisted by `make netlists` into build/xschem/CELL.spice as a subcircuit whose ports are in the order below. The upper levels are hand-written SPICE in spice/ (osc, div16, risinj) and include the leaves. The coil is a pi model in spice/coil.spice and stays outside every cell that will be drawn.

All cells take vdd (1.8 V ±5%) and vss. Logic levels are full swing. The bias cell sets every current: a nfet_01v8 of L = 1 µm with its gate on vbn and its source on vss sinks 5 µA per µm of width, and a pfet_01v8 of L = 1 µm with its gate on vbp and its source on vdd sources 2.5 µA per µm of width.

| cell | ports, in order | function |
|---|---|---|
| ref_rx | ref refc vdd vss | receives the 250 MHz reference from a 50 Ω source, refc is the full-swing reference for pulse_gen, pfd, lock_smp and ref_div4 |
| pulse_gen | refc inj_en inj_g trk pcap vdd vss | inj_g is a pulse of 35 to 45 ps from every rising refc while inj_en is high. In every mode trk is high for 45 to 68 ps and pcap for about 150 ps, and both fall together 24 to 38 ps after the centre of inj_g, where the track switches turn off on the pulse centre |
| inj_switch | tank_p tank_n inj_g vss | one nfet_01v8_lvt in series with a res_high_po on each side, across the tank, so the poly sets most of the on-resistance |
| vco_core | tank_p tank_n tail vbp en vdd vss | cross-coupled nfet_01v8_lvt pair, PMOS tail of 0.95 mA into the coil centre tap (tail), off when en is low |
| tank_tune | tank_p tank_n vtune_p vtune_n band0 band1 band2 vdd vss | varactors behind MIM coupling capacitors with res_high_po bias, and the 3-bit MIM bank, a higher code removes capacitance |
| tank_buf | tank_p tank_n ck_p ck_n vdd vss | AC-coupled self-biased inverters, ck_p is the divider clock and ck_n goes to the sampler's polarity latch |
| tspc_div2 | clk q vdd vss | q toggles on every rising clk |
| div4_iq | clk fb_i fb_q vdd vss | Johnson counter, fb_i and fb_q at clk/4 with fb_q one clk period after fb_i |
| pfd | ref fb up upb dn dnb vdd vss | two sky130_fd_sc_hd__dfrtp_1 with a delayed NAND reset, up is high while ref leads |
| lock_smp | refc fb_q lock_smp vdd vss | one kit flip-flop taking fb_q at the rising refc |
| ref_div4 | refc clk_ctrl vdd vss | two kit flip-flops, clk_ctrl is refc divided by 4 |
| sampler | tank_p tank_n trk pcap ck_n vs_p vs_n pol vdd vss | tracks the tank through 6 µm switches while trk is high, through 205 fF coupling capacitors onto a fixed level of 3/8 vdd, and holds on about 10 fF per side. The polarity latch takes ck_n about 50 ps after pcap falls, the chopper passes the held voltage straight while pol is high and crossed while it is low, and vs_p and vs_n settle near 0.58 to 0.66 V |
| cpump | up upb dn dnb vs_p vs_n mode_trk pump_en gm_sel0 gm_sel1 vbn vbp vcm vtune_p vtune_n vdd vss | PFD pump whose 110 µA source and 75 µA sink on each output are steered between the output and a dummy held at its voltage, tracking transconductor with a PMOS input, its tails from a constant-gm cell on a res_high_po and its output sinks mirroring a 30th of the pair's current, common-mode feedback to vcm, holds when pump_en is low |
| lpf | vtune_p vtune_n vcm lf_preset vdd vss | R 20 kΩ in series with C1 10 pF, C2 0.7 pF across, both sides switched to vcm while lf_preset is high |
| vt_window | vtune_p vcm vt_hi vt_lo trk_hi trk_lo vbn vdd vss | four comparators of vtune_p against vcm ± 0.13 V (vt_hi, vt_lo) and vcm ± 0.30 V (trk_hi, trk_lo) |
| bias | en vbn vbp vcm vdd vss | constant-gm beta multiplier on res_high_po with a start-up kick from vdd, and vcm at half the supply |
| cml_buf | tank_p tank_n out_p out_n vbn en vdd vss | two CML stages with poly resistor loads, 150 fF per side |
