v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
B 4 -60 -100 60 100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=ref dir=in}
T {ref} -55 -86 0 0 0.15 0.15 {}
B 5 -62.5 -29.1667 -57.5 -24.1667 {name=refc dir=out}
T {refc} -55 -32.6667 0 0 0.15 0.15 {}
B 5 -62.5 24.1667 -57.5 29.1667 {name=vdd dir=inout}
T {vdd} -55 20.6667 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vss dir=inout}
T {vss} -55 74 0 0 0.15 0.15 {}
