v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
B 4 -60 -100 60 100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=up dir=in}
T {up} -55 -86 0 0 0.15 0.15 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=upb dir=in}
T {upb} -55 -76 0 0 0.15 0.15 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=dn dir=in}
T {dn} -55 -66 0 0 0.15 0.15 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=dnb dir=in}
T {dnb} -55 -56 0 0 0.15 0.15 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vs_p dir=in}
T {vs_p} -55 -46 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=vs_n dir=in}
T {vs_n} -55 -36 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=mode_trk dir=in}
T {mode_trk} -55 -26 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=pump_en dir=in}
T {pump_en} -55 -16 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=gm_sel0 dir=in}
T {gm_sel0} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=gm_sel1 dir=in}
T {gm_sel1} -55 4 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vbn dir=in}
T {vbn} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vbp dir=in}
T {vbp} -55 24 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vcm dir=in}
T {vcm} -55 34 0 0 0.15 0.15 {}
B 5 57.5 47.5 62.5 52.5 {name=vtune_p dir=out}
T {vtune_p} 55 44 0 1 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=vtune_n dir=out}
T {vtune_n} 55 54 0 1 0.15 0.15 {}
B 5 -62.5 67.5 -57.5 72.5 {name=vdd dir=inout}
T {vdd} -55 64 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vss dir=inout}
T {vss} -55 74 0 0 0.15 0.15 {}
