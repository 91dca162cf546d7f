pulse generator edges and peaks into the switch and the sampler

.option method=trap
vsup vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} 0.5n 30p 30p 1.97n 4n)
rref refsrc refc 100
xpg refc inj_en inj_g trk pcap vdd 0 pulse_gen
ren vdd inj_en 1k

* injection switch stand-in on a quiet node
xsw swd inj_g swd 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6
vsw swd 0 0.6

* sampler at the tank common mode
vcm cm 0 0.6
rtp cm tank_p 50
rtn cm tank_n 50
rck ck_n 0 1k
xsmp tank_p tank_n trk pcap ck_n vs_p vs_n pol vdd 0 sampler
cvsp vs_p 0 5f
cvsn vs_n 0 5f

.control
set num_threads=1
optran 1 1 1 0 1n 0
tran 0.5p 1.5n 0 1p
let half = v(vdd)[0]/2
let high = v(vdd)[0]*0.8
let low = v(vdd)[0]*0.2
meas tran refc_edge when v(refc)=$&half rise=1
meas tran inj_start when v(inj_g)=0.2 rise=1
let peak_end = inj_start + 100e-12
meas tran inj_top max v(inj_g) from=$&inj_start to=$&peak_end
let level = inj_top/2
meas tran inj_rise when v(inj_g)=$&level rise=1
meas tran inj_fall when v(inj_g)=$&level fall=1
meas tran trk_rise when v(trk)=$&half rise=1
meas tran trk_fall when v(trk)=$&half fall=1
meas tran inj_peak max v(inj_g) from=$&inj_rise to=$&inj_fall
let inj_low = inj_top*0.2
let inj_high = inj_top*0.8
meas tran inj_r20 when v(inj_g)=$&inj_low rise=1
meas tran inj_r80 when v(inj_g)=$&inj_high rise=1
meas tran trk_f80 when v(trk)=$&high fall=1
meas tran trk_f20 when v(trk)=$&low fall=1

let inj_width_ps = (inj_fall - inj_rise)*1e12
let trk_width_ps = (trk_fall - trk_rise)*1e12
let skew_ps = (trk_fall - (inj_rise + inj_fall)/2)*1e12
let refc_to_inj_ps = ((inj_rise + inj_fall)/2 - refc_edge)*1e12
let inj_rise_ps = (inj_r80 - inj_r20)*1e12
let trk_fall_ps = (trk_f20 - trk_f80)*1e12
echo "inj_width_ps = $&inj_width_ps"
echo "inj_peak_v = $&inj_peak"
echo "inj_rise_ps = $&inj_rise_ps"
echo "trk_width_ps = $&trk_width_ps"
echo "trk_fall_ps = $&trk_fall_ps"
echo "skew_ps = $&skew_ps"
echo "refc_to_inj_ps = $&refc_to_inj_ps"
.endc
.end
