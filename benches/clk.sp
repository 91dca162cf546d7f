risinj clock path from the tank to the divider, pfd, lock sampler, reference divider and output buffer
.include spice/div16.spice

.param ftank=4e9 atank=0.65 tcm=0.6 fref=250e6
.option method=trap

vdd vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vcml vdd_cml 0 {vdd}

* tank stand-in: two sines through 100 ohm each
vtp src_p 0 sin({tcm} {atank} {ftank} 0 0 0)
vtn src_n 0 sin({tcm} {atank} {ftank} 0 0 180)
rtp src_p tank_p 100
rtn src_n tank_n 100

* reference stand-in for ref_rx: 250 mhz, 30 ps edges, 100 ohm
vref ref_src 0 pulse(0 {vdd} 0.3n 30p 30p {0.5/fref-30p} {1/fref})
rref ref_src refc 100

* second reference half a period later for a second pfd, so that both phase orders are seen
vref2 ref_src2 0 pulse(0 {vdd} 2.3n 30p 30p {0.5/fref-30p} {1/fref})
rref2 ref_src2 refc2 100

* bias stand-in: 20 ua into a diode, the bias cell's contract
rbn vdd vbn 52k
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
ven en_src 0 {vdd}
ren en_src en 1k

xbuf tank_p tank_n ck_p ck_n vdd_buf 0 tank_buf
xdiv ck_p fb_i fb_q vdd_buf 0 div16
xpfd refc fb_i up upb dn dnb vdd 0 pfd
xpfd2 refc2 fb_i up2 upb2 dn2 dnb2 vdd 0 pfd
xlock refc fb_q lock_smp vdd 0 lock_smp
xrdiv refc clk_ctrl vdd 0 ref_div4
xcml tank_p tank_n out_p out_n vbn en vdd_cml 0 cml_buf

* loads: the sampler's polarity latch, a synchroniser, four pump switch gates, the logic clock
xpol refc ck_n 0 0 vdd vdd pol sky130_fd_sc_hd__dfxtp_1
xsync clk_ctrl lock_smp 0 0 vdd vdd lock_sync sky130_fd_sc_hd__dfxtp_1
xgup 0 up 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xgupb 0 upb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xgdn 0 dn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xgdnb 0 dnb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xgup2 0 up2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xgupb2 0 upb2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xgdn2 0 dn2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xgdnb2 0 dnb2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
cclk clk_ctrl 0 50f
cop out_p 0 150f
con out_n 0 150f

.control
set num_threads=1
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames

* 4 ghz, nominal tank swing
tran 5p 26n 0 5p
let half = v(vdd)[0] / 2

meas tran t4 when v(fb_i)=$&half rise=4 > /dev/null
meas tran t5 when v(fb_i)=$&half rise=5 > /dev/null
meas tran t6 when v(fb_i)=$&half rise=6 > /dev/null
let cycles_a = (t5 - t4) * 4e9
let cycles_b = (t6 - t5) * 4e9
let div_ok = 0
if abs(cycles_a - 16) lt 0.25 & abs(cycles_b - 16) lt 0.25
  let div_ok = 1
end
echo "div_ok = $&div_ok"

let vtank = v(tank_p) - v(tank_n)
meas tran ttank when vtank=0 rise=80 > /dev/null
meas tran tckp when v(ck_p)=$&half rise=1 td=$&ttank > /dev/null
let delay_ps = (tckp - ttank) * 1e12
echo "delay_ps = $&delay_ps"

meas tran tup when v(up)=$&half rise=1 td=18n > /dev/null
meas tran tupf when v(up)=$&half fall=1 td=$&tup > /dev/null
meas tran tdn when v(dn)=$&half rise=1 td=18n > /dev/null
meas tran tdnf when v(dn)=$&half fall=1 td=$&tdn > /dev/null
let pfd_reset_ps = min(tupf - tup, tdnf - tdn) * 1e12
echo "pfd_reset_ps = $&pfd_reset_ps"

* every output pulse must start from its own clock edge, in both phase orders
let pfd_ok = 1
meas tran t_up when v(up)=$&half rise=1 td=18n > /dev/null
let window = t_up - 0.7n
meas tran t_up_clock when v(refc)=$&half rise=1 td=$&window > /dev/null
if t_up_clock gt t_up
  let pfd_ok = 0
end
meas tran t_dn when v(dn)=$&half rise=1 td=18n > /dev/null
let window = t_dn - 0.7n
meas tran t_dn_clock when v(fb_i)=$&half rise=1 td=$&window > /dev/null
if t_dn_clock gt t_dn
  let pfd_ok = 0
end
meas tran t_up2 when v(up2)=$&half rise=1 td=18n > /dev/null
let window = t_up2 - 0.7n
meas tran t_up2_clock when v(refc2)=$&half rise=1 td=$&window > /dev/null
if t_up2_clock gt t_up2
  let pfd_ok = 0
end
meas tran t_dn2 when v(dn2)=$&half rise=1 td=18n > /dev/null
let window = t_dn2 - 0.7n
meas tran t_dn2_clock when v(fb_i)=$&half rise=1 td=$&window > /dev/null
if t_dn2_clock gt t_dn2
  let pfd_ok = 0
end
echo "pfd_ok = $&pfd_ok"
meas tran t_reset when v(xpfd.rst_b)=$&half fall=1 td=18n > /dev/null
meas tran t_release when v(xpfd.rst_b)=$&half rise=1 td=$&t_reset > /dev/null
let reset_low_ps = (t_release - t_reset) * 1e12
echo "reset_low_ps = $&reset_low_ps"
meas tran tupbf when v(upb)=$&half fall=1 td=18n > /dev/null
meas tran tupbr when v(upb)=$&half rise=1 td=$&tupbf > /dev/null
meas tran tdnbf when v(dnb)=$&half fall=1 td=18n > /dev/null
meas tran tdnbr when v(dnb)=$&half rise=1 td=$&tdnbf > /dev/null
let skew_up = max(abs(tupbf - tup), abs(tupbr - tupf))
let skew_dn = max(abs(tdnbf - tdn), abs(tdnbr - tdnf))
let pfd_skew_ps = max(skew_up, skew_dn) * 1e12
echo "pfd_skew_ps = $&pfd_skew_ps"

meas tran op_max max v(out_p) from=22n to=26n > /dev/null
meas tran op_min min v(out_p) from=22n to=26n > /dev/null
let swing_mv = (op_max - op_min) * 1e3
echo "swing_mv = $&swing_mv"
meas tran i_cml avg i(vcml) from=22n to=26n > /dev/null
meas tran i_clock avg i(vbuf) from=22n to=26n > /dev/null
meas tran i_logic avg i(vdd) from=22n to=26n > /dev/null
let i_cml_ma = -i_cml * 1e3
let i_buf_div_ma = -i_clock * 1e3
let i_group_ma = -(i_clock + i_logic + i_cml) * 1e3
echo "i_cml_ma = $&i_cml_ma"
echo "i_buf_div_ma = $&i_buf_div_ma"
echo "i_group_ma = $&i_group_ma"

meas tran tctl when v(clk_ctrl)=$&half rise=1 > /dev/null
meas tran tctlf when v(clk_ctrl)=$&half fall=1 td=$&tctl > /dev/null
let clk_ctrl_mhz = 1e-6 / (2 * (tctlf - tctl))
echo "clk_ctrl_mhz = $&clk_ctrl_mhz"

wrdata clk_wave4.txt v(tank_p) v(tank_n) v(ck_p) v(ck_n) v(xdiv.ck2) v(xdiv.ck4) v(fb_i) v(fb_q) v(up) v(dn) v(out_p) v(out_n) v(clk_ctrl) v(lock_smp)

* 4.8 ghz, smallest tank swing
alterparam ftank=4.8e9
alterparam atank=0.5
reset
tran 4p 22n 0 4p
let half = v(vdd)[0] / 2
meas tran u4 when v(fb_i)=$&half rise=4 > /dev/null
meas tran u5 when v(fb_i)=$&half rise=5 > /dev/null
meas tran u6 when v(fb_i)=$&half rise=6 > /dev/null
let cycles_c = (u5 - u4) * 4.8e9
let cycles_d = (u6 - u5) * 4.8e9
let div48_ok = 0
if abs(cycles_c - 16) lt 0.25 & abs(cycles_d - 16) lt 0.25
  let div48_ok = 1
end
echo "div48_ok = $&div48_ok"
wrdata clk_wave48.txt v(tank_p) v(tank_n) v(ck_p) v(ck_n) v(xdiv.ck2) v(xdiv.ck4) v(fb_i) v(fb_q)

* output buffer disabled
alter ven dc=0
op
let i_cml_off_ua = -i(vcml) * 1e6
echo "i_cml_off_ua = $&i_cml_off_ua"
.endc
.end
