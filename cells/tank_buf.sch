v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 20 40 0 0 {name=p1 lab=tank_p}
C {ipin.sym} 20 80 0 0 {name=p2 lab=tank_n}
C {opin.sym} 20 120 0 0 {name=p3 lab=ck_p}
C {opin.sym} 20 160 0 0 {name=p4 lab=ck_n}
C {iopin.sym} 20 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} 20 240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CP model=cap_mim_m3_1 W=5.8 L=5.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l1 lab=tank_p}
C {lab_pin.sym} 200 230 0 0 {name=l2 lab=g_p}
T {70 ff coupling, 6x the inverter gate} 230 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=RP W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 170 0 0 {name=l3 lab=a_p}
C {lab_pin.sym} 500 230 0 0 {name=l4 lab=g_p}
C {lab_pin.sym} 480 200 0 0 {name=l5 lab=vss}
T {self-bias, about 130 k, corner well below 4 ghz} 530 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MP1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l6 lab=a_p}
C {lab_pin.sym} 780 200 0 0 {name=l7 lab=g_p}
C {lab_pin.sym} 820 230 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l9 lab=vss}
T {small gate keeps the tank load low} 830 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MP2 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 230 0 0 {name=l10 lab=a_p}
C {lab_pin.sym} 1080 200 0 0 {name=l11 lab=g_p}
C {lab_pin.sym} 1120 170 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 1120 200 0 0 {name=l13 lab=vdd}
T {2x nmos for a mid-rail trip point} 1130 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MP3 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l14 lab=b_p}
C {lab_pin.sym} 1380 200 0 0 {name=l15 lab=a_p}
C {lab_pin.sym} 1420 230 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l17 lab=vss}
T {squares the first-stage output} 1430 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MP4 L=0.15 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 230 0 0 {name=l18 lab=b_p}
C {lab_pin.sym} 1680 200 0 0 {name=l19 lab=a_p}
C {lab_pin.sym} 1720 170 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1720 200 0 0 {name=l21 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=MP5 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l22 lab=ck_p}
C {lab_pin.sym} 180 450 0 0 {name=l23 lab=b_p}
C {lab_pin.sym} 220 480 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 220 450 0 0 {name=l25 lab=vss}
T {drives the first divider clock} 230 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 450 0 0 {name=MP6 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 480 0 0 {name=l26 lab=ck_p}
C {lab_pin.sym} 480 450 0 0 {name=l27 lab=b_p}
C {lab_pin.sym} 520 420 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 520 450 0 0 {name=l29 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 450 0 0 {name=CN model=cap_mim_m3_1 W=5.8 L=5.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 420 0 0 {name=l30 lab=tank_n}
C {lab_pin.sym} 800 480 0 0 {name=l31 lab=g_n}
T {70 ff coupling, 6x the inverter gate} 830 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 450 0 0 {name=RN W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 420 0 0 {name=l32 lab=a_n}
C {lab_pin.sym} 1100 480 0 0 {name=l33 lab=g_n}
C {lab_pin.sym} 1080 450 0 0 {name=l34 lab=vss}
T {self-bias, about 130 k, corner well below 4 ghz} 1130 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=MN1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 420 0 0 {name=l35 lab=a_n}
C {lab_pin.sym} 1380 450 0 0 {name=l36 lab=g_n}
C {lab_pin.sym} 1420 480 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1420 450 0 0 {name=l38 lab=vss}
T {small gate keeps the tank load low} 1430 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 450 0 0 {name=MN2 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 480 0 0 {name=l39 lab=a_n}
C {lab_pin.sym} 1680 450 0 0 {name=l40 lab=g_n}
C {lab_pin.sym} 1720 420 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1720 450 0 0 {name=l42 lab=vdd}
T {2x nmos for a mid-rail trip point} 1730 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MN3 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l43 lab=b_n}
C {lab_pin.sym} 180 700 0 0 {name=l44 lab=a_n}
C {lab_pin.sym} 220 730 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l46 lab=vss}
T {squares the first-stage output} 230 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 700 0 0 {name=MN4 L=0.15 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 730 0 0 {name=l47 lab=b_n}
C {lab_pin.sym} 480 700 0 0 {name=l48 lab=a_n}
C {lab_pin.sym} 520 670 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 520 700 0 0 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MN5 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l51 lab=ck_n}
C {lab_pin.sym} 780 700 0 0 {name=l52 lab=b_n}
C {lab_pin.sym} 820 730 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l54 lab=vss}
T {drives the first divider clock} 830 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=MN6 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 730 0 0 {name=l55 lab=ck_n}
C {lab_pin.sym} 1080 700 0 0 {name=l56 lab=b_n}
C {lab_pin.sym} 1120 670 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1120 700 0 0 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MD1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1380 700 0 0 {name=l60 lab=ck_n}
C {lab_pin.sym} 1420 730 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1420 700 0 0 {name=l62 lab=vss}
T {dummy, matches the divider clock load} 1430 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 700 0 0 {name=MD2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 730 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1680 700 0 0 {name=l64 lab=ck_n}
C {lab_pin.sym} 1720 670 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1720 700 0 0 {name=l66 lab=vdd}
