risinj tank_buf and cml_buf input capacitance at 4 ghz, large signal
.param ftank=4e9 atank=0.65 tcm=0.6
.option method=trap

vdd vdd 0 {vdd}

* one tank stand-in for each buffer, two sines through 100 ohm each
vtp1 src_p1 0 sin({tcm} {atank} {ftank} 0 0 0)
vtn1 src_n1 0 sin({tcm} {atank} {ftank} 0 0 180)
rtp1 src_p1 tp1 100
rtn1 src_n1 tn1 100
vtp2 src_p2 0 sin({tcm} {atank} {ftank} 0 0 0)
vtn2 src_n2 0 sin({tcm} {atank} {ftank} 0 0 180)
rtp2 src_p2 tp2 100
rtn2 src_n2 tn2 100

* bias stand-in: 20 ua into a diode
rbn vdd vbn 52k
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
ren vdd en 1k

xbuf tp1 tn1 ck_p ck_n vdd 0 tank_buf
xcml tp2 tn2 out_p out_n vbn en vdd 0 cml_buf
xclk ck_p q vdd 0 tspc_div2
xpol ck_p ck_n 0 0 vdd vdd pol sky130_fd_sc_hd__dfxtp_1
cop out_p 0 150f
con out_n 0 150f

.control
set num_threads=1
optran 1 1 1 0 1n 0
tran 2p 6n 0 2p

* fundamental of the node voltage and of the current into it, over 8 cycles
let w = 2 * pi * 4e9
let cosine = cos(w * time)
let sine = sin(w * time)
let ib = (v(src_p1) - v(tp1)) / 100
let ic = (v(src_p2) - v(tp2)) / 100
let vb_c = v(tp1) * cosine
let vb_s = v(tp1) * sine
let ib_c = ib * cosine
let ib_s = ib * sine
let vc_c = v(tp2) * cosine
let vc_s = v(tp2) * sine
let ic_c = ic * cosine
let ic_s = ic * sine
meas tran m_vbc avg vb_c from=4n to=6n > /dev/null
meas tran m_vbs avg vb_s from=4n to=6n > /dev/null
meas tran m_ibc avg ib_c from=4n to=6n > /dev/null
meas tran m_ibs avg ib_s from=4n to=6n > /dev/null
meas tran m_vcc avg vc_c from=4n to=6n > /dev/null
meas tran m_vcs avg vc_s from=4n to=6n > /dev/null
meas tran m_icc avg ic_c from=4n to=6n > /dev/null
meas tran m_ics avg ic_s from=4n to=6n > /dev/null

* with v = vs sin + vc cos, the capacitive part of i/v is (ic vs - is vc) / |v|^2
let tank_buf_cin_ff = 1e15 * (m_ibc * m_vbs - m_ibs * m_vbc) / (m_vbs^2 + m_vbc^2) / w
let cml_buf_cin_ff = 1e15 * (m_icc * m_vcs - m_ics * m_vcc) / (m_vcs^2 + m_vcc^2) / w
echo "tank_buf_cin_ff = $&tank_buf_cin_ff"
echo "cml_buf_cin_ff = $&cml_buf_cin_ff"
.endc
.end
