* risinj with its oscillator and dividers behavioural, for the settling runs of the lock bench
* every other block is the transistor cell; needs the leaf cells and spice/coil.spice
* risinj_settle has the oscillator at 4 GHz; its parameters, set by the run deck from the fit:
*   ft0 ft1 ft2  target frequency ft0 + ft1*x + ft2*x^2 of the expression, x = vtune_p - vtune_n
*   lcoil        differential inductance of the coil model
*   cload        load capacitance assumed by the expression
*   vct          coil centre tap, the real tank's common mode
*   ineg vlim    limiter current, which sets the swing, and its knee
*   tdiv tedge   ck_p to fb_i delay of the divider, and its output edge
*   kam restore  pull of the frequency by the amplitude (Hz/V), and the limiter's added drive a volt of
*                amplitude lost (1/V), both on the departure from the amplitude's 100 ns mean
*   fenv tstart  frequency the amplitude is read at, and the end of the start-up
* risinj_phase has the oscillator and divider as one block in phase, for acquisition; its parameters:
*   fp0 fp1 fp2  frequency between the sampler's strobes, fp0 + fp1*x + fp2*x^2
*   fnom         frequency the phase is taken against, 16 reference periods
*   amp cdiff    tank amplitude (differential peak) and differential capacitance
*   tgate wgate  centre of the window around each strobe in the reference cycle, and its width
*   tkick wkick  centre and width of the supply's kick after the reference's falling edge
*   km kc1 ks1 kc2 ks2  that kick in cycles against the tank phase at its centre, a mean and two harmonics
*   tfb tedge    tank crossing to fb_i delay less the edge's own, and the edge
*   vct          tank common mode

.subckt tank_behav tank_p tank_n vtune_p vtune_n vss

* the real coil, its centre tap held at the real tank's common mode
vcoil tank_p coil_p 0
xcoil coil_p tank_n ct vss coil
vct ct vss {vct}

* negative resistance of the core, a tanh limiter whose drive rises by restore a volt of lost amplitude
bneg tank_p tank_n i = -{ineg}*tanh(v(tank_p,tank_n)/{vlim})*(1-restore*v(env,envs))

* tuning capacitance for the target frequency; the charge sits on a real capacitor scaled
* in and out by the same gain, because a ddt() in a b-source feeds energy into the tank
.param cunit=0.1p
.func target(x) {ft0+ft1*x+ft2*x*x}
.func ctot(x, a) {1/(lcoil*(6.283185307*(target(x)+kam*a))**2)}
.func kvar(x, a) {sqrt(max(ctot(x, a)-cload, 1f)/cunit)}
bvar_x var_x vss v = kvar(v(vtune_p,vtune_n), v(env,envs))*v(tank_p,tank_n)
vvar var_x var_y 0
cvar var_y vss {cunit}
bvar tank_p tank_n i = kvar(v(vtune_p,vtune_n), v(env,envs))*i(vvar)

* amplitude from the voltage and the coil's inductive current, so that it holds while the switch
* shorts the tank. The coil model's own capacitance (13 fF across, 45 fF to the substrate at each
* end) is taken off the coil current and the reading is at the tank's frequency fenv, because the
* ripple left without both moved the free-running frequency by 2.8 MHz through the added drive.
* Pull and drive act on the departure from a 100 ns mean, which leaves a free-running tank alone,
* and the mean follows at once until the tank has started.
.param ccoil=35.5f
benv vss env i = 1m*(sqrt(v(tank_p,tank_n)**2+(6.283185307*fenv*lcoil*(i(vcoil)
+ -ccoil*i(vvar)/(cunit*kvar(v(vtune_p,vtune_n), v(env,envs)))))**2)-v(env))
cenv env vss 50f
benvs vss envs i = (time < tstart ? 1m : 0.5u)*(v(env)-v(envs))
cenvs envs vss 50f

.ends tank_behav

* one divide-by-two: a master latch open while ck is low and a slave open while ck is high,
* each a 1 fF node pulled toward its regenerated input with a 20 ps time constant. The latches
* are continuous in time, because an XSPICE divider fires on the first time point past the
* clock crossing, which moved fb_i by up to 9 ps with the 5 ps step and hid errors that small
* from the PFD.
.subckt half_behav ck q vdd vss
bm vss m i = 0.05m*(1-tanh((v(ck)-v(vdd)/2)/0.1))/2*(v(vdd)*(1-tanh((v(q)-v(vdd)/2)/0.3))/2-v(m))
cm m vss 1f
bs vss q i = 0.05m*(1+tanh((v(ck)-v(vdd)/2)/0.1))/2*(v(vdd)*(1+tanh((v(m)-v(vdd)/2)/0.3))/2-v(q))
cq q vss 1f
* held nodes leak over microseconds; both latches are pushed low just after the operating point,
* which may leave both latches balanced at half the supply
rm m vss 1g
rq q vss 1g
bstartm m vss i = (time > 1p && time < 21p) ? 0.05m : 0
bstartq q vss i = (time > 1p && time < 21p) ? 0.05m : 0
.ends half_behav

.subckt div16_behav ck fb_i vdd vss
x1 ck d2 vdd vss half_behav
x2 d2 d4 vdd vss half_behav
x3 d4 d8 vdd vss half_behav
x4 d8 d16 vdd vss half_behav

* the divider's delay, fitted to the whole deck, on a matched line
bline lsrc vss v = v(d16)
rline lsrc lin 50
tline lin vss lout vss z0=50 td={tdiv}
rload lout vss 50

* output edge of about tedge into the PFD's input
bfb fbs vss v = v(vdd)*(1+tanh((2*v(lout)-v(vdd)/2)/0.3))/2
rfb fbs fb_i {tedge/2.2/20f}
cfb fb_i vss 12f

* tspc_div2 clock pin
cck ck vss 6f
.ends div16_behav

* the oscillator and divider in phase. phi is the tank's phase less fnom*time, in cycles, one
* volt a cycle, so the tank crosses zero rising where fnom*time + phi is whole. The tank nodes
* carry the tank's sine only in a window around each strobe and sit at the common mode between,
* so that the time step is set by the reference. The sampler's current less that of a copy held
* off (its static load is in fp) moves the phase through the tank's impulse sensitivity.
.subckt osc_phase tank_p tank_n smp_p smp_n vtune_p vtune_n trk fb_i vdd vss
.func sine(t) {sin(6.283185307*(fnom*t+v(phi)))}
.func window(t) {(1+tanh((cos(6.283185307*(t-tgate)*fnom/16)-cos(3.141592654*wgate*fnom/16))/0.01))/2}

* tank nodes
btp tank_p vss v = vct+amp/2*window(time)*sine(time)
btn tank_n vss v = vct-amp/2*window(time)*sine(time)
vsmp_p tank_p smp_p 0
vsmp_n tank_n smp_n 0

* the sampler held off: trk low, its outputs on their wire loads
vofp tank_p off_p 0
vofn tank_n off_n 0
xoff off_p off_n vss vss vss off_vs_p off_vs_n off_pol vdd vss sampler
cofp off_vs_p vss 20f
cofn off_vs_n vss 20f
cofpol off_pol vss 5f

* the supply's kick, spread over its window; the tank nodes carry no sine there, so the
* supply has no path to the phase but this one
.func kwindow(t) {(1+tanh((cos(6.283185307*(t-tkick)*fnom/16)-cos(3.141592654*wkick*fnom/16))/0.01))/2}
.func kick(p) {km+kc1*cos(6.283185307*p)+ks1*sin(6.283185307*p)+kc2*cos(12.56637061*p)+ks2*sin(12.56637061*p)}

* phase against fnom; the leak only gives the operating point a path
.func freq(x) {fp0+fp1*x+fp2*x*x}
bphi vss phi i = time > 0 ? 1n*(freq(v(vtune_p,vtune_n))-fnom-(i(vsmp_p)-i(vsmp_n)-i(vofp)+i(vofn))
+ *cos(6.283185307*(fnom*time+v(phi)))/(12.56637061*cdiff*amp)
+ +kwindow(time)/wkick*kick(fnom*tkick+v(phi))) : 0
cphi phi vss 1n
rphi phi vss 1e15

* fb_i rises where a sixteenth of the delayed phase is whole
bfb fbs vss v = v(vdd)*(1+tanh(50*sin(6.283185307*(fnom*(time-tfb)+v(phi))/16)))/2
rfb fbs fb_i {tedge/2.2/20f}
cfb fb_i vss 12f
.ends osc_phase

.subckt risinj_settle vdd vss ref out_p out_n clk_ctrl en band0 band1 band2 lf_preset pump_en mode_trk
+ inj_en gm_sel0 gm_sel1 vt_hi vt_lo trk_hi trk_lo pol

* bias and reference
xbias en vbn vbp vcm vdd vss bias
xrefrx ref refc vdd vss ref_rx
xpulse refc inj_en inj_g trk pcap vdd vss pulse_gen

* oscillator behavioural, the injection switch on transistors across it
xtank tank_p tank_n vtune_p vtune_n vss tank_behav
xinj tank_p tank_n inj_g vss inj_switch
cw_tank_p tank_p vss 4f
cw_tank_n tank_n vss 4f

* buffers on transistors, the divider behavioural
xtankbuf tank_p tank_n ck_p ck_n vdd vss tank_buf
xdiv ck_p fb_i vdd vss div16_behav
xcml tank_p tank_n out_p out_n vbn en vdd vss cml_buf

* acquisition and tracking
xpfd refc fb_i up upb dn dnb vdd vss pfd
xsampler tank_p tank_n trk pcap ck_n vs_p vs_n pol vdd vss sampler
xpump up upb dn dnb vs_p vs_n mode_trk pump_en gm_sel0 gm_sel1 vbn vbp vcm vtune_p vtune_n vdd vss cpump
xlpf vtune_p vtune_n vcm lf_preset vdd vss lpf

* status; the clock pins of lock_smp and ref_div4 stand in for those cells, which act on nothing in the loop
xwindow vtune_p vcm vt_hi vt_lo trk_hi trk_lo vbn vdd vss vt_window
clocksmp refc vss 2f
cdivclk refc vss 4f
rclk_ctrl clk_ctrl vss 100k

* estimated wire loads between blocks, as in risinj
cw_refc refc vss 20f
cw_injg inj_g vss 8f
cw_trk trk vss 6f
cw_ckp ck_p vss 6f
cw_ckn ck_n vss 6f
cw_fbi fb_i vss 8f
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_vsp vs_p vss 3f
cw_vsn vs_n vss 3f
cw_vtp vtune_p vss 15f
cw_vtn vtune_n vss 15f
cw_vcm vcm vss 20f
.ends risinj_settle

* acquisition only: injection and tracking need the tank at 4 GHz. The blocks are those of
* risinj_settle, written out again rather than shared, because a shared subcircuit reorders the
* matrix and moved the fitted tank of the 4 GHz runs at tt by 1 MHz
.subckt risinj_phase vdd vss ref out_p out_n clk_ctrl en band0 band1 band2 lf_preset pump_en mode_trk
+ inj_en gm_sel0 gm_sel1 vt_hi vt_lo trk_hi trk_lo pol

* bias and reference
xbias en vbn vbp vcm vdd vss bias
xrefrx ref refc vdd vss ref_rx
xpulse refc inj_en inj_g trk pcap vdd vss pulse_gen

* oscillator and divider in phase, the injection switch on transistors across the tank nodes
xosc tank_p tank_n smp_p smp_n vtune_p vtune_n trk fb_i vdd vss osc_phase
xinj tank_p tank_n inj_g vss inj_switch
cw_tank_p tank_p vss 4f
cw_tank_n tank_n vss 4f

* buffers on transistors
xtankbuf tank_p tank_n ck_p ck_n vdd vss tank_buf
* first divider stage's clock pin
cck ck_p vss 6f
xcml tank_p tank_n out_p out_n vbn en vdd vss cml_buf

* acquisition and tracking
xpfd refc fb_i up upb dn dnb vdd vss pfd
xsampler smp_p smp_n trk pcap ck_n vs_p vs_n pol vdd vss sampler
xpump up upb dn dnb vs_p vs_n mode_trk pump_en gm_sel0 gm_sel1 vbn vbp vcm vtune_p vtune_n vdd vss cpump
xlpf vtune_p vtune_n vcm lf_preset vdd vss lpf

* status; the clock pins of lock_smp and ref_div4 stand in for those cells, which act on nothing in the loop
xwindow vtune_p vcm vt_hi vt_lo trk_hi trk_lo vbn vdd vss vt_window
clocksmp refc vss 2f
cdivclk refc vss 4f
rclk_ctrl clk_ctrl vss 100k

* estimated wire loads between blocks, as in risinj
cw_refc refc vss 20f
cw_injg inj_g vss 8f
cw_trk trk vss 6f
cw_ckp ck_p vss 6f
cw_ckn ck_n vss 6f
cw_fbi fb_i vss 8f
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_vsp vs_p vss 3f
cw_vsn vs_n vss 3f
cw_vtp vtune_p vss 15f
cw_vtn vtune_n vss 15f
cw_vcm vcm vss 20f
.ends risinj_phase
