v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
B 4 -60 -100 60 100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=tank_p dir=inout}
T {tank_p} -55 -86 0 0 0.15 0.15 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=tank_n dir=inout}
T {tank_n} -55 -66 0 0 0.15 0.15 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=tail dir=inout}
T {tail} -55 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vbp dir=in}
T {vbp} -55 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=en dir=in}
T {en} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vdd dir=inout}
T {vdd} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vss dir=inout}
T {vss} -55 34 0 0 0.15 0.15 {}
