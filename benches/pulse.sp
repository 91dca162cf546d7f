pulse generator and sampler, timing and held voltage

.param fref=250e6 ftank=4e9 tedge=50p tz=12.9n state=0
.option method=trap

vsup vdd 0 {vdd}

* reference from a 50 ohm source
vref refsrc 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {0.5/fref-tedge} {1/fref})
rref refsrc ref 50
xrx ref refc vdd 0 ref_rx

* refc loads: pfd, lock_smp and ref_div4 clock pins and the wire
xpfd refc 0 vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
xlock refc 0 0 0 vdd vdd lock_q sky130_fd_sc_hd__dfxtp_1
xdiv refc 0 0 0 vdd vdd div_q sky130_fd_sc_hd__dfxtp_1
cwref refc 0 20f

xpg refc inj_en inj_g trk pcap vdd 0 pulse_gen
ren vdd inj_en 1k

* injection switch stand-in, its channel on a quiet node so the tank is not pulled
xsw swd inj_g swd 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6
vsw swcm 0 0.54
rsw swcm swd 50

* tank stand-in at the free-running tank's swing and common mode at tt (0.89 V differential peak
* at 0.54 V), zero crossing of tank_p - tank_n at tz, rising in state 0 and falling in state 1
vtp tpsrc 0 sin(0.54 {0.445-0.89*state} {ftank} 0 0 {-360*ftank*tz})
vtn tnsrc 0 sin(0.54 {-0.445+0.89*state} {ftank} 0 0 {-360*ftank*tz})
rtp tpsrc tank_p 50
rtn tnsrc tank_n 50

* ck_n from tank_buf itself, whose delay moves with the corner, and the divider's clock pin on ck_p
xtb tank_p tank_n ck_p ck_n vdd 0 tank_buf
xckl ck_p 0 0 vdd vdd ckl sky130_fd_sc_hd__inv_1
cwckp ck_p 0 6f
cwckn ck_n 0 6f

xsmp tank_p tank_n trk pcap ck_n vs_p vs_n pol vdd 0 sampler
cvsp vs_p 0 5f
cvsn vs_n 0 5f
xpolload pol 0 0 vdd vdd pol_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
optran 1 1 1 0 1n 0

* the hold and vs nodes start from an arbitrary operating point, so the
* fourth reference edge is measured, by which time the sample has settled
tran 0.5p 14.5n 0 1p
let half = v(vdd)[0]/2
meas tran ref_edge when v(ref)=$&half rise=4
meas tran inj_start when v(inj_g)=0.2 rise=4
let peak_end = inj_start + 100e-12
meas tran inj_peak max v(inj_g) from=$&inj_start to=$&peak_end
let level = inj_peak/2
meas tran inj_rise when v(inj_g)=$&level rise=4
meas tran inj_fall when v(inj_g)=$&level fall=4
meas tran trk_rise when v(trk)=$&half rise=4
meas tran trk_fall when v(trk)=$&half fall=4
meas tran pcap_rise when v(pcap)=$&half rise=4
meas tran pcap_fall when v(pcap)=$&half fall=4
let centre = (inj_rise + inj_fall)/2
let inj_width_ps = (inj_fall - inj_rise)*1e12
let trk_width_ps = (trk_fall - trk_rise)*1e12
let pcap_width_ps = (pcap_fall - pcap_rise)*1e12
let pcap_lag_ps = (pcap_fall - trk_fall)*1e12
let skew_ps = (trk_fall - centre)*1e12
let delay_ps = (centre - ref_edge)*1e12
echo "inj_width_ps = $&inj_width_ps"
echo "trk_width_ps = $&trk_width_ps"
echo "pcap_width_ps = $&pcap_width_ps"
echo "pcap_lag_ps = $&pcap_lag_ps"
echo "skew_ps = $&skew_ps"
echo "ref_to_inj_ps = $&delay_ps"
echo "inj_peak_v = $&inj_peak"

* tank zero crossing 8 ps either side of the inj_g centre
* offset_ps is the crossing that reads zero, less the centre
let zero = centre - 8e-12
set lead = "$&zero"
let zero = centre + 8e-12
set lag = "$&zero"
let zero = centre + 1e-9
set probe = "$&zero"
set half = "$&half"

* state 0: rising crossing on the pulse centre
alterparam state = 0
alterparam tz = $lead
reset
tran 0.5p 14.5n 0 1p
let vdiff = v(vs_p) - v(vs_n)
meas tran held_lead find vdiff at=$probe
meas tran pol_lead find v(pol) at=$probe
let value = held_lead*1e3
set held_lead_mv = "$&value"
let value = pol_lead > $half
set pol_lead = "$&value"

alterparam tz = $lag
reset
tran 0.5p 14.5n 0 1p
let vdiff = v(vs_p) - v(vs_n)
meas tran held_lag find vdiff at=$probe
meas tran pol_lag find v(pol) at=$probe
let held_lag_mv = held_lag*1e3
let pol = pol_lag > $half
let slope_mv_ps = (held_lag_mv - $held_lead_mv)/16
let held_mv = (held_lag_mv + $held_lead_mv)/2
let offset_ps = -held_mv/slope_mv_ps

echo "held_lead_mv = $held_lead_mv"
echo "held_lag_mv = $&held_lag_mv"
echo "slope_mv_ps = $&slope_mv_ps"
echo "offset_ps = $&offset_ps"
echo "pol_lead = $pol_lead"
echo "pol_lag = $&pol"

* state 1, 125 ps away: falling crossing on the centre, where pol must flip the held voltage
alterparam state = 1
alterparam tz = $lead
reset
tran 0.5p 14.5n 0 1p
let vdiff = v(vs_p) - v(vs_n)
meas tran held_lead find vdiff at=$probe
meas tran pol_lead find v(pol) at=$probe
let value = held_lead*1e3
set held_lead_mv = "$&value"
let value = pol_lead > $half
set pol_lead = "$&value"

alterparam tz = $lag
reset
tran 0.5p 14.5n 0 1p
let vdiff = v(vs_p) - v(vs_n)
meas tran held_lag find vdiff at=$probe
meas tran pol_lag find v(pol) at=$probe
let held_lag_mv = held_lag*1e3
let pol = pol_lag > $half
let slope_mv_ps = (held_lag_mv - $held_lead_mv)/16
let held_mv = (held_lag_mv + $held_lead_mv)/2
let offset_ps = -held_mv/slope_mv_ps

echo "held_lead_other_mv = $held_lead_mv"
echo "held_lag_other_mv = $&held_lag_mv"
echo "slope_other_mv_ps = $&slope_mv_ps"
echo "offset_other_ps = $&offset_ps"
echo "pol_lead_other = $pol_lead"
echo "pol_lag_other = $&pol"
.endc
.end
