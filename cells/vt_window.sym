v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
B 4 -60 -100 60 100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=vtune_p dir=in}
T {vtune_p} -55 -86 0 0 0.15 0.15 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=vcm dir=in}
T {vcm} -55 -66 0 0 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=vt_hi dir=out}
T {vt_hi} 55 -46 0 1 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=vt_lo dir=out}
T {vt_lo} 55 -26 0 1 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=trk_hi dir=out}
T {trk_hi} 55 -6 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=trk_lo dir=out}
T {trk_lo} 55 14 0 1 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vbn dir=in}
T {vbn} -55 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vdd dir=inout}
T {vdd} -55 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vss dir=inout}
T {vss} -55 74 0 0 0.15 0.15 {}
