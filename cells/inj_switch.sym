v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
B 4 -60 -100 60 100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=tank_p dir=inout}
T {tank_p} -55 -86 0 0 0.15 0.15 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=tank_n dir=inout}
T {tank_n} -55 -66 0 0 0.15 0.15 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=inj_g dir=in}
T {inj_g} -55 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vss dir=inout}
T {vss} -55 -26 0 0 0.15 0.15 {}
