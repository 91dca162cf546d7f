v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
B 4 -60 -100 60 100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=refc dir=in}
T {refc} -55 -86 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=clk_ctrl dir=out}
T {clk_ctrl} -55 -36 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vdd dir=inout}
T {vdd} -55 24 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vss dir=inout}
T {vss} -55 74 0 0 0.15 0.15 {}
