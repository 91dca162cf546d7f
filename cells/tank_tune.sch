v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 40 0 0 {name=p1 lab=tank_p}
C {iopin.sym} 40 80 0 0 {name=p2 lab=tank_n}
C {ipin.sym} 40 120 0 0 {name=p3 lab=vtune_p}
C {ipin.sym} 40 160 0 0 {name=p4 lab=vtune_n}
C {ipin.sym} 40 200 0 0 {name=p5 lab=band0}
C {ipin.sym} 40 240 0 0 {name=p6 lab=band1}
C {ipin.sym} 40 280 0 0 {name=p7 lab=band2}
C {iopin.sym} 40 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} 40 360 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=Ca1p model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l1 lab=tank_p}
C {lab_pin.sym} 200 230 0 0 {name=l2 lab=ga1_p}
T {couples the varactors, about 3x their cmax} 230 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 600 200 0 0 {name=Ca1p0 model=cap_var_lvt W=4.05 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l3 lab=ga1_p}
C {lab_pin.sym} 600 230 0 0 {name=l4 lab=wa1}
C {lab_pin.sym} 560 220 0 0 {name=l5 lab=vss}
T {narrow finger, wide ones lose q in the gate poly} 630 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1000 200 0 0 {name=Ca1p1 model=cap_var_lvt W=4.05 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l6 lab=ga1_p}
C {lab_pin.sym} 1000 230 0 0 {name=l7 lab=wa1}
C {lab_pin.sym} 960 220 0 0 {name=l8 lab=vss}
T {repeat} 1030 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=Ra1p W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 470 0 0 {name=l15 lab=ga1_p}
C {lab_pin.sym} 200 530 0 0 {name=l16 lab=vtune_n}
C {lab_pin.sym} 180 500 0 0 {name=l17 lab=vss}
T {20 kohm gate bias, far above the coupling impedance} 230 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=Ca1n model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l18 lab=tank_n}
C {lab_pin.sym} 600 530 0 0 {name=l19 lab=ga1_n}
T {couples the varactors, about 3x their cmax} 630 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1000 500 0 0 {name=Ca1n0 model=cap_var_lvt W=4.05 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l20 lab=ga1_n}
C {lab_pin.sym} 1000 530 0 0 {name=l21 lab=wa1}
C {lab_pin.sym} 960 520 0 0 {name=l22 lab=vss}
T {narrow finger, wide ones lose q in the gate poly} 1030 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1400 500 0 0 {name=Ca1n1 model=cap_var_lvt W=4.05 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 1400 470 0 0 {name=l23 lab=ga1_n}
C {lab_pin.sym} 1400 530 0 0 {name=l24 lab=wa1}
C {lab_pin.sym} 1360 520 0 0 {name=l25 lab=vss}
T {repeat} 1430 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=Ra1n W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l32 lab=ga1_n}
C {lab_pin.sym} 600 830 0 0 {name=l33 lab=vtune_n}
C {lab_pin.sym} 580 800 0 0 {name=l34 lab=vss}
T {20 kohm gate bias, far above the coupling impedance} 630 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 800 0 0 {name=Ra1w W=0.35 L=2.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 770 0 0 {name=l35 lab=wa1}
C {lab_pin.sym} 1000 830 0 0 {name=l36 lab=vlo1}
C {lab_pin.sym} 980 800 0 0 {name=l37 lab=vss}
T {10 kohm, half the gate bias for equal common-mode impedance} 1030 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=Cb1p model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l38 lab=tank_p}
C {lab_pin.sym} 1400 830 0 0 {name=l39 lab=gb1_p}
T {couples the varactors, about 3x their cmax} 1430 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1800 800 0 0 {name=Cb1p0 model=cap_var_lvt W=4.05 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l40 lab=gb1_p}
C {lab_pin.sym} 1800 830 0 0 {name=l41 lab=wb1}
C {lab_pin.sym} 1760 820 0 0 {name=l42 lab=vss}
T {narrow finger, wide ones lose q in the gate poly} 1830 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 200 1100 0 0 {name=Cb1p1 model=cap_var_lvt W=4.05 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 200 1070 0 0 {name=l43 lab=gb1_p}
C {lab_pin.sym} 200 1130 0 0 {name=l44 lab=wb1}
C {lab_pin.sym} 160 1120 0 0 {name=l45 lab=vss}
T {repeat} 230 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1100 0 0 {name=Rb1p W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1070 0 0 {name=l52 lab=gb1_p}
C {lab_pin.sym} 1400 1130 0 0 {name=l53 lab=vhi1}
C {lab_pin.sym} 1380 1100 0 0 {name=l54 lab=vss}
T {20 kohm gate bias, far above the coupling impedance} 1430 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1100 0 0 {name=Cb1n model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 0 {name=l55 lab=tank_n}
C {lab_pin.sym} 1800 1130 0 0 {name=l56 lab=gb1_n}
T {couples the varactors, about 3x their cmax} 1830 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 200 1400 0 0 {name=Cb1n0 model=cap_var_lvt W=4.05 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l57 lab=gb1_n}
C {lab_pin.sym} 200 1430 0 0 {name=l58 lab=wb1}
C {lab_pin.sym} 160 1420 0 0 {name=l59 lab=vss}
T {narrow finger, wide ones lose q in the gate poly} 230 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 600 1400 0 0 {name=Cb1n1 model=cap_var_lvt W=4.05 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l60 lab=gb1_n}
C {lab_pin.sym} 600 1430 0 0 {name=l61 lab=wb1}
C {lab_pin.sym} 560 1420 0 0 {name=l62 lab=vss}
T {repeat} 630 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1400 0 0 {name=Rb1n W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1370 0 0 {name=l69 lab=gb1_n}
C {lab_pin.sym} 1800 1430 0 0 {name=l70 lab=vhi1}
C {lab_pin.sym} 1780 1400 0 0 {name=l71 lab=vss}
T {20 kohm gate bias, far above the coupling impedance} 1830 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1700 0 0 {name=Rb1w W=0.35 L=2.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1670 0 0 {name=l72 lab=wb1}
C {lab_pin.sym} 200 1730 0 0 {name=l73 lab=vtune_p}
C {lab_pin.sym} 180 1700 0 0 {name=l74 lab=vss}
T {10 kohm, half the gate bias for equal common-mode impedance} 230 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1700 0 0 {name=Ca2p model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1670 0 0 {name=l75 lab=tank_p}
C {lab_pin.sym} 600 1730 0 0 {name=l76 lab=ga2_p}
T {couples the varactors, about 3x their cmax} 630 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1000 1700 0 0 {name=Ca2p0 model=cap_var_lvt W=4.05 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 1000 1670 0 0 {name=l77 lab=ga2_p}
C {lab_pin.sym} 1000 1730 0 0 {name=l78 lab=wa2}
C {lab_pin.sym} 960 1720 0 0 {name=l79 lab=vss}
T {narrow finger, wide ones lose q in the gate poly} 1030 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1400 1700 0 0 {name=Ca2p1 model=cap_var_lvt W=4.05 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 1400 1670 0 0 {name=l80 lab=ga2_p}
C {lab_pin.sym} 1400 1730 0 0 {name=l81 lab=wa2}
C {lab_pin.sym} 1360 1720 0 0 {name=l82 lab=vss}
T {repeat} 1430 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 2000 0 0 {name=Ra2p W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1970 0 0 {name=l89 lab=ga2_p}
C {lab_pin.sym} 600 2030 0 0 {name=l90 lab=vtune_n}
C {lab_pin.sym} 580 2000 0 0 {name=l91 lab=vss}
T {20 kohm gate bias, far above the coupling impedance} 630 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2000 0 0 {name=Ca2n model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 0 {name=l92 lab=tank_n}
C {lab_pin.sym} 1000 2030 0 0 {name=l93 lab=ga2_n}
T {couples the varactors, about 3x their cmax} 1030 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1400 2000 0 0 {name=Ca2n0 model=cap_var_lvt W=4.05 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 1400 1970 0 0 {name=l94 lab=ga2_n}
C {lab_pin.sym} 1400 2030 0 0 {name=l95 lab=wa2}
C {lab_pin.sym} 1360 2020 0 0 {name=l96 lab=vss}
T {narrow finger, wide ones lose q in the gate poly} 1430 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1800 2000 0 0 {name=Ca2n1 model=cap_var_lvt W=4.05 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 0 {name=l97 lab=ga2_n}
C {lab_pin.sym} 1800 2030 0 0 {name=l98 lab=wa2}
C {lab_pin.sym} 1760 2020 0 0 {name=l99 lab=vss}
T {repeat} 1830 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2300 0 0 {name=Ra2n W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2270 0 0 {name=l106 lab=ga2_n}
C {lab_pin.sym} 1000 2330 0 0 {name=l107 lab=vtune_n}
C {lab_pin.sym} 980 2300 0 0 {name=l108 lab=vss}
T {20 kohm gate bias, far above the coupling impedance} 1030 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 2300 0 0 {name=Ra2w W=0.35 L=2.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 2270 0 0 {name=l109 lab=wa2}
C {lab_pin.sym} 1400 2330 0 0 {name=l110 lab=vlo2}
C {lab_pin.sym} 1380 2300 0 0 {name=l111 lab=vss}
T {10 kohm, half the gate bias for equal common-mode impedance} 1430 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2300 0 0 {name=Cb2p model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 2270 0 0 {name=l112 lab=tank_p}
C {lab_pin.sym} 1800 2330 0 0 {name=l113 lab=gb2_p}
T {couples the varactors, about 3x their cmax} 1830 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 200 2600 0 0 {name=Cb2p0 model=cap_var_lvt W=4.05 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 200 2570 0 0 {name=l114 lab=gb2_p}
C {lab_pin.sym} 200 2630 0 0 {name=l115 lab=wb2}
C {lab_pin.sym} 160 2620 0 0 {name=l116 lab=vss}
T {narrow finger, wide ones lose q in the gate poly} 230 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 600 2600 0 0 {name=Cb2p1 model=cap_var_lvt W=4.05 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 600 2570 0 0 {name=l117 lab=gb2_p}
C {lab_pin.sym} 600 2630 0 0 {name=l118 lab=wb2}
C {lab_pin.sym} 560 2620 0 0 {name=l119 lab=vss}
T {repeat} 630 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 2600 0 0 {name=Rb2p W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 2570 0 0 {name=l126 lab=gb2_p}
C {lab_pin.sym} 1800 2630 0 0 {name=l127 lab=vhi2}
C {lab_pin.sym} 1780 2600 0 0 {name=l128 lab=vss}
T {20 kohm gate bias, far above the coupling impedance} 1830 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2900 0 0 {name=Cb2n model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2870 0 0 {name=l129 lab=tank_n}
C {lab_pin.sym} 200 2930 0 0 {name=l130 lab=gb2_n}
T {couples the varactors, about 3x their cmax} 230 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 600 2900 0 0 {name=Cb2n0 model=cap_var_lvt W=4.05 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 600 2870 0 0 {name=l131 lab=gb2_n}
C {lab_pin.sym} 600 2930 0 0 {name=l132 lab=wb2}
C {lab_pin.sym} 560 2920 0 0 {name=l133 lab=vss}
T {narrow finger, wide ones lose q in the gate poly} 630 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1000 2900 0 0 {name=Cb2n1 model=cap_var_lvt W=4.05 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 1000 2870 0 0 {name=l134 lab=gb2_n}
C {lab_pin.sym} 1000 2930 0 0 {name=l135 lab=wb2}
C {lab_pin.sym} 960 2920 0 0 {name=l136 lab=vss}
T {repeat} 1030 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 3200 0 0 {name=Rb2n W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3170 0 0 {name=l143 lab=gb2_n}
C {lab_pin.sym} 200 3230 0 0 {name=l144 lab=vhi2}
C {lab_pin.sym} 180 3200 0 0 {name=l145 lab=vss}
T {20 kohm gate bias, far above the coupling impedance} 230 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 3200 0 0 {name=Rb2w W=0.35 L=2.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 3170 0 0 {name=l146 lab=wb2}
C {lab_pin.sym} 600 3230 0 0 {name=l147 lab=vtune_p}
C {lab_pin.sym} 580 3200 0 0 {name=l148 lab=vss}
T {10 kohm, half the gate bias for equal common-mode impedance} 630 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 3200 0 0 {name=Rref1 W=0.35 L=7.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 3170 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1000 3230 0 0 {name=l150 lab=vhi2}
C {lab_pin.sym} 980 3200 0 0 {name=l151 lab=vss}
T {offset divider, ratios of vdd like vcm} 1030 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 3200 0 0 {name=Rref2 W=0.35 L=30.87 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 3170 0 0 {name=l152 lab=vhi2}
C {lab_pin.sym} 1400 3230 0 0 {name=l153 lab=vhi1}
C {lab_pin.sym} 1380 3200 0 0 {name=l154 lab=vss}
T {offset divider, ratios of vdd like vcm} 1430 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 3200 0 0 {name=Rref3 W=0.35 L=15.43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 3170 0 0 {name=l155 lab=vhi1}
C {lab_pin.sym} 1800 3230 0 0 {name=l156 lab=vlo1}
C {lab_pin.sym} 1780 3200 0 0 {name=l157 lab=vss}
T {offset divider, ratios of vdd like vcm} 1830 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 3500 0 0 {name=Rref4 W=0.35 L=30.87 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3470 0 0 {name=l158 lab=vlo1}
C {lab_pin.sym} 200 3530 0 0 {name=l159 lab=vlo2}
C {lab_pin.sym} 180 3500 0 0 {name=l160 lab=vss}
T {offset divider, ratios of vdd like vcm} 230 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 3500 0 0 {name=Rref5 W=0.35 L=7.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 3470 0 0 {name=l161 lab=vlo2}
C {lab_pin.sym} 600 3530 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 580 3500 0 0 {name=l163 lab=vss}
T {offset divider, ratios of vdd like vcm} 630 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 3500 0 0 {name=Cref1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 3470 0 0 {name=l164 lab=vhi2}
C {lab_pin.sym} 1000 3530 0 0 {name=l165 lab=vss}
T {filters supply noise off the varactors} 1030 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3500 0 0 {name=Cref2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 3470 0 0 {name=l166 lab=vhi1}
C {lab_pin.sym} 1400 3530 0 0 {name=l167 lab=vss}
T {filters supply noise off the varactors} 1430 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3500 0 0 {name=Cref3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 3470 0 0 {name=l168 lab=vlo1}
C {lab_pin.sym} 1800 3530 0 0 {name=l169 lab=vss}
T {filters supply noise off the varactors} 1830 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3800 0 0 {name=Cref4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 3770 0 0 {name=l170 lab=vlo2}
C {lab_pin.sym} 200 3830 0 0 {name=l171 lab=vss}
T {filters supply noise off the varactors} 230 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3800 0 0 {name=C5 model=cap_mim_m3_1 W=4.9 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 3770 0 0 {name=l172 lab=tank_p}
C {lab_pin.sym} 600 3830 0 0 {name=l173 lab=tank_n}
T {only fixed mim across the tank, sets the centre} 630 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 3800 0 0 {name=C6 model=cap_mim_m3_1 W=2.4 L=2.46 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 3770 0 0 {name=l174 lab=tank_p}
C {lab_pin.sym} 1000 3830 0 0 {name=l175 lab=sp0}
T {bank bit 0, 1 unit} 1030 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3800 0 0 {name=C7 model=cap_mim_m3_1 W=2.4 L=2.46 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 3770 0 0 {name=l176 lab=tank_n}
C {lab_pin.sym} 1400 3830 0 0 {name=l177 lab=sn0}
T {bank bit 0, 1 unit} 1430 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3800 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3770 0 1 {name=l178 lab=sp0}
C {lab_pin.sym} 1780 3800 0 0 {name=l179 lab=on0}
C {lab_pin.sym} 1820 3830 0 1 {name=l180 lab=sn0}
C {lab_pin.sym} 1820 3800 0 1 {name=l181 lab=vss}
T {bank switch, 4 um fingers, the 3 um bin fails at ff_cold} 1830 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 4100 0 0 {name=R4 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 4070 0 0 {name=l182 lab=sp0}
C {lab_pin.sym} 200 4130 0 0 {name=l183 lab=off0}
C {lab_pin.sym} 180 4100 0 0 {name=l184 lab=vss}
T {40 kohm, off nodes held at vdd} 230 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 4100 0 0 {name=R5 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 4070 0 0 {name=l185 lab=sn0}
C {lab_pin.sym} 600 4130 0 0 {name=l186 lab=off0}
C {lab_pin.sym} 580 4100 0 0 {name=l187 lab=vss}
T {40 kohm, off nodes held at vdd} 630 4040 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1000 4100 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 4100 0 0 {name=l188 lab=band0}
C {lab_pin.sym} 1040 4100 0 1 {name=l189 lab=on0}
T {switch gate, on while the bit is low} 1030 4040 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1400 4100 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 4100 0 0 {name=l190 lab=on0}
C {lab_pin.sym} 1440 4100 0 1 {name=l191 lab=off0}
T {switch bias, high while the bit is high} 1430 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 4100 0 0 {name=C8 model=cap_mim_m3_1 W=4.8 L=2.46 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 4070 0 0 {name=l192 lab=tank_p}
C {lab_pin.sym} 1800 4130 0 0 {name=l193 lab=sp1}
T {bank bit 1, 2 unit} 1830 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 4400 0 0 {name=C9 model=cap_mim_m3_1 W=4.8 L=2.46 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 4370 0 0 {name=l194 lab=tank_n}
C {lab_pin.sym} 200 4430 0 0 {name=l195 lab=sn1}
T {bank bit 1, 2 unit} 230 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4400 0 0 {name=M2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4370 0 1 {name=l196 lab=sp1}
C {lab_pin.sym} 580 4400 0 0 {name=l197 lab=on1}
C {lab_pin.sym} 620 4430 0 1 {name=l198 lab=sn1}
C {lab_pin.sym} 620 4400 0 1 {name=l199 lab=vss}
T {bank switch, 4 um fingers, the 3 um bin fails at ff_cold} 630 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 4400 0 0 {name=R6 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 4370 0 0 {name=l200 lab=sp1}
C {lab_pin.sym} 1000 4430 0 0 {name=l201 lab=off1}
C {lab_pin.sym} 980 4400 0 0 {name=l202 lab=vss}
T {40 kohm, off nodes held at vdd} 1030 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 4400 0 0 {name=R7 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 4370 0 0 {name=l203 lab=sn1}
C {lab_pin.sym} 1400 4430 0 0 {name=l204 lab=off1}
C {lab_pin.sym} 1380 4400 0 0 {name=l205 lab=vss}
T {40 kohm, off nodes held at vdd} 1430 4340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1800 4400 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1760 4400 0 0 {name=l206 lab=band1}
C {lab_pin.sym} 1840 4400 0 1 {name=l207 lab=on1}
T {switch gate, on while the bit is low} 1830 4340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 4700 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 4700 0 0 {name=l208 lab=on1}
C {lab_pin.sym} 240 4700 0 1 {name=l209 lab=off1}
T {switch bias, high while the bit is high} 230 4640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 4700 0 0 {name=C10 model=cap_mim_m3_1 W=9.6 L=2.46 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 4670 0 0 {name=l210 lab=tank_p}
C {lab_pin.sym} 600 4730 0 0 {name=l211 lab=sp2}
T {bank bit 2, 4 unit} 630 4640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 4700 0 0 {name=C11 model=cap_mim_m3_1 W=9.6 L=2.46 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 4670 0 0 {name=l212 lab=tank_n}
C {lab_pin.sym} 1000 4730 0 0 {name=l213 lab=sn2}
T {bank bit 2, 4 unit} 1030 4640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 4700 0 0 {name=M3 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 4670 0 1 {name=l214 lab=sp2}
C {lab_pin.sym} 1380 4700 0 0 {name=l215 lab=on2}
C {lab_pin.sym} 1420 4730 0 1 {name=l216 lab=sn2}
C {lab_pin.sym} 1420 4700 0 1 {name=l217 lab=vss}
T {bank switch, 4 um fingers, the 3 um bin fails at ff_cold} 1430 4640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 4700 0 0 {name=R8 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 4670 0 0 {name=l218 lab=sp2}
C {lab_pin.sym} 1800 4730 0 0 {name=l219 lab=off2}
C {lab_pin.sym} 1780 4700 0 0 {name=l220 lab=vss}
T {40 kohm, off nodes held at vdd} 1830 4640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 5000 0 0 {name=R9 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 4970 0 0 {name=l221 lab=sn2}
C {lab_pin.sym} 200 5030 0 0 {name=l222 lab=off2}
C {lab_pin.sym} 180 5000 0 0 {name=l223 lab=vss}
T {40 kohm, off nodes held at vdd} 230 4940 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 600 5000 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 5000 0 0 {name=l224 lab=band2}
C {lab_pin.sym} 640 5000 0 1 {name=l225 lab=on2}
T {switch gate, on while the bit is low} 630 4940 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1000 5000 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 5000 0 0 {name=l226 lab=on2}
C {lab_pin.sym} 1040 5000 0 1 {name=l227 lab=off2}
T {switch bias, high while the bit is high} 1030 4940 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 5330 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 0 5300 0 0 {name=lw1a lab=ga1_p}
C {lab_pin.sym} 0 5360 0 0 {name=lw1b lab=vss}
C {devices/capa.sym} 120 5330 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 120 5300 0 0 {name=lw2a lab=wa1}
C {lab_pin.sym} 120 5360 0 0 {name=lw2b lab=vss}
C {devices/capa.sym} 240 5330 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 240 5300 0 0 {name=lw3a lab=ga1_n}
C {lab_pin.sym} 240 5360 0 0 {name=lw3b lab=vss}
C {devices/capa.sym} 360 5330 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 360 5300 0 0 {name=lw4a lab=vlo1}
C {lab_pin.sym} 360 5360 0 0 {name=lw4b lab=vss}
C {devices/capa.sym} 480 5330 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 480 5300 0 0 {name=lw5a lab=gb1_p}
C {lab_pin.sym} 480 5360 0 0 {name=lw5b lab=vss}
C {devices/capa.sym} 600 5330 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} 600 5300 0 0 {name=lw6a lab=wb1}
C {lab_pin.sym} 600 5360 0 0 {name=lw6b lab=vss}
C {devices/capa.sym} 720 5330 0 0 {name=Cw7 m=1 value=1f}
C {lab_pin.sym} 720 5300 0 0 {name=lw7a lab=vhi1}
C {lab_pin.sym} 720 5360 0 0 {name=lw7b lab=vss}
C {devices/capa.sym} 840 5330 0 0 {name=Cw8 m=1 value=1f}
C {lab_pin.sym} 840 5300 0 0 {name=lw8a lab=gb1_n}
C {lab_pin.sym} 840 5360 0 0 {name=lw8b lab=vss}
C {devices/capa.sym} 960 5330 0 0 {name=Cw9 m=1 value=1f}
C {lab_pin.sym} 960 5300 0 0 {name=lw9a lab=ga2_p}
C {lab_pin.sym} 960 5360 0 0 {name=lw9b lab=vss}
C {devices/capa.sym} 1080 5330 0 0 {name=Cw10 m=1 value=1f}
C {lab_pin.sym} 1080 5300 0 0 {name=lw10a lab=wa2}
C {lab_pin.sym} 1080 5360 0 0 {name=lw10b lab=vss}
C {devices/capa.sym} 0 5480 0 0 {name=Cw11 m=1 value=1f}
C {lab_pin.sym} 0 5450 0 0 {name=lw11a lab=ga2_n}
C {lab_pin.sym} 0 5510 0 0 {name=lw11b lab=vss}
C {devices/capa.sym} 120 5480 0 0 {name=Cw12 m=1 value=1f}
C {lab_pin.sym} 120 5450 0 0 {name=lw12a lab=vlo2}
C {lab_pin.sym} 120 5510 0 0 {name=lw12b lab=vss}
C {devices/capa.sym} 240 5480 0 0 {name=Cw13 m=1 value=1f}
C {lab_pin.sym} 240 5450 0 0 {name=lw13a lab=gb2_p}
C {lab_pin.sym} 240 5510 0 0 {name=lw13b lab=vss}
C {devices/capa.sym} 360 5480 0 0 {name=Cw14 m=1 value=1f}
C {lab_pin.sym} 360 5450 0 0 {name=lw14a lab=wb2}
C {lab_pin.sym} 360 5510 0 0 {name=lw14b lab=vss}
C {devices/capa.sym} 480 5480 0 0 {name=Cw15 m=1 value=1f}
C {lab_pin.sym} 480 5450 0 0 {name=lw15a lab=vhi2}
C {lab_pin.sym} 480 5510 0 0 {name=lw15b lab=vss}
C {devices/capa.sym} 600 5480 0 0 {name=Cw16 m=1 value=1f}
C {lab_pin.sym} 600 5450 0 0 {name=lw16a lab=gb2_n}
C {lab_pin.sym} 600 5510 0 0 {name=lw16b lab=vss}
C {devices/capa.sym} 720 5480 0 0 {name=Cw17 m=1 value=1f}
C {lab_pin.sym} 720 5450 0 0 {name=lw17a lab=sp0}
C {lab_pin.sym} 720 5510 0 0 {name=lw17b lab=vss}
C {devices/capa.sym} 840 5480 0 0 {name=Cw18 m=1 value=1f}
C {lab_pin.sym} 840 5450 0 0 {name=lw18a lab=sn0}
C {lab_pin.sym} 840 5510 0 0 {name=lw18b lab=vss}
C {devices/capa.sym} 960 5480 0 0 {name=Cw19 m=1 value=1f}
C {lab_pin.sym} 960 5450 0 0 {name=lw19a lab=on0}
C {lab_pin.sym} 960 5510 0 0 {name=lw19b lab=vss}
C {devices/capa.sym} 1080 5480 0 0 {name=Cw20 m=1 value=1f}
C {lab_pin.sym} 1080 5450 0 0 {name=lw20a lab=off0}
C {lab_pin.sym} 1080 5510 0 0 {name=lw20b lab=vss}
C {devices/capa.sym} 0 5630 0 0 {name=Cw21 m=1 value=1f}
C {lab_pin.sym} 0 5600 0 0 {name=lw21a lab=sp1}
C {lab_pin.sym} 0 5660 0 0 {name=lw21b lab=vss}
C {devices/capa.sym} 120 5630 0 0 {name=Cw22 m=1 value=1f}
C {lab_pin.sym} 120 5600 0 0 {name=lw22a lab=sn1}
C {lab_pin.sym} 120 5660 0 0 {name=lw22b lab=vss}
C {devices/capa.sym} 240 5630 0 0 {name=Cw23 m=1 value=1f}
C {lab_pin.sym} 240 5600 0 0 {name=lw23a lab=on1}
C {lab_pin.sym} 240 5660 0 0 {name=lw23b lab=vss}
C {devices/capa.sym} 360 5630 0 0 {name=Cw24 m=1 value=1f}
C {lab_pin.sym} 360 5600 0 0 {name=lw24a lab=off1}
C {lab_pin.sym} 360 5660 0 0 {name=lw24b lab=vss}
C {devices/capa.sym} 480 5630 0 0 {name=Cw25 m=1 value=1f}
C {lab_pin.sym} 480 5600 0 0 {name=lw25a lab=sp2}
C {lab_pin.sym} 480 5660 0 0 {name=lw25b lab=vss}
C {devices/capa.sym} 600 5630 0 0 {name=Cw26 m=1 value=1f}
C {lab_pin.sym} 600 5600 0 0 {name=lw26a lab=sn2}
C {lab_pin.sym} 600 5660 0 0 {name=lw26b lab=vss}
C {devices/capa.sym} 720 5630 0 0 {name=Cw27 m=1 value=1f}
C {lab_pin.sym} 720 5600 0 0 {name=lw27a lab=on2}
C {lab_pin.sym} 720 5660 0 0 {name=lw27b lab=vss}
C {devices/capa.sym} 840 5630 0 0 {name=Cw28 m=1 value=1f}
C {lab_pin.sym} 840 5600 0 0 {name=lw28a lab=off2}
C {lab_pin.sym} 840 5660 0 0 {name=lw28b lab=vss}
T {estimated wire loads, 1 ff on each inner net} 0 5240 0 0 0.2 0.2 {}
