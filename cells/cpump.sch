v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=up}
C {ipin.sym} -300 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -300 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -300 120 0 0 {name=p4 lab=dnb}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vs_p}
C {ipin.sym} -300 200 0 0 {name=p6 lab=vs_n}
C {ipin.sym} -300 240 0 0 {name=p7 lab=mode_trk}
C {ipin.sym} -300 280 0 0 {name=p8 lab=pump_en}
C {ipin.sym} -300 320 0 0 {name=p9 lab=gm_sel0}
C {ipin.sym} -300 360 0 0 {name=p10 lab=gm_sel1}
C {ipin.sym} -300 400 0 0 {name=p11 lab=vbn}
C {ipin.sym} -300 440 0 0 {name=p12 lab=vbp}
C {ipin.sym} -300 480 0 0 {name=p13 lab=vcm}
C {opin.sym} -300 520 0 0 {name=p14 lab=vtune_p}
C {opin.sym} -300 560 0 0 {name=p15 lab=vtune_n}
C {iopin.sym} -300 600 0 0 {name=p16 lab=vdd}
C {iopin.sym} -300 640 0 0 {name=p17 lab=vss}
C {sky130_stdcells/and2b_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=mode_trk}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=pump_en}
C {lab_pin.sym} 60 0 0 0 {name=l3 lab=pfd_on}
T {pfd stage on} 30 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 0 0 0 {name=l4 lab=pfd_on}
C {lab_pin.sym} 440 0 0 0 {name=l5 lab=pfd_onb}
T {pmos enable drive} 430 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 800 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 740 -20 0 0 {name=l6 lab=mode_trk}
C {lab_pin.sym} 740 20 0 0 {name=l7 lab=pump_en}
C {lab_pin.sym} 860 0 0 0 {name=l8 lab=trk_on}
T {transconductor on} 830 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 0 0 0 {name=l9 lab=gm_sel0}
C {lab_pin.sym} 1240 0 0 0 {name=l10 lab=sel0b}
T {gm_sel0 leg switch drive} 1230 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1600 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 0 0 0 {name=l11 lab=gm_sel1}
C {lab_pin.sym} 1640 0 0 0 {name=l12 lab=sel1b}
T {gm_sel1 leg switch drive} 1630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 2020 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l16 lab=vss}
T {20 ua from the contract} 2030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M2 L=4 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=pb}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vdd}
T {l 4 diode for the tops} 30 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M3 L=4 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 420 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=vdd}
T {bottoms from the same 20 ua as the tops} 430 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M4 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 820 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=vss}
T {l 4 diode for the bottoms} 830 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M5 L=4 W=176 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l29 lab=tp}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 1220 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=vdd}
T {110 ua top, l 4 for output resistance} 1230 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M6 L=4 W=176 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l33 lab=tn}
C {lab_pin.sym} 1580 300 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 1620 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=l36 lab=vdd}
T {110 ua top} 1630 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M7 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l37 lab=vtune_p}
C {lab_pin.sym} 1980 300 0 0 {name=l38 lab=pfd_onb}
C {lab_pin.sym} 2020 270 0 0 {name=l39 lab=tp}
C {lab_pin.sym} 2020 300 0 0 {name=l40 lab=vdd}
T {enable, l 0.5 against leakage in track} 2030 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M8 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l41 lab=vtune_n}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=pfd_onb}
C {lab_pin.sym} 20 570 0 0 {name=l43 lab=tn}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vdd}
T {enable} 30 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M9 L=4 W=80 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l45 lab=ba}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 420 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l48 lab=vss}
T {100 ua sink a, l 4 for output resistance} 430 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M11 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l49 lab=an}
C {lab_pin.sym} 780 600 0 0 {name=l50 lab=up}
C {lab_pin.sym} 820 630 0 0 {name=l51 lab=ba}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=vss}
T {up steers sink a to vtune_n} 830 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M12 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l53 lab=ap}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=upb}
C {lab_pin.sym} 1220 630 0 0 {name=l55 lab=ba}
C {lab_pin.sym} 1220 600 0 0 {name=l56 lab=vss}
T {idle sink a on vtune_p} 1230 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M10 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l57 lab=vtune_n}
C {lab_pin.sym} 1580 600 0 0 {name=l58 lab=pfd_on}
C {lab_pin.sym} 1620 630 0 0 {name=l59 lab=an}
C {lab_pin.sym} 1620 600 0 0 {name=l60 lab=vss}
T {enable on the output side, so idle steering moves no charge between the outputs} 1630 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M65 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l61 lab=vtune_p}
C {lab_pin.sym} 1980 600 0 0 {name=l62 lab=pfd_on}
C {lab_pin.sym} 2020 630 0 0 {name=l63 lab=ap}
C {lab_pin.sym} 2020 600 0 0 {name=l64 lab=vss}
T {matches m10} 2030 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M13 L=4 W=80 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l65 lab=bb}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 20 930 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l68 lab=vss}
T {100 ua sink b} 30 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M15 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l69 lab=bp}
C {lab_pin.sym} 380 900 0 0 {name=l70 lab=dn}
C {lab_pin.sym} 420 930 0 0 {name=l71 lab=bb}
C {lab_pin.sym} 420 900 0 0 {name=l72 lab=vss}
T {dn steers sink b to vtune_p} 430 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M16 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l73 lab=bn}
C {lab_pin.sym} 780 900 0 0 {name=l74 lab=dnb}
C {lab_pin.sym} 820 930 0 0 {name=l75 lab=bb}
C {lab_pin.sym} 820 900 0 0 {name=l76 lab=vss}
T {idle sink b on vtune_n} 830 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M14 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l77 lab=vtune_p}
C {lab_pin.sym} 1180 900 0 0 {name=l78 lab=pfd_on}
C {lab_pin.sym} 1220 930 0 0 {name=l79 lab=bp}
C {lab_pin.sym} 1220 900 0 0 {name=l80 lab=vss}
T {matches m10} 1230 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M66 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l81 lab=vtune_n}
C {lab_pin.sym} 1580 900 0 0 {name=l82 lab=pfd_on}
C {lab_pin.sym} 1620 930 0 0 {name=l83 lab=bn}
C {lab_pin.sym} 1620 900 0 0 {name=l84 lab=vss}
T {matches m10} 1630 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M17 L=1 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l85 lab=cp}
C {lab_pin.sym} 1980 900 0 0 {name=l86 lab=cmfb}
C {lab_pin.sym} 2020 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l88 lab=vss}
T {cm sink, 4x the cmfb diode, 10 ua nominal} 2030 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M18 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l89 lab=vtune_p}
C {lab_pin.sym} -20 1200 0 0 {name=l90 lab=pfd_on}
C {lab_pin.sym} 20 1230 0 0 {name=l91 lab=cp}
C {lab_pin.sym} 20 1200 0 0 {name=l92 lab=vss}
T {enable} 30 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M19 L=1 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l93 lab=cn}
C {lab_pin.sym} 380 1200 0 0 {name=l94 lab=cmfb}
C {lab_pin.sym} 420 1230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l96 lab=vss}
T {matches m17} 430 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M20 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l97 lab=vtune_n}
C {lab_pin.sym} 780 1200 0 0 {name=l98 lab=pfd_on}
C {lab_pin.sym} 820 1230 0 0 {name=l99 lab=cn}
C {lab_pin.sym} 820 1200 0 0 {name=l100 lab=vss}
T {enable} 830 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M21 L=1 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l101 lab=ts}
C {lab_pin.sym} 1180 1200 0 0 {name=l102 lab=vbp}
C {lab_pin.sym} 1220 1170 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l104 lab=vdd}
T {base tail leg, 7 units} 1230 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M22 L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l105 lab=tl0}
C {lab_pin.sym} 1580 1200 0 0 {name=l106 lab=vbp}
C {lab_pin.sym} 1620 1170 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1620 1200 0 0 {name=l108 lab=vdd}
T {gm_sel0 leg, 3 units} 1630 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 0 {name=l109 lab=ts}
C {lab_pin.sym} 1980 1200 0 0 {name=l110 lab=sel0b}
C {lab_pin.sym} 2020 1170 0 0 {name=l111 lab=tl0}
C {lab_pin.sym} 2020 1200 0 0 {name=l112 lab=vdd}
T {leg switch, small drop at 10 ua} 2030 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M24 L=1 W=5.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l113 lab=tl1}
C {lab_pin.sym} -20 1500 0 0 {name=l114 lab=vbp}
C {lab_pin.sym} 20 1470 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l116 lab=vdd}
T {gm_sel1 leg, 10.5 units, the pair is not quite in weak inversion} 30 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l117 lab=ts}
C {lab_pin.sym} 380 1500 0 0 {name=l118 lab=sel1b}
C {lab_pin.sym} 420 1470 0 0 {name=l119 lab=tl1}
C {lab_pin.sym} 420 1500 0 0 {name=l120 lab=vdd}
T {leg switch} 430 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=M26 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l121 lab=dip}
C {lab_pin.sym} 780 1500 0 0 {name=l122 lab=vs_p}
C {lab_pin.sym} 820 1470 0 0 {name=l123 lab=ts}
C {lab_pin.sym} 820 1500 0 0 {name=l124 lab=vdd}
T {wide lvt pair, weak inversion} 830 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=M27 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l125 lab=din}
C {lab_pin.sym} 1180 1500 0 0 {name=l126 lab=vs_n}
C {lab_pin.sym} 1220 1470 0 0 {name=l127 lab=ts}
C {lab_pin.sym} 1220 1500 0 0 {name=l128 lab=vdd}
T {wide lvt pair} 1230 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M28 L=4 W=40.32 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l129 lab=dip}
C {lab_pin.sym} 1580 1500 0 0 {name=l130 lab=dip}
C {lab_pin.sym} 1620 1530 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1620 1500 0 0 {name=l132 lab=vss}
T {divides the pair current by 48} 1630 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M29 L=4 W=40.32 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l133 lab=din}
C {lab_pin.sym} 1980 1500 0 0 {name=l134 lab=din}
C {lab_pin.sym} 2020 1530 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2020 1500 0 0 {name=l136 lab=vss}
T {matches m28} 2030 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M30 L=4 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l137 lab=op}
C {lab_pin.sym} -20 1800 0 0 {name=l138 lab=dip}
C {lab_pin.sym} 20 1830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l140 lab=vss}
T {output sink on vtune_p} 30 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=M31 L=4 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l141 lab=on}
C {lab_pin.sym} 380 1800 0 0 {name=l142 lab=din}
C {lab_pin.sym} 420 1830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l144 lab=vss}
T {output sink on vtune_n} 430 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l145 lab=vtune_p}
C {lab_pin.sym} 780 1800 0 0 {name=l146 lab=trk_on}
C {lab_pin.sym} 820 1830 0 0 {name=l147 lab=opc}
C {lab_pin.sym} 820 1800 0 0 {name=l148 lab=vss}
T {enable} 830 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M49 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l149 lab=opc}
C {lab_pin.sym} 1180 1800 0 0 {name=l150 lab=nb}
C {lab_pin.sym} 1220 1830 0 0 {name=l151 lab=op}
C {lab_pin.sym} 1220 1800 0 0 {name=l152 lab=vss}
T {cascode, keeps the sink current flat over vtune} 1230 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l153 lab=vtune_n}
C {lab_pin.sym} 1580 1800 0 0 {name=l154 lab=trk_on}
C {lab_pin.sym} 1620 1830 0 0 {name=l155 lab=onc}
C {lab_pin.sym} 1620 1800 0 0 {name=l156 lab=vss}
T {enable} 1630 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=M50 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l157 lab=onc}
C {lab_pin.sym} 1980 1800 0 0 {name=l158 lab=nb}
C {lab_pin.sym} 2020 1830 0 0 {name=l159 lab=on}
C {lab_pin.sym} 2020 1800 0 0 {name=l160 lab=vss}
T {cascode} 2030 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=M67 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l161 lab=park}
C {lab_pin.sym} -20 2100 0 0 {name=l162 lab=pfd_on}
C {lab_pin.sym} 20 2070 0 0 {name=l163 lab=tp}
C {lab_pin.sym} 20 2100 0 0 {name=l164 lab=vdd}
T {idle path keeps m5 saturated, so pb sees no kick at enable} 30 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=M68 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2130 0 0 {name=l165 lab=park}
C {lab_pin.sym} 380 2100 0 0 {name=l166 lab=pfd_on}
C {lab_pin.sym} 420 2070 0 0 {name=l167 lab=tn}
C {lab_pin.sym} 420 2100 0 0 {name=l168 lab=vdd}
T {matches m67} 430 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=M69 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2070 0 0 {name=l169 lab=an}
C {lab_pin.sym} 780 2100 0 0 {name=l170 lab=pfd_onb}
C {lab_pin.sym} 820 2130 0 0 {name=l171 lab=park}
C {lab_pin.sym} 820 2100 0 0 {name=l172 lab=vss}
T {idle path for the up sink} 830 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=M70 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l173 lab=ap}
C {lab_pin.sym} 1180 2100 0 0 {name=l174 lab=pfd_onb}
C {lab_pin.sym} 1220 2130 0 0 {name=l175 lab=park}
C {lab_pin.sym} 1220 2100 0 0 {name=l176 lab=vss}
T {matches m69} 1230 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=M71 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l177 lab=bp}
C {lab_pin.sym} 1580 2100 0 0 {name=l178 lab=pfd_onb}
C {lab_pin.sym} 1620 2130 0 0 {name=l179 lab=park}
C {lab_pin.sym} 1620 2100 0 0 {name=l180 lab=vss}
T {idle path for the down sink} 1630 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=M72 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l181 lab=bn}
C {lab_pin.sym} 1980 2100 0 0 {name=l182 lab=pfd_onb}
C {lab_pin.sym} 2020 2130 0 0 {name=l183 lab=park}
C {lab_pin.sym} 2020 2100 0 0 {name=l184 lab=vss}
T {matches m71} 2030 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M73 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l185 lab=park}
C {lab_pin.sym} -20 2400 0 0 {name=l186 lab=park}
C {lab_pin.sym} 20 2430 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l188 lab=vss}
T {takes the 20 ua by which the tops exceed the sinks} 30 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=M34 L=8 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2430 0 0 {name=l189 lab=vtune_p}
C {lab_pin.sym} 380 2400 0 0 {name=l190 lab=pb}
C {lab_pin.sym} 420 2370 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 420 2400 0 0 {name=l192 lab=vdd}
T {fixed cm source for track and hold, above the largest transconductor sink} 430 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=M35 L=8 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2430 0 0 {name=l193 lab=vtune_n}
C {lab_pin.sym} 780 2400 0 0 {name=l194 lab=pb}
C {lab_pin.sym} 820 2370 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 820 2400 0 0 {name=l196 lab=vdd}
T {matches m34} 830 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=M36 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l197 lab=smp}
C {lab_pin.sym} 1180 2400 0 0 {name=l198 lab=cmt}
C {lab_pin.sym} 1220 2430 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1220 2400 0 0 {name=l200 lab=vss}
T {cm sink for track and hold, 0.2 to 0.35 ua} 1230 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=M53 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l201 lab=vtune_p}
C {lab_pin.sym} 1580 2400 0 0 {name=l202 lab=nb}
C {lab_pin.sym} 1620 2430 0 0 {name=l203 lab=smp}
C {lab_pin.sym} 1620 2400 0 0 {name=l204 lab=vss}
T {wide cascode, leaves 0.2 v to the sink} 1630 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=M37 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l205 lab=smn}
C {lab_pin.sym} 1980 2400 0 0 {name=l206 lab=cmt}
C {lab_pin.sym} 2020 2430 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2020 2400 0 0 {name=l208 lab=vss}
T {matches m36} 2030 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=M54 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l209 lab=vtune_n}
C {lab_pin.sym} -20 2700 0 0 {name=l210 lab=nb}
C {lab_pin.sym} 20 2730 0 0 {name=l211 lab=smn}
C {lab_pin.sym} 20 2700 0 0 {name=l212 lab=vss}
T {matches m53} 30 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2700 0 0 {name=M38 L=1 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2730 0 0 {name=l213 lab=fb}
C {lab_pin.sym} 380 2700 0 0 {name=l214 lab=vbp}
C {lab_pin.sym} 420 2670 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 420 2700 0 0 {name=l216 lab=vdd}
T {4 ua for the follower bias} 430 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2700 0 0 {name=M39 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2670 0 0 {name=l217 lab=fb}
C {lab_pin.sym} 780 2700 0 0 {name=l218 lab=fb}
C {lab_pin.sym} 820 2730 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 820 2700 0 0 {name=l220 lab=vss}
T {weak inversion, low saturation voltage} 830 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2700 0 0 {name=M40 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1180 2700 0 0 {name=l222 lab=vtune_p}
C {lab_pin.sym} 1220 2730 0 0 {name=l223 lab=fp}
C {lab_pin.sym} 1220 2700 0 0 {name=l224 lab=fp}
T {follower, low vgs keeps 0.45 v in range} 1230 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2700 0 0 {name=M41 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 0 {name=l225 lab=fp}
C {lab_pin.sym} 1580 2700 0 0 {name=l226 lab=fb}
C {lab_pin.sym} 1620 2730 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1620 2700 0 0 {name=l228 lab=vss}
T {matches m39, 4 ua} 1630 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2700 0 0 {name=M42 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1980 2700 0 0 {name=l230 lab=vtune_n}
C {lab_pin.sym} 2020 2730 0 0 {name=l231 lab=fn}
C {lab_pin.sym} 2020 2700 0 0 {name=l232 lab=fn}
T {matches m40} 2030 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=M43 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l233 lab=fn}
C {lab_pin.sym} -20 3000 0 0 {name=l234 lab=fb}
C {lab_pin.sym} 20 3030 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l236 lab=vss}
T {matches m39} 30 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3000 0 0 {name=M55 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 380 3000 0 0 {name=l238 lab=vcm}
C {lab_pin.sym} 420 3030 0 0 {name=l239 lab=fr}
C {lab_pin.sym} 420 3000 0 0 {name=l240 lab=fr}
T {replica on vcm} 430 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3000 0 0 {name=M56 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=l241 lab=fr}
C {lab_pin.sym} 780 3000 0 0 {name=l242 lab=fb}
C {lab_pin.sym} 820 3030 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 820 3000 0 0 {name=l244 lab=vss}
T {matches m39} 830 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 3000 0 0 {name=R1 W=0.35 L=460 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2970 0 0 {name=l245 lab=fp}
C {lab_pin.sym} 1200 3030 0 0 {name=l246 lab=fa}
C {lab_pin.sym} 1180 3000 0 0 {name=l247 lab=vss}
T {averager, 460 kohm against the 4 ua followers} 1230 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 3000 0 0 {name=R2 W=0.35 L=460 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2970 0 0 {name=l248 lab=fa}
C {lab_pin.sym} 1600 3030 0 0 {name=l249 lab=fn}
C {lab_pin.sym} 1580 3000 0 0 {name=l250 lab=vss}
T {matches r1} 1630 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3000 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 2970 0 0 {name=l251 lab=fp}
C {lab_pin.sym} 2000 3030 0 0 {name=l252 lab=fa}
T {cancels the averager pole} 2030 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3300 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3270 0 0 {name=l253 lab=fn}
C {lab_pin.sym} 0 3330 0 0 {name=l254 lab=fa}
T {matches c1} 30 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3300 0 0 {name=M44 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3330 0 0 {name=l255 lab=ot}
C {lab_pin.sym} 380 3300 0 0 {name=l256 lab=pb}
C {lab_pin.sym} 420 3270 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 420 3300 0 0 {name=l258 lab=vdd}
T {5 ua tail from the tops' reference, so the cm sinks track them} 430 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3300 0 0 {name=M45 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 3330 0 0 {name=l259 lab=cmfb}
C {lab_pin.sym} 780 3300 0 0 {name=l260 lab=fr}
C {lab_pin.sym} 820 3270 0 0 {name=l261 lab=ot}
C {lab_pin.sym} 820 3300 0 0 {name=l262 lab=vdd}
T {lvt pair in weak inversion} 830 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3300 0 0 {name=M46 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3330 0 0 {name=l263 lab=yd}
C {lab_pin.sym} 1180 3300 0 0 {name=l264 lab=fa}
C {lab_pin.sym} 1220 3270 0 0 {name=l265 lab=ot}
C {lab_pin.sym} 1220 3300 0 0 {name=l266 lab=vdd}
T {matches m45} 1230 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3300 0 0 {name=M47 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3270 0 0 {name=l267 lab=yd}
C {lab_pin.sym} 1580 3300 0 0 {name=l268 lab=yd}
C {lab_pin.sym} 1620 3330 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 1620 3300 0 0 {name=l270 lab=vss}
T {dummy diode, equal drain voltages} 1630 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3300 0 0 {name=M48 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3270 0 0 {name=l271 lab=cmfb}
C {lab_pin.sym} 1980 3300 0 0 {name=l272 lab=cmfb}
C {lab_pin.sym} 2020 3330 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 2020 3300 0 0 {name=l274 lab=vss}
T {cmfb diode, low impedance against wind-up} 2030 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=M57 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3630 0 0 {name=l275 lab=ou}
C {lab_pin.sym} -20 3600 0 0 {name=l276 lab=pb}
C {lab_pin.sym} 20 3570 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 20 3600 0 0 {name=l278 lab=vdd}
T {about 50 na, slow integrating loop for track and hold} 30 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3600 0 0 {name=M58 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 3630 0 0 {name=l279 lab=cmt}
C {lab_pin.sym} 380 3600 0 0 {name=l280 lab=fr}
C {lab_pin.sym} 420 3570 0 0 {name=l281 lab=ou}
C {lab_pin.sym} 420 3600 0 0 {name=l282 lab=vdd}
T {weak inversion, sets the track loop gain} 430 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3600 0 0 {name=M59 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 3630 0 0 {name=l283 lab=ud}
C {lab_pin.sym} 780 3600 0 0 {name=l284 lab=fa}
C {lab_pin.sym} 820 3570 0 0 {name=l285 lab=ou}
C {lab_pin.sym} 820 3600 0 0 {name=l286 lab=vdd}
T {matches m58} 830 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3600 0 0 {name=M60 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 0 {name=l287 lab=ud}
C {lab_pin.sym} 1180 3600 0 0 {name=l288 lab=ud}
C {lab_pin.sym} 1220 3630 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 1220 3600 0 0 {name=l290 lab=vss}
T {mirror load} 1230 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3600 0 0 {name=M61 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3570 0 0 {name=l291 lab=cmt}
C {lab_pin.sym} 1580 3600 0 0 {name=l292 lab=ud}
C {lab_pin.sym} 1620 3630 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 1620 3600 0 0 {name=l294 lab=vss}
T {matches m60} 1630 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3600 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 3570 0 0 {name=l295 lab=vtune_p}
C {lab_pin.sym} 2000 3630 0 0 {name=l296 lab=cmt}
T {miller compensation, 0.2 pf} 2030 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3900 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3870 0 0 {name=l297 lab=vtune_n}
C {lab_pin.sym} 0 3930 0 0 {name=l298 lab=cmt}
T {matches c3} 30 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3900 0 0 {name=M62 L=8 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3930 0 0 {name=l299 lab=tref}
C {lab_pin.sym} 380 3900 0 0 {name=l300 lab=pb}
C {lab_pin.sym} 420 3870 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 420 3900 0 0 {name=l302 lab=vdd}
T {replica of the fixed cm source} 430 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3900 0 0 {name=M63 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3870 0 0 {name=l303 lab=tref}
C {lab_pin.sym} 780 3900 0 0 {name=l304 lab=tref}
C {lab_pin.sym} 820 3930 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 820 3900 0 0 {name=l306 lab=vss}
T {replica of the cm sink} 830 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3900 0 0 {name=M64 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3870 0 0 {name=l307 lab=cmt}
C {lab_pin.sym} 1180 3900 0 0 {name=l308 lab=pfd_on}
C {lab_pin.sym} 1220 3930 0 0 {name=l309 lab=tref}
C {lab_pin.sym} 1220 3900 0 0 {name=l310 lab=vss}
T {parks the integrator in pfd mode, no wind-up} 1230 3890 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4230 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 0 4200 0 0 {name=lw1a lab=pfd_on}
C {lab_pin.sym} 0 4260 0 0 {name=lw1b lab=vss}
C {devices/capa.sym} 120 4230 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 120 4200 0 0 {name=lw2a lab=pfd_onb}
C {lab_pin.sym} 120 4260 0 0 {name=lw2b lab=vss}
C {devices/capa.sym} 240 4230 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 240 4200 0 0 {name=lw3a lab=trk_on}
C {lab_pin.sym} 240 4260 0 0 {name=lw3b lab=vss}
C {devices/capa.sym} 360 4230 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 360 4200 0 0 {name=lw4a lab=sel0b}
C {lab_pin.sym} 360 4260 0 0 {name=lw4b lab=vss}
C {devices/capa.sym} 480 4230 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 480 4200 0 0 {name=lw5a lab=sel1b}
C {lab_pin.sym} 480 4260 0 0 {name=lw5b lab=vss}
C {devices/capa.sym} 600 4230 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} 600 4200 0 0 {name=lw6a lab=pb}
C {lab_pin.sym} 600 4260 0 0 {name=lw6b lab=vss}
C {devices/capa.sym} 720 4230 0 0 {name=Cw7 m=1 value=1f}
C {lab_pin.sym} 720 4200 0 0 {name=lw7a lab=nb}
C {lab_pin.sym} 720 4260 0 0 {name=lw7b lab=vss}
C {devices/capa.sym} 840 4230 0 0 {name=Cw8 m=1 value=1f}
C {lab_pin.sym} 840 4200 0 0 {name=lw8a lab=tp}
C {lab_pin.sym} 840 4260 0 0 {name=lw8b lab=vss}
C {devices/capa.sym} 960 4230 0 0 {name=Cw9 m=1 value=1f}
C {lab_pin.sym} 960 4200 0 0 {name=lw9a lab=tn}
C {lab_pin.sym} 960 4260 0 0 {name=lw9b lab=vss}
C {devices/capa.sym} 1080 4230 0 0 {name=Cw10 m=1 value=1f}
C {lab_pin.sym} 1080 4200 0 0 {name=lw10a lab=ba}
C {lab_pin.sym} 1080 4260 0 0 {name=lw10b lab=vss}
C {devices/capa.sym} 0 4380 0 0 {name=Cw11 m=1 value=1f}
C {lab_pin.sym} 0 4350 0 0 {name=lw11a lab=an}
C {lab_pin.sym} 0 4410 0 0 {name=lw11b lab=vss}
C {devices/capa.sym} 120 4380 0 0 {name=Cw12 m=1 value=1f}
C {lab_pin.sym} 120 4350 0 0 {name=lw12a lab=ap}
C {lab_pin.sym} 120 4410 0 0 {name=lw12b lab=vss}
C {devices/capa.sym} 240 4380 0 0 {name=Cw13 m=1 value=1f}
C {lab_pin.sym} 240 4350 0 0 {name=lw13a lab=bb}
C {lab_pin.sym} 240 4410 0 0 {name=lw13b lab=vss}
C {devices/capa.sym} 360 4380 0 0 {name=Cw14 m=1 value=1f}
C {lab_pin.sym} 360 4350 0 0 {name=lw14a lab=bp}
C {lab_pin.sym} 360 4410 0 0 {name=lw14b lab=vss}
C {devices/capa.sym} 480 4380 0 0 {name=Cw15 m=1 value=1f}
C {lab_pin.sym} 480 4350 0 0 {name=lw15a lab=bn}
C {lab_pin.sym} 480 4410 0 0 {name=lw15b lab=vss}
C {devices/capa.sym} 600 4380 0 0 {name=Cw16 m=1 value=1f}
C {lab_pin.sym} 600 4350 0 0 {name=lw16a lab=cp}
C {lab_pin.sym} 600 4410 0 0 {name=lw16b lab=vss}
C {devices/capa.sym} 720 4380 0 0 {name=Cw17 m=1 value=1f}
C {lab_pin.sym} 720 4350 0 0 {name=lw17a lab=cmfb}
C {lab_pin.sym} 720 4410 0 0 {name=lw17b lab=vss}
C {devices/capa.sym} 840 4380 0 0 {name=Cw18 m=1 value=1f}
C {lab_pin.sym} 840 4350 0 0 {name=lw18a lab=cn}
C {lab_pin.sym} 840 4410 0 0 {name=lw18b lab=vss}
C {devices/capa.sym} 960 4380 0 0 {name=Cw19 m=1 value=1f}
C {lab_pin.sym} 960 4350 0 0 {name=lw19a lab=ts}
C {lab_pin.sym} 960 4410 0 0 {name=lw19b lab=vss}
C {devices/capa.sym} 1080 4380 0 0 {name=Cw20 m=1 value=1f}
C {lab_pin.sym} 1080 4350 0 0 {name=lw20a lab=tl0}
C {lab_pin.sym} 1080 4410 0 0 {name=lw20b lab=vss}
C {devices/capa.sym} 0 4530 0 0 {name=Cw21 m=1 value=1f}
C {lab_pin.sym} 0 4500 0 0 {name=lw21a lab=tl1}
C {lab_pin.sym} 0 4560 0 0 {name=lw21b lab=vss}
C {devices/capa.sym} 120 4530 0 0 {name=Cw22 m=1 value=1f}
C {lab_pin.sym} 120 4500 0 0 {name=lw22a lab=dip}
C {lab_pin.sym} 120 4560 0 0 {name=lw22b lab=vss}
C {devices/capa.sym} 240 4530 0 0 {name=Cw23 m=1 value=1f}
C {lab_pin.sym} 240 4500 0 0 {name=lw23a lab=din}
C {lab_pin.sym} 240 4560 0 0 {name=lw23b lab=vss}
C {devices/capa.sym} 360 4530 0 0 {name=Cw24 m=1 value=1f}
C {lab_pin.sym} 360 4500 0 0 {name=lw24a lab=op}
C {lab_pin.sym} 360 4560 0 0 {name=lw24b lab=vss}
C {devices/capa.sym} 480 4530 0 0 {name=Cw25 m=1 value=1f}
C {lab_pin.sym} 480 4500 0 0 {name=lw25a lab=on}
C {lab_pin.sym} 480 4560 0 0 {name=lw25b lab=vss}
C {devices/capa.sym} 600 4530 0 0 {name=Cw26 m=1 value=1f}
C {lab_pin.sym} 600 4500 0 0 {name=lw26a lab=opc}
C {lab_pin.sym} 600 4560 0 0 {name=lw26b lab=vss}
C {devices/capa.sym} 720 4530 0 0 {name=Cw27 m=1 value=1f}
C {lab_pin.sym} 720 4500 0 0 {name=lw27a lab=onc}
C {lab_pin.sym} 720 4560 0 0 {name=lw27b lab=vss}
C {devices/capa.sym} 840 4530 0 0 {name=Cw28 m=1 value=1f}
C {lab_pin.sym} 840 4500 0 0 {name=lw28a lab=park}
C {lab_pin.sym} 840 4560 0 0 {name=lw28b lab=vss}
C {devices/capa.sym} 960 4530 0 0 {name=Cw29 m=1 value=1f}
C {lab_pin.sym} 960 4500 0 0 {name=lw29a lab=smp}
C {lab_pin.sym} 960 4560 0 0 {name=lw29b lab=vss}
C {devices/capa.sym} 1080 4530 0 0 {name=Cw30 m=1 value=1f}
C {lab_pin.sym} 1080 4500 0 0 {name=lw30a lab=cmt}
C {lab_pin.sym} 1080 4560 0 0 {name=lw30b lab=vss}
C {devices/capa.sym} 0 4680 0 0 {name=Cw31 m=1 value=1f}
C {lab_pin.sym} 0 4650 0 0 {name=lw31a lab=smn}
C {lab_pin.sym} 0 4710 0 0 {name=lw31b lab=vss}
C {devices/capa.sym} 120 4680 0 0 {name=Cw32 m=1 value=1f}
C {lab_pin.sym} 120 4650 0 0 {name=lw32a lab=fb}
C {lab_pin.sym} 120 4710 0 0 {name=lw32b lab=vss}
C {devices/capa.sym} 240 4680 0 0 {name=Cw33 m=1 value=1f}
C {lab_pin.sym} 240 4650 0 0 {name=lw33a lab=fp}
C {lab_pin.sym} 240 4710 0 0 {name=lw33b lab=vss}
C {devices/capa.sym} 360 4680 0 0 {name=Cw34 m=1 value=1f}
C {lab_pin.sym} 360 4650 0 0 {name=lw34a lab=fn}
C {lab_pin.sym} 360 4710 0 0 {name=lw34b lab=vss}
C {devices/capa.sym} 480 4680 0 0 {name=Cw35 m=1 value=1f}
C {lab_pin.sym} 480 4650 0 0 {name=lw35a lab=fr}
C {lab_pin.sym} 480 4710 0 0 {name=lw35b lab=vss}
C {devices/capa.sym} 600 4680 0 0 {name=Cw36 m=1 value=1f}
C {lab_pin.sym} 600 4650 0 0 {name=lw36a lab=fa}
C {lab_pin.sym} 600 4710 0 0 {name=lw36b lab=vss}
C {devices/capa.sym} 720 4680 0 0 {name=Cw37 m=1 value=1f}
C {lab_pin.sym} 720 4650 0 0 {name=lw37a lab=ot}
C {lab_pin.sym} 720 4710 0 0 {name=lw37b lab=vss}
C {devices/capa.sym} 840 4680 0 0 {name=Cw38 m=1 value=1f}
C {lab_pin.sym} 840 4650 0 0 {name=lw38a lab=yd}
C {lab_pin.sym} 840 4710 0 0 {name=lw38b lab=vss}
C {devices/capa.sym} 960 4680 0 0 {name=Cw39 m=1 value=1f}
C {lab_pin.sym} 960 4650 0 0 {name=lw39a lab=ou}
C {lab_pin.sym} 960 4710 0 0 {name=lw39b lab=vss}
C {devices/capa.sym} 1080 4680 0 0 {name=Cw40 m=1 value=1f}
C {lab_pin.sym} 1080 4650 0 0 {name=lw40a lab=ud}
C {lab_pin.sym} 1080 4710 0 0 {name=lw40b lab=vss}
C {devices/capa.sym} 0 4830 0 0 {name=Cw41 m=1 value=1f}
C {lab_pin.sym} 0 4800 0 0 {name=lw41a lab=tref}
C {lab_pin.sym} 0 4860 0 0 {name=lw41b lab=vss}
T {estimated wire loads, 1 ff on each inner net} 0 4140 0 0 0.2 0.2 {}
