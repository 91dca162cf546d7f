v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 0 0 1 {name=p_tank_p lab=tank_p}
C {iopin.sym} 40 360 0 1 {name=p_tank_n lab=tank_n}
C {ipin.sym} 40 700 0 0 {name=p_vtune_p lab=vtune_p}
C {ipin.sym} 40 740 0 0 {name=p_vtune_n lab=vtune_n}
C {ipin.sym} 40 780 0 0 {name=p_band0 lab=band0}
C {ipin.sym} 40 820 0 0 {name=p_band1 lab=band1}
C {ipin.sym} 40 860 0 0 {name=p_band2 lab=band2}
C {iopin.sym} 40 900 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 40 940 0 0 {name=p_vss lab=vss}
N 40 0 3600 0 {lab=tank_p}
N 40 360 3600 360 {lab=tank_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 30 0 0 {name=Ca1p model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 330 2 0 {name=Ca1n model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
N 200 100 300 100 {lab=ga1_p}
N 300 100 400 100 {lab=ga1_p}
N 400 100 450 100 {lab=ga1_p}
N 450 100 600 100 {lab=ga1_p}
C {sky130_fd_pr/cap_var_lvt.sym} 300 130 0 0 {name=Ca1p0 model=cap_var_lvt W=4.2 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 260 150 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 400 130 0 0 {name=Ca1p1 model=cap_var_lvt W=4.2 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 360 150 0 0 {name=l2 sig_type=std_logic lab=vss}
N 300 160 400 160 {lab=wa1}
C {sky130_fd_pr/res_high_po.sym} 600 130 0 0 {name=Ra1p W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 160 0 1 {name=l3 sig_type=std_logic lab=vtune_n}
C {lab_pin.sym} 580 130 0 0 {name=l4 sig_type=std_logic lab=vss}
N 200 300 300 300 {lab=ga1_n}
N 300 300 400 300 {lab=ga1_n}
N 400 300 450 300 {lab=ga1_n}
N 450 300 600 300 {lab=ga1_n}
C {sky130_fd_pr/cap_var_lvt.sym} 300 270 2 0 {name=Ca1n0 model=cap_var_lvt W=4.2 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 340 250 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 400 270 2 0 {name=Ca1n1 model=cap_var_lvt W=4.2 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 440 250 0 1 {name=l6 sig_type=std_logic lab=vss}
N 300 240 400 240 {lab=wa1}
C {sky130_fd_pr/res_high_po.sym} 600 270 2 0 {name=Ra1n W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 240 0 1 {name=l7 sig_type=std_logic lab=vtune_n}
C {lab_pin.sym} 620 270 0 1 {name=l8 sig_type=std_logic lab=vss}
N 200 60 200 100 {lab=ga1_p}
C {lab_wire.sym} 450 100 0 0 {name=l9 sig_type=std_logic lab=ga1_p}
C {lab_wire.sym} 450 300 0 0 {name=l10 sig_type=std_logic lab=ga1_n}
C {lab_wire.sym} 450 200 0 0 {name=l11 sig_type=std_logic lab=wa1}
N 400 160 400 200 {lab=wa1}
N 400 200 400 240 {lab=wa1}
N 400 200 450 200 {lab=wa1}
N 450 200 500 200 {lab=wa1}
C {sky130_fd_pr/res_high_po.sym} 500 230 0 0 {name=Ra1w W=0.35 L=2.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 260 0 1 {name=l12 sig_type=std_logic lab=vlo1}
C {lab_pin.sym} 480 230 0 0 {name=l13 sig_type=std_logic lab=vss}
T {couples the varactors, about 5x their cmax, for reach over the search window at ss_hot} 220 -60 0 0 0.2 0.2 {}
T {narrow fingers, wide ones lose q in the gate poly} 320 -30 0 0 0.2 0.2 {}
T {20 kohm gate bias, far above the coupling impedance} 620 60 0 0 0.2 0.2 {}
T {10 kohm well bias, half the gate bias for equal common-mode impedance} 520 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 30 0 0 {name=Cb1p model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 330 2 0 {name=Cb1n model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
N 760 100 860 100 {lab=gb1_p}
N 860 100 960 100 {lab=gb1_p}
N 960 100 1010 100 {lab=gb1_p}
N 1010 100 1160 100 {lab=gb1_p}
C {sky130_fd_pr/cap_var_lvt.sym} 860 130 0 0 {name=Cb1p0 model=cap_var_lvt W=4.2 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 820 150 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 960 130 0 0 {name=Cb1p1 model=cap_var_lvt W=4.2 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 920 150 0 0 {name=l15 sig_type=std_logic lab=vss}
N 860 160 960 160 {lab=wb1}
C {sky130_fd_pr/res_high_po.sym} 1160 130 0 0 {name=Rb1p W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 160 0 1 {name=l16 sig_type=std_logic lab=vhi1}
C {lab_pin.sym} 1140 130 0 0 {name=l17 sig_type=std_logic lab=vss}
N 760 300 860 300 {lab=gb1_n}
N 860 300 960 300 {lab=gb1_n}
N 960 300 1010 300 {lab=gb1_n}
N 1010 300 1160 300 {lab=gb1_n}
C {sky130_fd_pr/cap_var_lvt.sym} 860 270 2 0 {name=Cb1n0 model=cap_var_lvt W=4.2 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 900 250 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 960 270 2 0 {name=Cb1n1 model=cap_var_lvt W=4.2 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 1000 250 0 1 {name=l19 sig_type=std_logic lab=vss}
N 860 240 960 240 {lab=wb1}
C {sky130_fd_pr/res_high_po.sym} 1160 270 2 0 {name=Rb1n W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 240 0 1 {name=l20 sig_type=std_logic lab=vhi1}
C {lab_pin.sym} 1180 270 0 1 {name=l21 sig_type=std_logic lab=vss}
N 760 60 760 100 {lab=gb1_p}
C {lab_wire.sym} 1010 100 0 0 {name=l22 sig_type=std_logic lab=gb1_p}
C {lab_wire.sym} 1010 300 0 0 {name=l23 sig_type=std_logic lab=gb1_n}
C {lab_wire.sym} 1010 200 0 0 {name=l24 sig_type=std_logic lab=wb1}
N 960 160 960 200 {lab=wb1}
N 960 200 960 240 {lab=wb1}
N 960 200 1010 200 {lab=wb1}
N 1010 200 1060 200 {lab=wb1}
C {sky130_fd_pr/res_high_po.sym} 1060 230 0 0 {name=Rb1w W=0.35 L=2.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 260 0 1 {name=l25 sig_type=std_logic lab=vtune_p}
C {lab_pin.sym} 1040 230 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 30 0 0 {name=Ca2p model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 330 2 0 {name=Ca2n model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
N 1320 100 1420 100 {lab=ga2_p}
N 1420 100 1520 100 {lab=ga2_p}
N 1520 100 1570 100 {lab=ga2_p}
N 1570 100 1720 100 {lab=ga2_p}
C {sky130_fd_pr/cap_var_lvt.sym} 1420 130 0 0 {name=Ca2p0 model=cap_var_lvt W=4.2 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 1380 150 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 1520 130 0 0 {name=Ca2p1 model=cap_var_lvt W=4.2 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l28 sig_type=std_logic lab=vss}
N 1420 160 1520 160 {lab=wa2}
C {sky130_fd_pr/res_high_po.sym} 1720 130 0 0 {name=Ra2p W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 160 0 1 {name=l29 sig_type=std_logic lab=vtune_n}
C {lab_pin.sym} 1700 130 0 0 {name=l30 sig_type=std_logic lab=vss}
N 1320 300 1420 300 {lab=ga2_n}
N 1420 300 1520 300 {lab=ga2_n}
N 1520 300 1570 300 {lab=ga2_n}
N 1570 300 1720 300 {lab=ga2_n}
C {sky130_fd_pr/cap_var_lvt.sym} 1420 270 2 0 {name=Ca2n0 model=cap_var_lvt W=4.2 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 1460 250 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 1520 270 2 0 {name=Ca2n1 model=cap_var_lvt W=4.2 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 1560 250 0 1 {name=l32 sig_type=std_logic lab=vss}
N 1420 240 1520 240 {lab=wa2}
C {sky130_fd_pr/res_high_po.sym} 1720 270 2 0 {name=Ra2n W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 240 0 1 {name=l33 sig_type=std_logic lab=vtune_n}
C {lab_pin.sym} 1740 270 0 1 {name=l34 sig_type=std_logic lab=vss}
N 1320 60 1320 100 {lab=ga2_p}
C {lab_wire.sym} 1570 100 0 0 {name=l35 sig_type=std_logic lab=ga2_p}
C {lab_wire.sym} 1570 300 0 0 {name=l36 sig_type=std_logic lab=ga2_n}
C {lab_wire.sym} 1570 200 0 0 {name=l37 sig_type=std_logic lab=wa2}
N 1520 160 1520 200 {lab=wa2}
N 1520 200 1520 240 {lab=wa2}
N 1520 200 1570 200 {lab=wa2}
N 1570 200 1620 200 {lab=wa2}
C {sky130_fd_pr/res_high_po.sym} 1620 230 0 0 {name=Ra2w W=0.35 L=2.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 260 0 1 {name=l38 sig_type=std_logic lab=vlo2}
C {lab_pin.sym} 1600 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 30 0 0 {name=Cb2p model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 330 2 0 {name=Cb2n model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
N 1880 100 1980 100 {lab=gb2_p}
N 1980 100 2080 100 {lab=gb2_p}
N 2080 100 2130 100 {lab=gb2_p}
N 2130 100 2280 100 {lab=gb2_p}
C {sky130_fd_pr/cap_var_lvt.sym} 1980 130 0 0 {name=Cb2p0 model=cap_var_lvt W=4.2 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 1940 150 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 2080 130 0 0 {name=Cb2p1 model=cap_var_lvt W=4.2 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 2040 150 0 0 {name=l41 sig_type=std_logic lab=vss}
N 1980 160 2080 160 {lab=wb2}
C {sky130_fd_pr/res_high_po.sym} 2280 130 0 0 {name=Rb2p W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2280 160 0 1 {name=l42 sig_type=std_logic lab=vhi2}
C {lab_pin.sym} 2260 130 0 0 {name=l43 sig_type=std_logic lab=vss}
N 1880 300 1980 300 {lab=gb2_n}
N 1980 300 2080 300 {lab=gb2_n}
N 2080 300 2130 300 {lab=gb2_n}
N 2130 300 2280 300 {lab=gb2_n}
C {sky130_fd_pr/cap_var_lvt.sym} 1980 270 2 0 {name=Cb2n0 model=cap_var_lvt W=4.2 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 2020 250 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 2080 270 2 0 {name=Cb2n1 model=cap_var_lvt W=4.2 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 2120 250 0 1 {name=l45 sig_type=std_logic lab=vss}
N 1980 240 2080 240 {lab=wb2}
C {sky130_fd_pr/res_high_po.sym} 2280 270 2 0 {name=Rb2n W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2280 240 0 1 {name=l46 sig_type=std_logic lab=vhi2}
C {lab_pin.sym} 2300 270 0 1 {name=l47 sig_type=std_logic lab=vss}
N 1880 60 1880 100 {lab=gb2_p}
C {lab_wire.sym} 2130 100 0 0 {name=l48 sig_type=std_logic lab=gb2_p}
C {lab_wire.sym} 2130 300 0 0 {name=l49 sig_type=std_logic lab=gb2_n}
C {lab_wire.sym} 2130 200 0 0 {name=l50 sig_type=std_logic lab=wb2}
N 2080 160 2080 200 {lab=wb2}
N 2080 200 2080 240 {lab=wb2}
N 2080 200 2130 200 {lab=wb2}
N 2130 200 2180 200 {lab=wb2}
C {sky130_fd_pr/res_high_po.sym} 2180 230 0 0 {name=Rb2w W=0.35 L=2.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2180 260 0 1 {name=l51 sig_type=std_logic lab=vtune_p}
C {lab_pin.sym} 2160 230 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 180 0 0 {name=C5 model=cap_mim_m3_1 W=2.8 L=2.8 MF=1 spiceprefix=X}
N 3500 0 3500 150 {lab=tank_p}
N 3500 210 3500 360 {lab=tank_n}
T {only fixed mim across the tank, sets the centre} 3520 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 30 0 0 {name=C6 model=cap_mim_m3_1 W=2.46 L=2.46 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 330 2 0 {name=C7 model=cap_mim_m3_1 W=2.46 L=2.46 MF=1 spiceprefix=X}
N 2600 60 2600 90 {lab=sp0}
N 2600 90 2600 150 {lab=sp0}
N 2600 90 2650 90 {lab=sp0}
N 2650 90 2700 90 {lab=sp0}
C {lab_wire.sym} 2650 90 0 0 {name=l53 sig_type=std_logic lab=sp0}
C {sky130_fd_pr/nfet_01v8.sym} 2580 180 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 180 0 1 {name=l54 sig_type=std_logic lab=vss}
N 2600 210 2600 270 {lab=sn0}
N 2600 270 2600 300 {lab=sn0}
N 2600 270 2650 270 {lab=sn0}
N 2650 270 2700 270 {lab=sn0}
C {lab_wire.sym} 2650 270 0 0 {name=l55 sig_type=std_logic lab=sn0}
C {sky130_fd_pr/res_high_po.sym} 2700 120 0 0 {name=R4 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2700 240 2 0 {name=R5 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
N 2700 150 2700 180 {lab=off0}
N 2700 180 2700 210 {lab=off0}
C {lab_pin.sym} 2700 180 0 1 {name=l56 sig_type=std_logic lab=off0}
C {lab_pin.sym} 2680 120 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 240 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 180 0 0 {name=l59 sig_type=std_logic lab=on0}
C {sky130_stdcells/inv_1.sym} 2520 560 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2480 560 0 0 {name=l60 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2560 560 0 1 {name=l61 sig_type=std_logic lab=on0}
C {sky130_stdcells/inv_1.sym} 2520 680 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2480 680 0 0 {name=l62 sig_type=std_logic lab=on0}
C {lab_pin.sym} 2560 680 0 1 {name=l63 sig_type=std_logic lab=off0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 30 0 0 {name=C8 model=cap_mim_m3_1 W=4.92 L=2.46 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 330 2 0 {name=C9 model=cap_mim_m3_1 W=4.92 L=2.46 MF=1 spiceprefix=X}
N 2900 60 2900 90 {lab=sp1}
N 2900 90 2900 150 {lab=sp1}
N 2900 90 2950 90 {lab=sp1}
N 2950 90 3000 90 {lab=sp1}
C {lab_wire.sym} 2950 90 0 0 {name=l64 sig_type=std_logic lab=sp1}
C {sky130_fd_pr/nfet_01v8.sym} 2880 180 0 0 {name=M2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 180 0 1 {name=l65 sig_type=std_logic lab=vss}
N 2900 210 2900 270 {lab=sn1}
N 2900 270 2900 300 {lab=sn1}
N 2900 270 2950 270 {lab=sn1}
N 2950 270 3000 270 {lab=sn1}
C {lab_wire.sym} 2950 270 0 0 {name=l66 sig_type=std_logic lab=sn1}
C {sky130_fd_pr/res_high_po.sym} 3000 120 0 0 {name=R6 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3000 240 2 0 {name=R7 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
N 3000 150 3000 180 {lab=off1}
N 3000 180 3000 210 {lab=off1}
C {lab_pin.sym} 3000 180 0 1 {name=l67 sig_type=std_logic lab=off1}
C {lab_pin.sym} 2980 120 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 240 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2860 180 0 0 {name=l70 sig_type=std_logic lab=on1}
C {sky130_stdcells/inv_1.sym} 2820 560 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2780 560 0 0 {name=l71 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2860 560 0 1 {name=l72 sig_type=std_logic lab=on1}
C {sky130_stdcells/inv_1.sym} 2820 680 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2780 680 0 0 {name=l73 sig_type=std_logic lab=on1}
C {lab_pin.sym} 2860 680 0 1 {name=l74 sig_type=std_logic lab=off1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 30 0 0 {name=C10 model=cap_mim_m3_1 W=9.85 L=2.46 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 330 2 0 {name=C11 model=cap_mim_m3_1 W=9.85 L=2.46 MF=1 spiceprefix=X}
N 3200 60 3200 90 {lab=sp2}
N 3200 90 3200 150 {lab=sp2}
N 3200 90 3250 90 {lab=sp2}
N 3250 90 3300 90 {lab=sp2}
C {lab_wire.sym} 3250 90 0 0 {name=l75 sig_type=std_logic lab=sp2}
C {sky130_fd_pr/nfet_01v8.sym} 3180 180 0 0 {name=M3 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3200 180 0 1 {name=l76 sig_type=std_logic lab=vss}
N 3200 210 3200 270 {lab=sn2}
N 3200 270 3200 300 {lab=sn2}
N 3200 270 3250 270 {lab=sn2}
N 3250 270 3300 270 {lab=sn2}
C {lab_wire.sym} 3250 270 0 0 {name=l77 sig_type=std_logic lab=sn2}
C {sky130_fd_pr/res_high_po.sym} 3300 120 0 0 {name=R8 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3300 240 2 0 {name=R9 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
N 3300 150 3300 180 {lab=off2}
N 3300 180 3300 210 {lab=off2}
C {lab_pin.sym} 3300 180 0 1 {name=l78 sig_type=std_logic lab=off2}
C {lab_pin.sym} 3280 120 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 240 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3160 180 0 0 {name=l81 sig_type=std_logic lab=on2}
C {sky130_stdcells/inv_1.sym} 3120 560 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3080 560 0 0 {name=l82 sig_type=std_logic lab=band2}
C {lab_pin.sym} 3160 560 0 1 {name=l83 sig_type=std_logic lab=on2}
C {sky130_stdcells/inv_1.sym} 3120 680 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3080 680 0 0 {name=l84 sig_type=std_logic lab=on2}
C {lab_pin.sym} 3160 680 0 1 {name=l85 sig_type=std_logic lab=off2}
T {bank bits 0, 1 and 2 of 1, 2 and 4 units per side} 2600 -60 0 0 0.2 0.2 {}
T {switches of 4 um fingers, the 3 um bin fails at ff_cold} 2600 440 0 0 0.2 0.2 {}
T {40 kohm, off nodes held at vdd} 2720 100 0 0 0.2 0.2 {}
T {switch gate on while the bit is low, switch bias high while it is high} 2460 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 670 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=Rref1 W=0.35 L=5.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 700 0 0 {name=l87 sig_type=std_logic lab=vss}
N 400 730 400 750 {lab=vhi2}
N 400 750 400 770 {lab=vhi2}
N 400 750 500 750 {lab=vhi2}
C {lab_pin.sym} 400 750 0 0 {name=l88 sig_type=std_logic lab=vhi2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 780 0 0 {name=Cref1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 810 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=Rref2 W=0.35 L=36.01 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 800 0 0 {name=l90 sig_type=std_logic lab=vss}
N 400 830 400 850 {lab=vhi1}
N 400 850 400 870 {lab=vhi1}
N 400 850 580 850 {lab=vhi1}
C {lab_pin.sym} 400 850 0 0 {name=l91 sig_type=std_logic lab=vhi1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 880 0 0 {name=Cref2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 910 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=Rref3 W=0.35 L=10.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 900 0 0 {name=l93 sig_type=std_logic lab=vss}
N 400 930 400 950 {lab=vlo1}
N 400 950 400 970 {lab=vlo1}
N 400 950 660 950 {lab=vlo1}
C {lab_pin.sym} 400 950 0 0 {name=l94 sig_type=std_logic lab=vlo1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 980 0 0 {name=Cref3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1000 0 0 {name=Rref4 W=0.35 L=36.01 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 1000 0 0 {name=l96 sig_type=std_logic lab=vss}
N 400 1030 400 1050 {lab=vlo2}
N 400 1050 400 1070 {lab=vlo2}
N 400 1050 740 1050 {lab=vlo2}
C {lab_pin.sym} 400 1050 0 0 {name=l97 sig_type=std_logic lab=vlo2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 1080 0 0 {name=Cref4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 740 1110 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1100 0 0 {name=Rref5 W=0.35 L=5.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 1100 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1130 0 0 {name=l100 sig_type=std_logic lab=vss}
T {offset divider, ratios of vdd like vcm, offsets of 0.10 and 0.80 v to flatten the gain toward the tracking limits} 440 620 0 0 0.2 0.2 {}
T {mim filters supply noise off the varactors} 520 720 0 0 0.2 0.2 {}
