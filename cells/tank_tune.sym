v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
B 4 -60 -100 60 100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=tank_p dir=inout}
T {tank_p} -55 -86 0 0 0.15 0.15 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=tank_n dir=inout}
T {tank_n} -55 -66 0 0 0.15 0.15 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vtune_p dir=in}
T {vtune_p} -55 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vtune_n dir=in}
T {vtune_n} -55 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=band0 dir=in}
T {band0} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=band1 dir=in}
T {band1} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=band2 dir=in}
T {band2} -55 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vdd dir=inout}
T {vdd} -55 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vss dir=inout}
T {vss} -55 74 0 0 0.15 0.15 {}
