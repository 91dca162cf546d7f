v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vtune_p}
C {ipin.sym} -300 40 0 0 {name=p2 lab=vcm}
C {opin.sym} -300 80 0 0 {name=p3 lab=vt_hi}
C {opin.sym} -300 120 0 0 {name=p4 lab=vt_lo}
C {opin.sym} -300 160 0 0 {name=p5 lab=trk_hi}
C {opin.sym} -300 200 0 0 {name=p6 lab=trk_lo}
C {ipin.sym} -300 240 0 0 {name=p7 lab=vbn}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=111.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=th_trkhi}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {0.67 of the half ladder, about 5 ua} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2 W=0.35 L=31.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l4 lab=th_trkhi}
C {lab_pin.sym} 400 30 0 0 {name=l5 lab=th_hi}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vss}
T {0.19, trk_hi at vcm + 0.30 v} 430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R3 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=th_hi}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=vcm}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=vss}
T {0.14, vt_hi at vcm + 0.13 v} 830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R4 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l10 lab=vcm}
C {lab_pin.sym} 1200 30 0 0 {name=l11 lab=th_lo}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=vss}
T {matches r3} 1230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R5 W=0.35 L=31.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 lab=th_lo}
C {lab_pin.sym} 1600 30 0 0 {name=l14 lab=th_trklo}
C {lab_pin.sym} 1580 0 0 0 {name=l15 lab=vss}
T {matches r2} 1630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R6 W=0.35 L=111.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l16 lab=th_trklo}
C {lab_pin.sym} 2000 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=vss}
T {matches r1} 2030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=t_vthi}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l22 lab=vss}
T {2 ua tail from vbn} 30 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M11 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l23 lab=a_vthi}
C {lab_pin.sym} 380 300 0 0 {name=l24 lab=vtune_p}
C {lab_pin.sym} 420 330 0 0 {name=l25 lab=t_vthi}
C {lab_pin.sym} 420 300 0 0 {name=l26 lab=vss}
T {nmos pair, inputs above 0.9 v} 430 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M12 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l27 lab=o_vthi}
C {lab_pin.sym} 780 300 0 0 {name=l28 lab=th_hi}
C {lab_pin.sym} 820 330 0 0 {name=l29 lab=t_vthi}
C {lab_pin.sym} 820 300 0 0 {name=l30 lab=vss}
T {matches the other input} 830 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M13 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=a_vthi}
C {lab_pin.sym} 1180 300 0 0 {name=l32 lab=a_vthi}
C {lab_pin.sym} 1220 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l34 lab=vdd}
T {mirror load} 1230 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M14 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l35 lab=o_vthi}
C {lab_pin.sym} 1580 300 0 0 {name=l36 lab=a_vthi}
C {lab_pin.sym} 1620 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=l38 lab=vdd}
T {matches the mirror diode} 1630 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l39 lab=b_vthi}
C {lab_pin.sym} 1980 300 0 0 {name=l40 lab=o_vthi}
C {lab_pin.sym} 2020 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=l42 lab=vdd}
T {long inverter, low crowbar} 2030 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M16 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l43 lab=b_vthi}
C {lab_pin.sym} -20 600 0 0 {name=l44 lab=o_vthi}
C {lab_pin.sym} 20 630 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l46 lab=vss}
T {long inverter} 30 590 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 600 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 600 0 0 {name=l47 lab=b_vthi}
C {lab_pin.sym} 440 600 0 0 {name=l48 lab=vt_hi}
T {full-swing output} 430 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M20 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l49 lab=t_trkhi}
C {lab_pin.sym} 780 600 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 820 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=vss}
T {2 ua tail from vbn} 830 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M21 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l53 lab=a_trkhi}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=vtune_p}
C {lab_pin.sym} 1220 630 0 0 {name=l55 lab=t_trkhi}
C {lab_pin.sym} 1220 600 0 0 {name=l56 lab=vss}
T {nmos pair, inputs above 0.9 v} 1230 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M22 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l57 lab=o_trkhi}
C {lab_pin.sym} 1580 600 0 0 {name=l58 lab=th_trkhi}
C {lab_pin.sym} 1620 630 0 0 {name=l59 lab=t_trkhi}
C {lab_pin.sym} 1620 600 0 0 {name=l60 lab=vss}
T {matches the other input} 1630 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M23 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l61 lab=a_trkhi}
C {lab_pin.sym} 1980 600 0 0 {name=l62 lab=a_trkhi}
C {lab_pin.sym} 2020 570 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2020 600 0 0 {name=l64 lab=vdd}
T {mirror load} 2030 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M24 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l65 lab=o_trkhi}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=a_trkhi}
C {lab_pin.sym} 20 870 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l68 lab=vdd}
T {matches the mirror diode} 30 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M25 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l69 lab=b_trkhi}
C {lab_pin.sym} 380 900 0 0 {name=l70 lab=o_trkhi}
C {lab_pin.sym} 420 870 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l72 lab=vdd}
T {long inverter, low crowbar} 430 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M26 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l73 lab=b_trkhi}
C {lab_pin.sym} 780 900 0 0 {name=l74 lab=o_trkhi}
C {lab_pin.sym} 820 930 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l76 lab=vss}
T {long inverter} 830 890 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 900 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 900 0 0 {name=l77 lab=b_trkhi}
C {lab_pin.sym} 1240 900 0 0 {name=l78 lab=trk_hi}
T {full-swing output} 1230 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M30 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l79 lab=pbw}
C {lab_pin.sym} 1580 900 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 1620 930 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l82 lab=vss}
T {local pmos bias} 1630 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=M31 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l83 lab=pbw}
C {lab_pin.sym} 1980 900 0 0 {name=l84 lab=pbw}
C {lab_pin.sym} 2020 870 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2020 900 0 0 {name=l86 lab=vdd}
T {diode for the pmos tails} 2030 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M40 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l87 lab=t_vtlo}
C {lab_pin.sym} -20 1200 0 0 {name=l88 lab=pbw}
C {lab_pin.sym} 20 1170 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l90 lab=vdd}
T {2 ua tail} 30 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=M41 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l91 lab=a_vtlo}
C {lab_pin.sym} 380 1200 0 0 {name=l92 lab=th_lo}
C {lab_pin.sym} 420 1170 0 0 {name=l93 lab=t_vtlo}
C {lab_pin.sym} 420 1200 0 0 {name=l94 lab=vdd}
T {lvt pair, inputs below 0.9 v} 430 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=M42 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l95 lab=o_vtlo}
C {lab_pin.sym} 780 1200 0 0 {name=l96 lab=vtune_p}
C {lab_pin.sym} 820 1170 0 0 {name=l97 lab=t_vtlo}
C {lab_pin.sym} 820 1200 0 0 {name=l98 lab=vdd}
T {matches the other input} 830 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M43 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l99 lab=a_vtlo}
C {lab_pin.sym} 1180 1200 0 0 {name=l100 lab=a_vtlo}
C {lab_pin.sym} 1220 1230 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l102 lab=vss}
T {mirror load} 1230 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M44 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l103 lab=o_vtlo}
C {lab_pin.sym} 1580 1200 0 0 {name=l104 lab=a_vtlo}
C {lab_pin.sym} 1620 1230 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l106 lab=vss}
T {matches the mirror diode} 1630 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=M45 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 0 {name=l107 lab=b_vtlo}
C {lab_pin.sym} 1980 1200 0 0 {name=l108 lab=o_vtlo}
C {lab_pin.sym} 2020 1170 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 2020 1200 0 0 {name=l110 lab=vdd}
T {long inverter, low crowbar} 2030 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M46 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l111 lab=b_vtlo}
C {lab_pin.sym} -20 1500 0 0 {name=l112 lab=o_vtlo}
C {lab_pin.sym} 20 1530 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l114 lab=vss}
T {long inverter} 30 1490 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 1500 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 1500 0 0 {name=l115 lab=b_vtlo}
C {lab_pin.sym} 440 1500 0 0 {name=l116 lab=vt_lo}
T {full-swing output} 430 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=M50 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l117 lab=t_trklo}
C {lab_pin.sym} 780 1500 0 0 {name=l118 lab=pbw}
C {lab_pin.sym} 820 1470 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 820 1500 0 0 {name=l120 lab=vdd}
T {2 ua tail} 830 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=M51 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l121 lab=a_trklo}
C {lab_pin.sym} 1180 1500 0 0 {name=l122 lab=th_trklo}
C {lab_pin.sym} 1220 1470 0 0 {name=l123 lab=t_trklo}
C {lab_pin.sym} 1220 1500 0 0 {name=l124 lab=vdd}
T {lvt pair, inputs below 0.9 v} 1230 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1500 0 0 {name=M52 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l125 lab=o_trklo}
C {lab_pin.sym} 1580 1500 0 0 {name=l126 lab=vtune_p}
C {lab_pin.sym} 1620 1470 0 0 {name=l127 lab=t_trklo}
C {lab_pin.sym} 1620 1500 0 0 {name=l128 lab=vdd}
T {matches the other input} 1630 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M53 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l129 lab=a_trklo}
C {lab_pin.sym} 1980 1500 0 0 {name=l130 lab=a_trklo}
C {lab_pin.sym} 2020 1530 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2020 1500 0 0 {name=l132 lab=vss}
T {mirror load} 2030 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M54 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l133 lab=o_trklo}
C {lab_pin.sym} -20 1800 0 0 {name=l134 lab=a_trklo}
C {lab_pin.sym} 20 1830 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l136 lab=vss}
T {matches the mirror diode} 30 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=M55 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1830 0 0 {name=l137 lab=b_trklo}
C {lab_pin.sym} 380 1800 0 0 {name=l138 lab=o_trklo}
C {lab_pin.sym} 420 1770 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 420 1800 0 0 {name=l140 lab=vdd}
T {long inverter, low crowbar} 430 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=M56 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l141 lab=b_trklo}
C {lab_pin.sym} 780 1800 0 0 {name=l142 lab=o_trklo}
C {lab_pin.sym} 820 1830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l144 lab=vss}
T {long inverter} 830 1790 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 1800 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 1800 0 0 {name=l145 lab=b_trklo}
C {lab_pin.sym} 1240 1800 0 0 {name=l146 lab=trk_lo}
T {full-swing output} 1230 1790 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2130 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 0 2100 0 0 {name=lw1a lab=th_trkhi}
C {lab_pin.sym} 0 2160 0 0 {name=lw1b lab=vss}
C {devices/capa.sym} 120 2130 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 120 2100 0 0 {name=lw2a lab=th_hi}
C {lab_pin.sym} 120 2160 0 0 {name=lw2b lab=vss}
C {devices/capa.sym} 240 2130 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 240 2100 0 0 {name=lw3a lab=th_lo}
C {lab_pin.sym} 240 2160 0 0 {name=lw3b lab=vss}
C {devices/capa.sym} 360 2130 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 360 2100 0 0 {name=lw4a lab=th_trklo}
C {lab_pin.sym} 360 2160 0 0 {name=lw4b lab=vss}
C {devices/capa.sym} 480 2130 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 480 2100 0 0 {name=lw5a lab=t_vthi}
C {lab_pin.sym} 480 2160 0 0 {name=lw5b lab=vss}
C {devices/capa.sym} 600 2130 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} 600 2100 0 0 {name=lw6a lab=a_vthi}
C {lab_pin.sym} 600 2160 0 0 {name=lw6b lab=vss}
C {devices/capa.sym} 720 2130 0 0 {name=Cw7 m=1 value=1f}
C {lab_pin.sym} 720 2100 0 0 {name=lw7a lab=o_vthi}
C {lab_pin.sym} 720 2160 0 0 {name=lw7b lab=vss}
C {devices/capa.sym} 840 2130 0 0 {name=Cw8 m=1 value=1f}
C {lab_pin.sym} 840 2100 0 0 {name=lw8a lab=b_vthi}
C {lab_pin.sym} 840 2160 0 0 {name=lw8b lab=vss}
C {devices/capa.sym} 960 2130 0 0 {name=Cw9 m=1 value=1f}
C {lab_pin.sym} 960 2100 0 0 {name=lw9a lab=t_trkhi}
C {lab_pin.sym} 960 2160 0 0 {name=lw9b lab=vss}
C {devices/capa.sym} 1080 2130 0 0 {name=Cw10 m=1 value=1f}
C {lab_pin.sym} 1080 2100 0 0 {name=lw10a lab=a_trkhi}
C {lab_pin.sym} 1080 2160 0 0 {name=lw10b lab=vss}
C {devices/capa.sym} 0 2280 0 0 {name=Cw11 m=1 value=1f}
C {lab_pin.sym} 0 2250 0 0 {name=lw11a lab=o_trkhi}
C {lab_pin.sym} 0 2310 0 0 {name=lw11b lab=vss}
C {devices/capa.sym} 120 2280 0 0 {name=Cw12 m=1 value=1f}
C {lab_pin.sym} 120 2250 0 0 {name=lw12a lab=b_trkhi}
C {lab_pin.sym} 120 2310 0 0 {name=lw12b lab=vss}
C {devices/capa.sym} 240 2280 0 0 {name=Cw13 m=1 value=1f}
C {lab_pin.sym} 240 2250 0 0 {name=lw13a lab=pbw}
C {lab_pin.sym} 240 2310 0 0 {name=lw13b lab=vss}
C {devices/capa.sym} 360 2280 0 0 {name=Cw14 m=1 value=1f}
C {lab_pin.sym} 360 2250 0 0 {name=lw14a lab=t_vtlo}
C {lab_pin.sym} 360 2310 0 0 {name=lw14b lab=vss}
C {devices/capa.sym} 480 2280 0 0 {name=Cw15 m=1 value=1f}
C {lab_pin.sym} 480 2250 0 0 {name=lw15a lab=a_vtlo}
C {lab_pin.sym} 480 2310 0 0 {name=lw15b lab=vss}
C {devices/capa.sym} 600 2280 0 0 {name=Cw16 m=1 value=1f}
C {lab_pin.sym} 600 2250 0 0 {name=lw16a lab=o_vtlo}
C {lab_pin.sym} 600 2310 0 0 {name=lw16b lab=vss}
C {devices/capa.sym} 720 2280 0 0 {name=Cw17 m=1 value=1f}
C {lab_pin.sym} 720 2250 0 0 {name=lw17a lab=b_vtlo}
C {lab_pin.sym} 720 2310 0 0 {name=lw17b lab=vss}
C {devices/capa.sym} 840 2280 0 0 {name=Cw18 m=1 value=1f}
C {lab_pin.sym} 840 2250 0 0 {name=lw18a lab=t_trklo}
C {lab_pin.sym} 840 2310 0 0 {name=lw18b lab=vss}
C {devices/capa.sym} 960 2280 0 0 {name=Cw19 m=1 value=1f}
C {lab_pin.sym} 960 2250 0 0 {name=lw19a lab=a_trklo}
C {lab_pin.sym} 960 2310 0 0 {name=lw19b lab=vss}
C {devices/capa.sym} 1080 2280 0 0 {name=Cw20 m=1 value=1f}
C {lab_pin.sym} 1080 2250 0 0 {name=lw20a lab=o_trklo}
C {lab_pin.sym} 1080 2310 0 0 {name=lw20b lab=vss}
C {devices/capa.sym} 0 2430 0 0 {name=Cw21 m=1 value=1f}
C {lab_pin.sym} 0 2400 0 0 {name=lw21a lab=b_trklo}
C {lab_pin.sym} 0 2460 0 0 {name=lw21b lab=vss}
T {estimated wire loads, 1 ff on each inner net} 0 2040 0 0 0.2 0.2 {}
