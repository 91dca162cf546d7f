v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 20 40 0 0 {name=p1 lab=clk}
C {opin.sym} 20 80 0 0 {name=p2 lab=q}
C {iopin.sym} 20 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} 20 160 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l1 lab=n1}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 220 170 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
T {1.5 um, two in series pull x up} 230 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l5 lab=x}
C {lab_pin.sym} 480 200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 520 170 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 520 200 0 0 {name=l8 lab=vdd}
T {series pair, same as m1} 530 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M3 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l9 lab=x}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 820 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l12 lab=vss}
T {single nmos, half the series pmos} 830 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 230 0 0 {name=l13 lab=y}
C {lab_pin.sym} 1080 200 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1120 170 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1120 200 0 0 {name=l16 lab=vdd}
T {precharges y within half a cycle} 1130 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l17 lab=y}
C {lab_pin.sym} 1380 200 0 0 {name=l18 lab=x}
C {lab_pin.sym} 1420 230 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 1420 200 0 0 {name=l20 lab=vss}
T {discharges y within half a 4.8 ghz cycle} 1430 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 1680 200 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1720 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1720 200 0 0 {name=l24 lab=vss}
T {same as m5} 1730 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 450 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 480 0 0 {name=l25 lab=qb}
C {lab_pin.sym} 180 450 0 0 {name=l26 lab=y}
C {lab_pin.sym} 220 420 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 450 0 0 {name=l28 lab=vdd}
T {drives m1, m3 and the output inverter} 230 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 420 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 480 450 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 520 480 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 520 450 0 0 {name=l32 lab=vss}
T {series pair, sized with m7} 530 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 420 0 0 {name=l33 lab=n3}
C {lab_pin.sym} 780 450 0 0 {name=l34 lab=y}
C {lab_pin.sym} 820 480 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 450 0 0 {name=l36 lab=vss}
T {same as m8} 830 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 450 0 0 {name=Cw1 m=1 value=0.3f}
C {lab_pin.sym} 1100 420 0 0 {name=l37 lab=x}
C {lab_pin.sym} 1100 480 0 0 {name=l38 lab=vss}
T {estimated wire load} 1130 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 450 0 0 {name=Cw2 m=1 value=0.3f}
C {lab_pin.sym} 1400 420 0 0 {name=l39 lab=y}
C {lab_pin.sym} 1400 480 0 0 {name=l40 lab=vss}
T {estimated wire load} 1430 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 450 0 0 {name=Cw3 m=1 value=0.5f}
C {lab_pin.sym} 1700 420 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 1700 480 0 0 {name=l42 lab=vss}
T {estimated wire load} 1730 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 730 0 0 {name=l43 lab=q}
C {lab_pin.sym} 180 700 0 0 {name=l44 lab=qb}
C {lab_pin.sym} 220 670 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 220 700 0 0 {name=l46 lab=vdd}
T {drives the next divider clock} 230 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l47 lab=q}
C {lab_pin.sym} 480 700 0 0 {name=l48 lab=qb}
C {lab_pin.sym} 520 730 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 520 700 0 0 {name=l50 lab=vss}
T {half m10 for equal edges} 530 640 0 0 0.2 0.2 {}
