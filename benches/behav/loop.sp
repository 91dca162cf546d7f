* risinj behavioural loop, included by the run decks after their .param lines

* supplies and controls
vcm vcm 0 0.9
vinj inj_en 0 {inj_en*1.8}
vmode mode_trk 0 {mode_trk*1.8}
vpump pump_en 0 {pump_en*1.8}

* reference at the injection instant, its 50% crossing is the pulse centre
vref ref_src 0 pulse(0 1.8 {tref-15p} 30p 30p {2n-30p} 4n)
rref ref_src ref 50
cref ref 0 2f

* injection gate and sampler strobes, all tied to the reference edge
* control edges of 0.2 ps put every switching instant on a pulse breakpoint,
* not on whatever time point follows the threshold
vgate gate_raw 0 pulse(0 1.8 {tref-20.1p} 0.2p 0.2p 39.8p 4n)
binj inj_g 0 v = v(gate_raw)*v(inj_en)/1.8
vtrk trk 0 pulse(0 1.8 {tref-100.1p} 0.2p 0.2p 99.8p 4n)
vxfer xfer 0 pulse(0 1.8 {tref+20p} 0.2p 0.2p 70p 4n)

* tank
ltank tank_p tank_n 2.5n ic={il0}
ctank tank_p tank_n {cfix}
rtank tank_p tank_n {rloss}
bneg tank_p tank_n i = -{ineg}*tanh(v(tank_p,tank_n)/{vlim})
rcm_p tank_p vcm 100k
rcm_n tank_n vcm 100k
ccm_p tank_p 0 10f
ccm_n tank_n 0 10f

* varactor pair, the capacitance that puts the tank at fset + kvco*vtd
* the charge sits on cvar, scaled in and out by the same square-root gain,
* because a ddt() in a b-source fed energy into the tank under trap
.param cvar_unit=0.1p
.func ctot(x) {1/(2.5n*(6.283185307*(fset+kvco*x))**2)}
.func kvar(x) {sqrt((ctot(x)-cfix)/cvar_unit)}
bvar_x var_x 0 v = kvar(v(vtune_p,vtune_n))*v(tank_p,tank_n)
vvar var_x var_y 0
cvar var_y 0 {cvar_unit}
bvar tank_p tank_n i = kvar(v(vtune_p,vtune_n))*i(vvar)

* injection switch
sinj tank_p tank_n inj_g 0 swinj
.model swinj sw(vt=0.9 vh=0 ron={ron} roff=1e12)

* tank_buf and div16
bdiff vdiff 0 v = v(tank_p,tank_n)
aclk [vdiff] [ck_d] adc_ck
.model adc_ck adc_bridge(in_low=-1m in_high=1m rise_delay=40p fall_delay=40p)
adiv ck_d fb_d div16
.model div16 d_fdiv(div_factor=16 high_cycles=8 i_count={count0} rise_delay=200p fall_delay=200p)

* pfd
aref [ref] [ref_d] adc_ref
.model adc_ref adc_bridge(in_low=0.85 in_high=0.95 rise_delay=50p fall_delay=50p)
ahigh one pullup
.model pullup d_pullup(load=1f)
aup one ref_d null rst up_d null dff
adn one fb_d null rst dn_d null dff
.model dff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=20p fall_delay=20p ic=0)
arst [up_d dn_d] rst and_rst
.model and_rst d_and(rise_delay=200p fall_delay=50p)
aout [up_d dn_d] [up dn] dac_pump
aobs [ref_d fb_d] [ref_o fb_o] dac_pump
.model dac_pump dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p)

* sampler, tracks while trk is high and passes the held value on while xfer is high
bbuf_s buf_s 0 v = v(tank_p,tank_n)
strk_s buf_s hold_s trk 0 swsmp
chold_s hold_s 0 10f
bcopy_s copy_s 0 v = v(hold_s)
sxfer_s copy_s vs xfer 0 swsmp
cvs vs 0 10f

* polarity, the sign of the tank slope at the strobe
bbuf_p buf_p 0 v = 10p*ddt(v(tank_p,tank_n))
strk_p buf_p hold_p trk 0 swsmp
chold_p hold_p 0 10f
bcopy_p copy_p 0 v = v(hold_p)
sxfer_p copy_p pol xfer 0 swsmp
cpol pol 0 10f
.model swsmp sw(vt=0.9 vh=0 ron=50 roff=1e12)

* pump, pfd stage when mode_trk is low, tracking transconductor when high
bcp vtune_n vtune_p i = {icp}*(v(up)-v(dn))/1.8*(1-v(mode_trk)/1.8)*v(pump_en)/1.8
btrk vtune_p vtune_n i = {gm}*v(vs)*tanh(v(pol)/20m)*v(mode_trk)/1.8*v(pump_en)/1.8
bcm_p 0 vtune_p i = 100u*(v(vcm)-(v(vtune_p)+v(vtune_n))/2)
bcm_n 0 vtune_n i = 100u*(v(vcm)-(v(vtune_p)+v(vtune_n))/2)
ccm_tp vtune_p 0 20f
ccm_tn vtune_n 0 20f

* lpf
rlf vtune_p lf_mid 20k
c1lf lf_mid vtune_n 10p
c2lf vtune_p vtune_n 0.7p
bvtd vtd 0 v = v(vtune_p,vtune_n)

.ic v(tank_p)=0.9 v(tank_n)=0.9 v(vtune_p)={0.9+vtd0/2} v(vtune_n)={0.9-vtd0/2} v(lf_mid)={0.9+vtd0/2}
