risinj behavioural loop, acquisition with the pfd pump

* tank 5 MHz above 4 GHz at vtune 0, first fb edge 0.5 ns ahead of ref at the pfd
* fcal is the free.sp value for 4.000 GHz at vtune 0 under the 5 ps step
* il0 starts the tank at full swing, rising through zero at t = 0
.param fcal=4.02275g detune=5meg fset={fcal+detune}
.param tref=0.69n inj_en=0 mode_trk=0 pump_en=1 vtd0=0 count0=0
.param kvco=145meg cfix=0.5p rloss=691 ineg=1.4m vlim=0.3 ron=75
.param il0=-19m icp=100u gm=1u
.include loop.sp
.option method=trap

.control
set num_threads=1
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
tran 2p 1u 0 5p uic
rusage trantime
linearize v(ref) v(vdiff) v(vtd)
wrdata acquire.txt v(ref) v(vdiff) v(vtd)
.endc
.end
