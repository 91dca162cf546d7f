* risinj top level
* needs the leaf cells of build/xschem and spice/coil.spice, spice/osc.spice, spice/div16.spice

.subckt risinj vdd vss ref out_p out_n clk_ctrl en band0 band1 band2 lf_preset pump_en mode_trk
+ inj_en gm_sel0 gm_sel1 vt_hi vt_lo trk_hi trk_lo lock_smp pol

* bias and reference
xbias en vbn vbp vcm vdd vss bias
xrefrx ref refc vdd vss ref_rx
xpulse refc inj_en inj_g trk pcap vdd vss pulse_gen

* oscillator, buffers and divider
xosc tank_p tank_n vtune_p vtune_n band0 band1 band2 inj_g vbp en vdd vss osc
xtankbuf tank_p tank_n ck_p ck_n vdd vss tank_buf
xdiv ck_p fb_i fb_q vdd vss div16
xcml tank_p tank_n out_p out_n vbn en vdd vss cml_buf

* acquisition and tracking
xpfd refc fb_i up upb dn dnb vdd vss pfd
xsampler tank_p tank_n trk pcap ck_n vs_p vs_n pol vdd vss sampler
xpump up upb dn dnb vs_p vs_n mode_trk pump_en gm_sel0 gm_sel1 vbn vbp vcm vtune_p vtune_n vdd vss cpump
xlpf vtune_p vtune_n vcm lf_preset vdd vss lpf

* status and logic clock
xwindow vtune_p vcm vt_hi vt_lo trk_hi trk_lo vbn vdd vss vt_window
xlocksmp refc fb_q lock_smp vdd vss lock_smp
xrefdiv refc clk_ctrl vdd vss ref_div4

* estimated wire loads between blocks
cw_refc refc vss 20f
cw_injg inj_g vss 8f
cw_trk trk vss 6f
cw_ckp ck_p vss 6f
cw_ckn ck_n vss 6f
cw_fbi fb_i vss 8f
cw_fbq fb_q vss 8f
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_vsp vs_p vss 3f
cw_vsn vs_n vss 3f
cw_vtp vtune_p vss 15f
cw_vtn vtune_n vss 15f
cw_vcm vcm vss 20f
.ends risinj
