risinj behavioural oscillator, free-running frequency and kvco

* fcal puts the tank at 4.000 GHz for vtune 0 under the 5 ps step, because trap
* pulls the oscillator down by the step (4.9 MHz at 5 ps against 1 ps)
* il0 starts the tank at full swing, rising through zero at t = 0
.param fcal=4.02275g detune=0 fset={fcal+detune}
.param tref=1n inj_en=0 mode_trk=0 pump_en=0 vtd0=0 count0=0
.param kvco=145meg cfix=0.5p rloss=691 ineg=1.4m vlim=0.3 ron=75
.param il0=-19m icp=100u gm=1u
.include loop.sp
.option method=trap

.control
set num_threads=1
optran 1 1 1 0 1n 0
tran 2p 200n 0 5p uic
meas tran t1 when v(vdiff)=0 rise=400
meas tran t2 when v(vdiff)=0 rise=700
let f0 = 300/(t2-t1)
set fzero = "$&f0"
meas tran amp0 max v(vdiff) from=150n to=200n
echo "f_vtd0 = $&f0"
echo "amp_vtd0 = $&amp0"
alterparam vtd0=0.1
reset
tran 2p 200n 0 5p uic
meas tran t1 when v(vdiff)=0 rise=400
meas tran t2 when v(vdiff)=0 rise=700
let f1 = 300/(t2-t1)
let kv = (f1-$fzero)/0.1
echo "f_vtd100m = $&f1"
meas tran vtdend find v(vtd) at=199n
echo "vtd_end = $&vtdend"
echo "kvco_hz_per_v = $&kv"
rusage trantime
.endc
.end
