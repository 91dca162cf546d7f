v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 40 0 0 {name=p1 lab=tank_p}
C {iopin.sym} 40 80 0 0 {name=p2 lab=tank_n}
C {ipin.sym} 40 120 0 0 {name=p3 lab=inj_g}
C {iopin.sym} 40 160 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M1 L=0.15 W=14 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=tank_p}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=inj_g}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=tank_n}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
T {about 140 ohm on at tt, beta 0.28 with a 40 ps pulse} 230 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M2 L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l5 lab=tank_p}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=inj_g}
C {lab_pin.sym} 620 230 0 1 {name=l7 lab=tank_p}
C {lab_pin.sym} 620 200 0 1 {name=l8 lab=vss}
T {half-size dummy, tank_p side} 630 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=M3 L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l9 lab=tank_n}
C {lab_pin.sym} 980 200 0 0 {name=l10 lab=inj_g}
C {lab_pin.sym} 1020 230 0 1 {name=l11 lab=tank_n}
C {lab_pin.sym} 1020 200 0 1 {name=l12 lab=vss}
T {half-size dummy, tank_n side} 1030 140 0 0 0.2 0.2 {}
