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
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CP model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l1 lab=tank_p}
C {lab_pin.sym} 200 230 0 0 {name=l2 lab=g_p}
T {90 ff coupling, about 6x the inverter gate} 230 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=RP W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 170 0 0 {name=l3 lab=a_p}
C {lab_pin.sym} 500 230 0 0 {name=l4 lab=g_p}
C {lab_pin.sym} 480 200 0 0 {name=l5 lab=vss}
T {37 k self-bias, corner near 50 mhz} 530 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MP1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l6 lab=a_p}
C {lab_pin.sym} 780 200 0 0 {name=l7 lab=g_p}
C {lab_pin.sym} 820 230 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l9 lab=vss}
T {lvt for gm at the trip point, about 12 ff on the tank} 830 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MP2 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 230 0 0 {name=l10 lab=a_p}
C {lab_pin.sym} 1080 200 0 0 {name=l11 lab=g_p}
C {lab_pin.sym} 1120 170 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 1120 200 0 0 {name=l13 lab=vdd}
T {2x nmos, trip point near mid rail} 1130 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MP3 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l14 lab=ck_p}
C {lab_pin.sym} 1380 200 0 0 {name=l15 lab=a_p}
C {lab_pin.sym} 1420 230 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l17 lab=vss}
T {fanout 1, drives the divider clock} 1430 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MP4 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 230 0 0 {name=l18 lab=ck_p}
C {lab_pin.sym} 1680 200 0 0 {name=l19 lab=a_p}
C {lab_pin.sym} 1720 170 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1720 200 0 0 {name=l21 lab=vdd}
T {2x nmos for equal edges} 1730 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 450 0 0 {name=CN model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 420 0 0 {name=l22 lab=tank_n}
C {lab_pin.sym} 200 480 0 0 {name=l23 lab=g_n}
T {90 ff coupling, about 6x the inverter gate} 230 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 450 0 0 {name=RN W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 420 0 0 {name=l24 lab=a_n}
C {lab_pin.sym} 500 480 0 0 {name=l25 lab=g_n}
C {lab_pin.sym} 480 450 0 0 {name=l26 lab=vss}
T {37 k self-bias, corner near 50 mhz} 530 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 450 0 0 {name=MN1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 420 0 0 {name=l27 lab=a_n}
C {lab_pin.sym} 780 450 0 0 {name=l28 lab=g_n}
C {lab_pin.sym} 820 480 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 820 450 0 0 {name=l30 lab=vss}
T {lvt for gm at the trip point, about 12 ff on the tank} 830 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 450 0 0 {name=MN2 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 480 0 0 {name=l31 lab=a_n}
C {lab_pin.sym} 1080 450 0 0 {name=l32 lab=g_n}
C {lab_pin.sym} 1120 420 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1120 450 0 0 {name=l34 lab=vdd}
T {2x nmos, trip point near mid rail} 1130 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=MN3 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 420 0 0 {name=l35 lab=ck_n}
C {lab_pin.sym} 1380 450 0 0 {name=l36 lab=a_n}
C {lab_pin.sym} 1420 480 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1420 450 0 0 {name=l38 lab=vss}
T {fanout 1, drives the divider clock} 1430 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 450 0 0 {name=MN4 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 480 0 0 {name=l39 lab=ck_n}
C {lab_pin.sym} 1680 450 0 0 {name=l40 lab=a_n}
C {lab_pin.sym} 1720 420 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1720 450 0 0 {name=l42 lab=vdd}
T {2x nmos for equal edges} 1730 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 700 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 200 670 0 0 {name=l43 lab=a_p}
C {lab_pin.sym} 200 730 0 0 {name=l44 lab=vss}
T {estimated wire load} 230 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 700 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 500 670 0 0 {name=l45 lab=a_n}
C {lab_pin.sym} 500 730 0 0 {name=l46 lab=vss}
T {estimated wire load} 530 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MD1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 780 700 0 0 {name=l48 lab=ck_n}
C {lab_pin.sym} 820 730 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l50 lab=vss}
T {dummy, ck_n sees the divider clock load} 830 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=MD2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 730 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1080 700 0 0 {name=l52 lab=ck_n}
C {lab_pin.sym} 1120 670 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1120 700 0 0 {name=l54 lab=vdd}
T {dummy, with the latch d pin} 1130 640 0 0 0.2 0.2 {}
