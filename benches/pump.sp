risinj pump group: bias, cpump, lpf and vt_window

.option method=trap

* one ammeter per cell on the supply
vdd vdd 0 {vdd}
vib vdd vdd_b 0
vic vdd vdd_c 0
vil vdd vdd_l 0
viw vdd vdd_w 0

xbias en vbn vbp vcm vdd_b 0 bias
xcp up upb dn dnb vs_p vs_n mode_trk pump_en gm_sel0 gm_sel1 vbn vbp vcm vtune_p vtune_n vdd_c 0 cpump
xlf vtune_p vtune_n vcm lf_preset vdd_l 0 lpf
xvw vtune_p vcm vt_hi vt_lo trk_hi trk_lo vbn vdd_w 0 vt_window

* digital inputs: level before the step, level after, step time (up also width and period);
* 1 kohm source, 50 ps edges
.param en0=1 en1=1 ten=1
.param up0=0 up1=0 tup=1 wup=1 pup=2
.param dn0=0 dn1=0 tdn=1
.param mode0=0 mode1=0 tmode=1
.param pen0=1 pen1=1 tpen=1
.param sel00=1 sel01=1 tsel0=1
.param sel10=0 sel11=0 tsel1=1
.param pre0=0 pre1=0 tpre=1
ven en_s 0 dc {en0*vdd} pulse({en0*vdd} {en1*vdd} {ten} 50p 50p 1 2)
vup up_s 0 dc {up0*vdd} pulse({up0*vdd} {up1*vdd} {tup} 50p 50p {wup} {pup})
vupb upb_s 0 dc {(1-up0)*vdd} pulse({(1-up0)*vdd} {(1-up1)*vdd} {tup} 50p 50p {wup} {pup})
vdn dn_s 0 dc {dn0*vdd} pulse({dn0*vdd} {dn1*vdd} {tdn} 50p 50p 1 2)
vdnb dnb_s 0 dc {(1-dn0)*vdd} pulse({(1-dn0)*vdd} {(1-dn1)*vdd} {tdn} 50p 50p 1 2)
vmode mode_s 0 dc {mode0*vdd} pulse({mode0*vdd} {mode1*vdd} {tmode} 50p 50p 1 2)
vpen pen_s 0 dc {pen0*vdd} pulse({pen0*vdd} {pen1*vdd} {tpen} 50p 50p 1 2)
vsel0 sel0_s 0 dc {sel00*vdd} pulse({sel00*vdd} {sel01*vdd} {tsel0} 50p 50p 1 2)
vsel1 sel1_s 0 dc {sel10*vdd} pulse({sel10*vdd} {sel11*vdd} {tsel1} 50p 50p 1 2)
vpre pre_s 0 dc {pre0*vdd} pulse({pre0*vdd} {pre1*vdd} {tpre} 50p 50p 1 2)
ren en_s en 1k
rup up_s up 1k
rupb upb_s upb 1k
rdn dn_s dn 1k
rdnb dnb_s dnb 1k
rmode mode_s mode_trk 1k
rpen pen_s pump_en 1k
rsel0 sel0_s gm_sel0 1k
rsel1 sel1_s gm_sel1 1k
rpre pre_s lf_preset 1k

* held sampler voltages, 0.6 V common mode, through the sampler's output resistance
.param vsd=0
vvsp vsp_s 0 {0.6+vsd/2}
vvsn vsn_s 0 {0.6-vsd/2}
rvsp vsp_s vs_p 10k
rvsn vsn_s vs_n 10k

* floating differential source: sets vtune_p - vtune_n and leaves the common mode to the cmfb;
* the preset run opens it by raising rflp and rfln, and starts from the charged filter below
.param vfl=0
rflp vtune_p fa 100
vfl fa fb dc {vfl} pwl(0 0 1 0)
rfln fb vtune_n 100

* tank_tune stand-in: bias resistor and varactor-side capacitance per side
xrtp vtune_p tt_p 0 sky130_fd_pr__res_high_po W=0.35 L=40 mult=1 m=1
xctp tt_p 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xrtn vtune_n tt_n 0 sky130_fd_pr__res_high_po W=0.35 L=40 mult=1 m=1
xctn tt_n 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

* synchroniser inputs on the window outputs
xs1 vt_hi 0 0 vdd vdd s1 sky130_fd_sc_hd__inv_1
xs2 vt_lo 0 0 vdd vdd s2 sky130_fd_sc_hd__inv_1
xs3 trk_hi 0 0 vdd vdd s3 sky130_fd_sc_hd__inv_1
xs4 trk_lo 0 0 vdd vdd s4 sky130_fd_sc_hd__inv_1

* gate loads of the other bias users: the vco_core reference (w 8) on vbp, the cml_buf one (w 4) on vbn
xgp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 mult=1 m=1
xgn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 mult=1 m=1

* bias contract probes, drains at mid-supply
vpn pn 0 0.9
xpn pn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 mult=1 m=1
vpp pp 0 0.9
xpp pp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 mult=1 m=1

.ic v(vtune_p)={vdd/2+0.42} v(vtune_n)={vdd/2-0.42} v(xlf.za)={vdd/2+0.42} v(xlf.zb)={vdd/2-0.42}

.control
set num_threads=1
optran 1 1 1 0 1n 0

* everything off
alterparam en0=0
alterparam en1=0
reset
op
let ioff = (i(vib)+i(vic)+i(vil)+i(viw))*1e6
echo "i_off_ua = $&ioff"

* bias start-up from en
alterparam en1=1
alterparam ten=20n
reset
tran 0.5n 3u
let ibias = -i(vpn)
let ifinal = ibias[length(ibias)-1]
let i95 = 0.95*ifinal
let half = v(vdd)[0]/2
meas tran t_en when v(en)=$&half rise=1
meas tran t_on when ibias=$&i95 rise=last
let start_ns = (t_on-t_en)*1e9
echo "bias_start_ns = $&start_ns"

* bias and supply, pfd mode idle
alterparam en0=1
alterparam ten=1
reset
op
let ibn = -i(vpn)*1e6/4
let ibp = i(vpp)*1e6/8
echo "bias_n_ua_per_um = $&ibn"
echo "bias_p_ua_per_um = $&ibp"
let vcmv = v(vcm)
let vcmerr = (v(vcm)-v(vdd)/2)*1e3
echo "vcm_v = $&vcmv"
echo "vcm_err_mv = $&vcmerr"
let ib = i(vib)*1e6
let icp = i(vic)*1e6
let il = i(vil)*1e6
let iw = i(viw)*1e6
let itot = ib+icp+il+iw
echo "i_bias_ua = $&ib"
echo "i_cpump_pfd_ua = $&icp"
echo "i_lpf_ua = $&il"
echo "i_vt_window_ua = $&iw"
echo "i_total_ua = $&itot"

* pfd stage at the ends and the centre of the range
alterparam up0=1
alterparam up1=1
reset
dc vfl -0.84 0.84 0.84
let iup = i(vfl)*1e6
let cmup = ((v(vtune_p)+v(vtune_n))/2-v(vcm))*1e3
let iup_lo = iup[0]
let iup_mid = iup[1]
let iup_hi = iup[2]
let cma = vecmax(abs(cmup))
echo "pump_up_ua_m042 = $&iup_lo"
echo "pump_up_ua_0 = $&iup_mid"
echo "pump_up_ua_p042 = $&iup_hi"
set iup_lo = $&iup_lo
set iup_mid = $&iup_mid
set iup_hi = $&iup_hi
set cma = $&cma
alterparam up0=0
alterparam up1=0
alterparam dn0=1
alterparam dn1=1
reset
dc vfl -0.84 0.84 0.84
let idn = -i(vfl)*1e6
let cmdn = ((v(vtune_p)+v(vtune_n))/2-v(vcm))*1e3
let idn_lo = idn[0]
let idn_mid = idn[1]
let idn_hi = idn[2]
echo "pump_dn_ua_m042 = $&idn_lo"
echo "pump_dn_ua_0 = $&idn_mid"
echo "pump_dn_ua_p042 = $&idn_hi"
let mis_lo = abs($iup_lo - idn_lo)/($iup_lo + idn_lo)*200
let mis_mid = abs($iup_mid - idn_mid)/($iup_mid + idn_mid)*200
let mis_hi = abs($iup_hi - idn_hi)/($iup_hi + idn_hi)*200
let mis_a = (mis_lo+mis_mid+abs(mis_lo-mis_mid))/2
let mis_max = (mis_a+mis_hi+abs(mis_a-mis_hi))/2
echo "pump_mismatch_pct = $&mis_max"
let cmb = vecmax(abs(cmdn))
let cmall = ($cma + cmb + abs($cma - cmb))/2
echo "cm_err_pfd_mv = $&cmall"

* transconductor, one code after the other
alterparam dn0=0
alterparam dn1=0
alterparam mode0=1
alterparam mode1=1
alterparam sel00=0
alterparam sel01=0
alterparam sel10=0
alterparam sel11=0
reset
op
let ict = i(vic)*1e6
echo "i_cpump_trk_ua = $&ict"
dc vvsp 0.595 0.605 0.005
let g00 = (i(vfl)[2]-i(vfl)[0])/(v(vs_p)[2]-v(vs_p)[0]-v(vs_n)[2]+v(vs_n)[0])*1e6
echo "gm_us_00 = $&g00"
alterparam sel00=1
alterparam sel01=1
reset
dc vvsp 0.595 0.605 0.005
let g01 = (i(vfl)[2]-i(vfl)[0])/(v(vs_p)[2]-v(vs_p)[0]-v(vs_n)[2]+v(vs_n)[0])*1e6
echo "gm_us_01 = $&g01"
alterparam sel00=0
alterparam sel01=0
alterparam sel10=1
alterparam sel11=1
reset
dc vvsp 0.595 0.605 0.005
let g10 = (i(vfl)[2]-i(vfl)[0])/(v(vs_p)[2]-v(vs_p)[0]-v(vs_n)[2]+v(vs_n)[0])*1e6
echo "gm_us_10 = $&g10"
alterparam sel00=1
alterparam sel01=1
reset
dc vvsp 0.595 0.605 0.005
let g11 = (i(vfl)[2]-i(vfl)[0])/(v(vs_p)[2]-v(vs_p)[0]-v(vs_n)[2]+v(vs_n)[0])*1e6
echo "gm_us_11 = $&g11"

* tracking at gm_sel = 01 with equal inputs, and hold, across the range
alterparam sel10=0
alterparam sel11=0
reset
dc vfl -0.84 0.84 0.84
let trkleak = vecmax(abs(i(vfl)))*1e9
let cmtrk = vecmax(abs((v(vtune_p)+v(vtune_n))/2-v(vcm)))*1e3
echo "trk_leak_na = $&trkleak"
echo "cm_err_trk_mv = $&cmtrk"
alterparam pen0=0
alterparam pen1=0
reset
dc vfl -0.84 0.84 0.84
let holdleak = vecmax(abs(i(vfl)))*1e9
echo "hold_leak_na = $&holdleak"

* window thresholds by a slow ramp of vtune_p, up over 20 us and back
alter @vfl[pwl] = [ 0 -1.04 20u 1.04 40u -1.04 ]
tran 20n 40u
let dv = (v(vtune_p)-v(vcm))*1e3
let half = v(vdd)[0]/2
meas tran t_hi_r when v(vt_hi)=$&half rise=1
meas tran t_hi_f when v(vt_hi)=$&half fall=1 td=20u
meas tran t_lo_f when v(vt_lo)=$&half fall=1
meas tran t_lo_r when v(vt_lo)=$&half rise=1 td=20u
meas tran t_thi_r when v(trk_hi)=$&half rise=1
meas tran t_thi_f when v(trk_hi)=$&half fall=1 td=20u
meas tran t_tlo_f when v(trk_lo)=$&half fall=1
meas tran t_tlo_r when v(trk_lo)=$&half rise=1 td=20u
meas tran vt_hi_up_mv find dv at=t_hi_r
meas tran vt_hi_dn_mv find dv at=t_hi_f
meas tran vt_lo_up_mv find dv at=t_lo_f
meas tran vt_lo_dn_mv find dv at=t_lo_r
meas tran trk_hi_up_mv find dv at=t_thi_r
meas tran trk_hi_dn_mv find dv at=t_thi_f
meas tran trk_lo_up_mv find dv at=t_tlo_f
meas tran trk_lo_dn_mv find dv at=t_tlo_r

* preset from the charged filter, pump held, source open
alterparam pre1=1
alterparam tpre=20n
reset
alter rflp 1e12
alter rfln 1e12
tran 0.2n 1u
let ep = abs(v(vtune_p)-v(vcm))
let en = abs(v(vtune_n)-v(vcm))
let ea = abs(v(xlf.za)-v(vcm))
let eb = abs(v(xlf.zb)-v(vcm))
let eo = (ep+en+abs(ep-en))/2
let ei = (ea+eb+abs(ea-eb))/2
let ew = (eo+ei+abs(eo-ei))/2
let half = v(vdd)[0]/2
meas tran t_pre when v(lf_preset)=$&half rise=1
meas tran t_in when ew=5m fall=last
let preset_ns = (t_in-t_pre)*1e9
echo "preset_ns = $&preset_ns"

* preset release, 50 up pulses of 0.9 ns at 250 MHz, then tracking from 400 ns with equal inputs;
* the pfd inputs keep toggling, as they do in the loop
alterparam pre0=1
alterparam pre1=0
alterparam tpre=100n
alterparam up1=1
alterparam tup=200n
alterparam wup=0.9n
alterparam pup=4n
alterparam mode0=0
alterparam mode1=1
alterparam tmode=400n
alterparam sel00=1
alterparam sel01=1
alterparam pen0=1
alterparam pen1=1
reset
alter rflp 1e12
alter rfln 1e12
tran 0.1n 3u
let cm = ((v(vtune_p)+v(vtune_n))/2-v(vcm))*1e3
let vd = (v(vtune_p)-v(vtune_n))*1e3
let acm = abs(cm)
meas tran cm_pfd_ripple_mv max acm from=200n to=400n
meas tran vd_start find vd at=200n
meas tran vd_end find vd at=400n
let pfd_train_mv = vd_end-vd_start
echo "pfd_train_mv = $&pfd_train_mv"
meas tran cm_trk_settled_mv max acm from=2.5u to=3u
meas tran vd_trk0 find vd at=1u
meas tran vd_trk1 find vd at=2.99u
let trk_drift_mv = vd_trk1-vd_trk0
echo "trk_drift_mv = $&trk_drift_mv"

.endc
.end
