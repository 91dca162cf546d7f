v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vtune_p}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vtune_n}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vcm}
C {ipin.sym} -300 120 0 0 {name=p4 lab=lf_preset}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vtune_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=za}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {half of r, 10 kohm} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l4 lab=zb}
C {lab_pin.sym} 400 30 0 0 {name=l5 lab=vtune_n}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vss}
T {other half, keeps the sides symmetric} 430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=za}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=zb}
T {half of c1, 5 pf, bottom plate on zb} 830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=zb}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=za}
T {half of c1, bottom plate on za} 1230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C3 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l11 lab=vtune_p}
C {lab_pin.sym} 1600 30 0 0 {name=l12 lab=vtune_n}
T {half of c2, 0.35 pf, bottom plate on vtune_n} 1630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C4 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l13 lab=vtune_n}
C {lab_pin.sym} 2000 30 0 0 {name=l14 lab=vtune_p}
T {half of c2, bottom plate on vtune_p} 2030 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 300 0 0 {name=l15 lab=lf_preset}
C {lab_pin.sym} 40 300 0 0 {name=l16 lab=presetb}
T {drives the pmos preset gates} 30 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M1 L=0.3 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l17 lab=vtune_p}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=lf_preset}
C {lab_pin.sym} 420 330 0 0 {name=l19 lab=vcm}
C {lab_pin.sym} 420 300 0 0 {name=l20 lab=vss}
T {preset gate, l 0.3 against leakage in track} 430 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M2 L=0.3 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l21 lab=vtune_p}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=presetb}
C {lab_pin.sym} 820 270 0 0 {name=l23 lab=vcm}
C {lab_pin.sym} 820 300 0 0 {name=l24 lab=vdd}
T {2x the nmos, conducts near mid-rail} 830 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M3 L=0.3 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l25 lab=vtune_n}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=lf_preset}
C {lab_pin.sym} 1220 330 0 0 {name=l27 lab=vcm}
C {lab_pin.sym} 1220 300 0 0 {name=l28 lab=vss}
T {matches m1} 1230 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M4 L=0.3 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l29 lab=vtune_n}
C {lab_pin.sym} 1580 300 0 0 {name=l30 lab=presetb}
C {lab_pin.sym} 1620 270 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 1620 300 0 0 {name=l32 lab=vdd}
T {2x the nmos, conducts near mid-rail} 1630 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M5 L=0.3 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l33 lab=za}
C {lab_pin.sym} 1980 300 0 0 {name=l34 lab=lf_preset}
C {lab_pin.sym} 2020 330 0 0 {name=l35 lab=vcm}
C {lab_pin.sym} 2020 300 0 0 {name=l36 lab=vss}
T {matches m1} 2030 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M6 L=0.3 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l37 lab=za}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=presetb}
C {lab_pin.sym} 20 570 0 0 {name=l39 lab=vcm}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=vdd}
T {2x the nmos, conducts near mid-rail} 30 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M7 L=0.3 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l41 lab=zb}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=lf_preset}
C {lab_pin.sym} 420 630 0 0 {name=l43 lab=vcm}
C {lab_pin.sym} 420 600 0 0 {name=l44 lab=vss}
T {matches m1} 430 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M8 L=0.3 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l45 lab=zb}
C {lab_pin.sym} 780 600 0 0 {name=l46 lab=presetb}
C {lab_pin.sym} 820 570 0 0 {name=l47 lab=vcm}
C {lab_pin.sym} 820 600 0 0 {name=l48 lab=vdd}
T {2x the nmos, conducts near mid-rail} 830 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 930 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 0 900 0 0 {name=lw1a lab=za}
C {lab_pin.sym} 0 960 0 0 {name=lw1b lab=vss}
C {devices/capa.sym} 120 930 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 120 900 0 0 {name=lw2a lab=zb}
C {lab_pin.sym} 120 960 0 0 {name=lw2b lab=vss}
C {devices/capa.sym} 240 930 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 240 900 0 0 {name=lw3a lab=presetb}
C {lab_pin.sym} 240 960 0 0 {name=lw3b lab=vss}
T {estimated wire loads, 1 ff on each inner net} 0 840 0 0 0.2 0.2 {}
