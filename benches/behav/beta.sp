risinj behavioural injection, beta from the locked timing error at two detunings

* fcal is the free.sp value for 4.000 GHz at vtune 0 under the 5 ps step
* il0 starts the tank at full swing, rising through zero at t = 0
.param fcal=4.02275g detune=2meg fset={fcal+detune}
.param tref=0.95n inj_en=1 mode_trk=1 pump_en=0 vtd0=0 count0=0
.param kvco=145meg cfix=0.5p rloss=691 ineg=1.4m vlim=0.3 ron=75
.param il0=-19m icp=100u gm=1u
.include loop.sp
.option method=trap

* the edge at 288.95 ns is compared with the nearest crossing of either sign,
* because the tank can lock with a rising or a falling crossing on the pulse
.control
set num_threads=1
optran 1 1 1 0 1n 0
tran 2p 300n 0 5p uic
meas tran cross when v(vdiff)=0 cross=1 td=288.8875n
let error = (cross - 288.95n)*1e12
set fast = "$&error"
alterparam detune=-2meg
reset
tran 2p 300n 0 5p uic
meas tran cross when v(vdiff)=0 cross=1 td=288.8875n
let error = (cross - 288.95n)*1e12
let beta = 4n*4meg/(4g*(error - $fast)*1e-12)
echo "error_fast_ps = $fast"
echo "error_slow_ps = $&error"
echo "beta = $&beta"
.endc
.end
