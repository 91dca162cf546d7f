* oscillator: core, coil, tuning network and injection switch on tank_p and tank_n
* the leaf cells come from build/xschem and the coil from spice/coil.spice

.subckt osc tank_p tank_n vtune_p vtune_n band0 band1 band2 inj_g vbp en vdd vss

xcore tank_p tank_n tail vbp en vdd vss vco_core
xcoil tank_p tank_n tail vss coil
xtune tank_p tank_n vtune_p vtune_n band0 band1 band2 vdd vss tank_tune
xinj tank_p tank_n inj_g vss inj_switch

* estimated wire loads from the coil ports to the core, bank and switch
cw_tank_p tank_p vss 4f
cw_tank_n tank_n vss 4f
cw_tail tail vss 3f

.ends osc
