v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
B 4 -60 -100 60 100 {}
B 5 -62.5 -85.0 -57.5 -80.0 {name=refc dir=in}
T {refc} -55 -86.5 0 0 0.15 0.15 {}
B 5 -62.5 -65.0 -57.5 -60.0 {name=inj_en dir=in}
T {inj_en} -55 -66.5 0 0 0.15 0.15 {}
B 5 -62.5 -45.0 -57.5 -40.0 {name=inj_g dir=out}
T {inj_g} -55 -46.5 0 0 0.15 0.15 {}
B 5 -62.5 -25.0 -57.5 -20.0 {name=trk dir=out}
T {trk} -55 -26.5 0 0 0.15 0.15 {}
B 5 -62.5 -5.0 -57.5 0.0 {name=pcap dir=out}
T {pcap} -55 -6.5 0 0 0.15 0.15 {}
B 5 -62.5 15.0 -57.5 20.0 {name=vdd dir=inout}
T {vdd} -55 13.5 0 0 0.15 0.15 {}
B 5 -62.5 35.0 -57.5 40.0 {name=vss dir=inout}
T {vss} -55 33.5 0 0 0.15 0.15 {}
