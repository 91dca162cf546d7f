v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=en}
C {opin.sym} -300 40 0 0 {name=p2 lab=vbn}
C {opin.sym} -300 80 0 0 {name=p3 lab=vbp}
C {opin.sym} -300 120 0 0 {name=p4 lab=vcm}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=enb}
T {local enable inverse} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=vbn}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
T {vbn diode, 20 ua at w 4 l 1 by contract} 430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=nr}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
T {k = 4 against m1, sets gm = f(r)} 830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3 L=1 W=7.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vdd}
T {mirror of m4 into m1} 1230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M4 L=1 W=7.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vdd}
T {vbp diode, w 7.2 gives 2.5 ua per um at 0.9 v drain} 1630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R1 W=1.41 L=18.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 lab=nr}
C {lab_pin.sym} 2000 30 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=vss}
T {beta multiplier resistor, wide for matching} 2030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M5 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l22 lab=su}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=enb}
C {lab_pin.sym} 20 270 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l25 lab=vdd}
T {weak start-up pull-up, about 1 ua} 30 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M6 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l26 lab=su}
C {lab_pin.sym} 380 300 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 420 330 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l29 lab=vss}
T {kills start-up once vbn is up, 8 um so it still wins at ss and -40 C} 430 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 780 300 0 0 {name=l31 lab=su}
C {lab_pin.sym} 820 330 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 820 300 0 0 {name=l33 lab=vss}
T {start-up kick, strong enough to pull the vbp gate load} 830 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l34 lab=su}
C {lab_pin.sym} 1180 300 0 0 {name=l35 lab=enb}
C {lab_pin.sym} 1220 330 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l37 lab=vss}
T {start-up off while disabled} 1230 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 1580 300 0 0 {name=l39 lab=enb}
C {lab_pin.sym} 1620 330 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l41 lab=vss}
T {vbn to ground while disabled} 1630 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1980 300 0 0 {name=l43 lab=en}
C {lab_pin.sym} 2020 270 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=l45 lab=vdd}
T {vbp to vdd while disabled} 2030 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M11 L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l46 lab=vcmt}
C {lab_pin.sym} -20 600 0 0 {name=l47 lab=enb}
C {lab_pin.sym} 20 570 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l49 lab=vdd}
T {divider switch, matches m12 on resistance} 30 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R2 W=1.41 L=75.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l50 lab=vcmt}
C {lab_pin.sym} 400 630 0 0 {name=l51 lab=vcm}
C {lab_pin.sym} 380 600 0 0 {name=l52 lab=vss}
T {upper half of the vcm divider} 430 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=R3 W=1.41 L=75.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l53 lab=vcm}
C {lab_pin.sym} 800 630 0 0 {name=l54 lab=vcmb}
C {lab_pin.sym} 780 600 0 0 {name=l55 lab=vss}
T {lower half of the vcm divider} 830 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M12 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l56 lab=vcmb}
C {lab_pin.sym} 1180 600 0 0 {name=l57 lab=en}
C {lab_pin.sym} 1220 630 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l59 lab=vss}
T {divider switch} 1230 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l60 lab=vcm}
C {lab_pin.sym} 1600 630 0 0 {name=l61 lab=vss}
T {vcm filter, 1.8 pf} 1630 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 930 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 0 900 0 0 {name=lw1a lab=enb}
C {lab_pin.sym} 0 960 0 0 {name=lw1b lab=vss}
C {devices/capa.sym} 120 930 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 120 900 0 0 {name=lw2a lab=nr}
C {lab_pin.sym} 120 960 0 0 {name=lw2b lab=vss}
C {devices/capa.sym} 240 930 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 240 900 0 0 {name=lw3a lab=su}
C {lab_pin.sym} 240 960 0 0 {name=lw3b lab=vss}
C {devices/capa.sym} 360 930 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 360 900 0 0 {name=lw4a lab=vcmt}
C {lab_pin.sym} 360 960 0 0 {name=lw4b lab=vss}
C {devices/capa.sym} 480 930 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 480 900 0 0 {name=lw5a lab=vcmb}
C {lab_pin.sym} 480 960 0 0 {name=lw5b lab=vss}
T {estimated wire loads, 1 ff on each inner net} 0 840 0 0 0.2 0.2 {}
