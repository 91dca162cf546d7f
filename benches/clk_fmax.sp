risinj divider speed from the tank, frequency stepped until the count fails
.include spice/div16.spice

.param ftank=4.8e9 atank=0.5 tcm=0.6
.option method=trap

vdd vdd 0 {vdd}

* tank stand-in at the smallest swing: two sines through 100 ohm each
vtp src_p 0 sin({tcm} {atank} {ftank} 0 0 0)
vtn src_n 0 sin({tcm} {atank} {ftank} 0 0 180)
rtp src_p tank_p 100
rtn src_n tank_n 100

xbuf tank_p tank_n ck_p ck_n vdd 0 tank_buf
xdiv ck_p fb_i fb_q vdd 0 div16
* loads: polarity latch, pfd clock pin, lock sampler data pin
xpol ck_p ck_n 0 0 vdd vdd pol sky130_fd_sc_hd__dfxtp_1
xpfd fb_i vdd vdd 0 0 vdd vdd up sky130_fd_sc_hd__dfrtp_1
xsmp 0 fb_q 0 0 vdd vdd lock sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
optran 1 1 1 0 1n 0
let div_max_ghz = 0
let failed = 0

* count rising edges of each divider output in a fixed window, since a stalled stage leaves a
* .meas with nothing to find
foreach freq 4.0e9 4.8e9 5.4e9 6.0e9 6.6e9 7.2e9 7.8e9 8.4e9
  alterparam ftank=$freq
  reset
  let step = 1 / (50 * $freq)
  tran $&step 12n 0 $&step
  let half = v(vdd)[0] / 2
  let last = length(time) - 1
  let before = last - 1
  let late = time[1,$&last] gt 4e-9
  let high2 = v(xdiv.ck2) gt half
  let high4 = v(xdiv.ck4) gt half
  let rises2 = mean((high2[1,$&last] - high2[0,$&before] gt 0.5) * late) * last
  let rises4 = mean((high4[1,$&last] - high4[0,$&before] gt 0.5) * late) * last
  let expect2 = 8e-9 * $freq / 2
  let expect4 = 8e-9 * $freq / 4
  if abs(rises2 - expect2) lt 1 & abs(rises4 - expect4) lt 1 & failed eq 0
    let div_max_ghz = $freq / 1e9
  else
    let failed = 1
  end
end
echo "div_max_ghz = $&div_max_ghz"
.endc
.end
