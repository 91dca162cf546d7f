v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 40 0 0 {name=p1 lab=tank_p}
C {iopin.sym} 40 80 0 0 {name=p2 lab=tank_n}
C {iopin.sym} 40 120 0 0 {name=p3 lab=tail}
C {ipin.sym} 40 160 0 0 {name=p4 lab=vbp}
C {ipin.sym} 40 200 0 0 {name=p5 lab=en}
C {iopin.sym} 40 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} 40 280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M1 L=0.15 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=tank_p}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=tank_n}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
T {32 um so the fullest band starts at ss_hot} 230 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M2 L=0.15 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l5 lab=tank_n}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=tank_p}
C {lab_pin.sym} 620 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l8 lab=vss}
T {32 um so the fullest band starts at ss_hot} 630 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l9 lab=nref}
C {lab_pin.sym} 980 200 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 1020 170 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 200 0 1 {name=l12 lab=vdd}
T {20 ua from vbp at the bias density} 1030 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l13 lab=nref}
C {lab_pin.sym} 1380 200 0 0 {name=l14 lab=nref}
C {lab_pin.sym} 1420 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l16 lab=vss}
T {local mirror input} 1430 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M5 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l17 lab=nsw}
C {lab_pin.sym} 1780 200 0 0 {name=l18 lab=nref}
C {lab_pin.sym} 1820 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l20 lab=vss}
T {x2.5, 50 ua into the tail diode} 1830 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l21 lab=pgate}
C {lab_pin.sym} 180 500 0 0 {name=l22 lab=en}
C {lab_pin.sym} 220 530 0 1 {name=l23 lab=nsw}
C {lab_pin.sym} 220 500 0 1 {name=l24 lab=vss}
T {cuts the tail reference when en is low} 230 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=M7 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l25 lab=pgate}
C {lab_pin.sym} 580 500 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} 620 470 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 500 0 1 {name=l28 lab=vdd}
T {tail diode, 1/19 of the tail} 630 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=M8 L=0.5 W=190 nf=19 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 980 500 0 0 {name=l30 lab=pgate}
C {lab_pin.sym} 1020 470 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 500 0 1 {name=l32 lab=vdd}
T {0.95 ma tail, long l against flicker} 1030 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l33 lab=pgate}
C {lab_pin.sym} 1380 500 0 0 {name=l34 lab=en}
C {lab_pin.sym} 1420 470 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1420 500 0 1 {name=l36 lab=vdd}
T {holds the tail off when en is low} 1430 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l37 lab=pgate}
C {lab_pin.sym} 1800 530 0 0 {name=l38 lab=vdd}
T {filters tail gate noise, about 0.8 pf} 1830 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 200 830 0 0 {name=l40 lab=vss}
T {shorts the 2f0 common mode at the tap} 230 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1130 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 0 1100 0 0 {name=lw1a lab=nref}
C {lab_pin.sym} 0 1160 0 0 {name=lw1b lab=vss}
C {devices/capa.sym} 120 1130 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 120 1100 0 0 {name=lw2a lab=nsw}
C {lab_pin.sym} 120 1160 0 0 {name=lw2b lab=vss}
C {devices/capa.sym} 240 1130 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 240 1100 0 0 {name=lw3a lab=pgate}
C {lab_pin.sym} 240 1160 0 0 {name=lw3b lab=vss}
T {estimated wire loads, 1 ff on each inner net} 0 1040 0 0 0.2 0.2 {}
