v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
B 4 -60 -110 60 110 {}
B 5 -62.5 -95.0 -57.5 -90.0 {name=tank_p dir=in}
T {tank_p} -55 -96.5 0 0 0.15 0.15 {}
B 5 -62.5 -75.0 -57.5 -70.0 {name=tank_n dir=in}
T {tank_n} -55 -76.5 0 0 0.15 0.15 {}
B 5 -62.5 -55.0 -57.5 -50.0 {name=trk dir=in}
T {trk} -55 -56.5 0 0 0.15 0.15 {}
B 5 -62.5 -35.0 -57.5 -30.0 {name=pcap dir=in}
T {pcap} -55 -36.5 0 0 0.15 0.15 {}
B 5 -62.5 -15.0 -57.5 -10.0 {name=ck_n dir=in}
T {ck_n} -55 -16.5 0 0 0.15 0.15 {}
B 5 -62.5 5.0 -57.5 10.0 {name=vs_p dir=out}
T {vs_p} -55 3.5 0 0 0.15 0.15 {}
B 5 -62.5 25.0 -57.5 30.0 {name=vs_n dir=out}
T {vs_n} -55 23.5 0 0 0.15 0.15 {}
B 5 -62.5 45.0 -57.5 50.0 {name=pol dir=out}
T {pol} -55 43.5 0 0 0.15 0.15 {}
B 5 -62.5 65.0 -57.5 70.0 {name=vdd dir=inout}
T {vdd} -55 63.5 0 0 0.15 0.15 {}
B 5 -62.5 85.0 -57.5 90.0 {name=vss dir=inout}
T {vss} -55 83.5 0 0 0.15 0.15 {}
