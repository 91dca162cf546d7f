v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 40 200 40 {lab=tank_p}
N 200 40 200 70 {lab=tank_p}
N 200 130 200 170 {lab=sw_p}
N 200 150 300 150 {lab=sw_p}
N 40 200 160 200 {lab=inj_g}
N 200 230 200 270 {lab=sw_n}
N 200 250 400 250 {lab=sw_n}
N 200 330 200 360 {lab=tank_n}
N 40 360 200 360 {lab=tank_n}
C {iopin.sym} 40 40 0 1 {name=p1 lab=tank_p}
C {iopin.sym} 40 360 0 1 {name=p2 lab=tank_n}
C {ipin.sym} 40 200 0 0 {name=p3 lab=inj_g}
C {iopin.sym} 40 440 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=R1 W=5.73 L=2.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 180 100 0 0 {name=l1 lab=vss}
T {about 190 ohm, with R2 most of the path, so poly sets beta} 230 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 200 0 0 {name=M1 L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 200 200 0 1 {name=l2 lab=vss}
T {about 65 ohm on at tt, lvt for the low gate level at ss_hot} 230 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R2 W=5.73 L=2.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 180 300 0 0 {name=l3 lab=vss}
T {equal to R1, keeps the sides symmetric} 230 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 180 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 300 210 0 0 {name=l4 lab=vss}
C {devices/capa.sym} 400 280 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 400 310 0 0 {name=l5 lab=vss}
T {estimated wire loads} 430 200 0 0 0.2 0.2 {}
C {lab_wire.sym} 250 150 0 0 {name=l6 lab=sw_p}
C {lab_wire.sym} 300 250 0 0 {name=l7 lab=sw_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=M2 L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l8 lab=tank_p}
C {lab_pin.sym} 580 100 0 0 {name=l9 lab=inj_g}
C {lab_pin.sym} 620 130 0 1 {name=l10 lab=tank_p}
C {lab_pin.sym} 620 100 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M3 L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l12 lab=tank_n}
C {lab_pin.sym} 580 300 0 0 {name=l13 lab=inj_g}
C {lab_pin.sym} 620 330 0 1 {name=l14 lab=tank_n}
C {lab_pin.sym} 620 300 0 1 {name=l15 lab=vss}
T {dummies on the tank nodes, 7 um each; without them the det bench steps at 1 ps at ff_cold} 650 180 0 0 0.2 0.2 {}
