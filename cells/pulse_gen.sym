v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
B 4 -60 -100 60 100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=refc dir=in}
T {refc} -55 -86 0 0 0.15 0.15 {}
B 5 -62.5 -50.5 -57.5 -45.5 {name=inj_en dir=in}
T {inj_en} -55 -54 0 0 0.15 0.15 {}
B 5 -62.5 -18.5 -57.5 -13.5 {name=inj_g dir=out}
T {inj_g} -55 -22 0 0 0.15 0.15 {}
B 5 -62.5 13.5 -57.5 18.5 {name=trk dir=out}
T {trk} -55 10 0 0 0.15 0.15 {}
B 5 -62.5 45.5 -57.5 50.5 {name=vdd dir=inout}
T {vdd} -55 42 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vss dir=inout}
T {vss} -55 74 0 0 0.15 0.15 {}
