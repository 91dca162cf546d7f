v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=tank_p}
C {ipin.sym} -300 60 0 0 {name=p2 lab=tank_n}
C {ipin.sym} -300 120 0 0 {name=p3 lab=trk}
C {ipin.sym} -300 540 0 0 {name=p10 lab=pcap}
C {ipin.sym} -300 180 0 0 {name=p4 lab=ck_n}
C {opin.sym} -300 240 0 0 {name=p5 lab=vs_p}
C {opin.sym} -300 300 0 0 {name=p6 lab=vs_n}
C {opin.sym} -300 360 0 0 {name=p7 lab=pol}
C {iopin.sym} -300 420 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 480 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNb1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=trk_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=trk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {dummies and vs isolation, light on trk} 30 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPb1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=trk}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=trk_b}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {p 2.5x n for equal edges} 330 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MSp L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=sin_p}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=trk}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=hold_p}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {small track switch, so the window loads the tank little} 630 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MDp L=0.15 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=hold_p}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=trk_b}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=hold_p}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {off while tracking, its channel adds to the hold} 930 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CHp model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=hold_p}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=vss}
T {10 fF hold} 1230 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MIp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=hold_p}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=trk_b}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=pass_p}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
T {keeps vs off the hold node while tracking} 1530 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MSn L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=sin_n}
C {lab_pin.sym} 1780 0 0 0 {name=l24 lab=trk}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=hold_n}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=vss}
T {small track switch, so the window loads the tank little} 1830 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MDn L=0.15 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l27 lab=hold_n}
C {lab_pin.sym} 2080 0 0 0 {name=l28 lab=trk_b}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=hold_n}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=vss}
T {off while tracking, its channel adds to the hold} 2130 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CHn model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l31 lab=hold_n}
C {lab_pin.sym} 0 330 0 0 {name=l32 lab=vss}
T {10 fF hold} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=MIn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l33 lab=hold_n}
C {lab_pin.sym} 280 300 0 0 {name=l34 lab=trk_b}
C {lab_pin.sym} 320 330 0 0 {name=l35 lab=pass_n}
C {lab_pin.sym} 320 300 0 0 {name=l36 lab=vss}
T {keeps vs off the hold node while tracking} 330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNk1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=ck_b}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=ck_n}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vss}
T {one inverter, tank_buf already delays ck_n by 55 to 80 ps} 630 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MPk1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=ck_n}
C {lab_pin.sym} 920 330 0 0 {name=l43 lab=ck_b}
C {lab_pin.sym} 920 300 0 0 {name=l44 lab=vdd}
T {p 2.5x n for equal edges} 930 240 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxbn_1.sym} 2100 300 0 0 {name=xslave VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2010 290 0 0 {name=l56 lab=pol_m}
C {lab_pin.sym} 2010 310 0 0 {name=l57 lab=trk_d}
C {lab_pin.sym} 2190 290 0 0 {name=l58 lab=pol_b}
C {lab_pin.sym} 2190 310 0 0 {name=l59 lab=pol}
T {pol from q_n, changes only while trk_d is low} 2130 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MCsp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l60 lab=pass_p}
C {lab_pin.sym} -20 600 0 0 {name=l61 lab=pol_b}
C {lab_pin.sym} 20 630 0 0 {name=l62 lab=vs_p}
C {lab_pin.sym} 20 600 0 0 {name=l63 lab=vss}
T {chopper, static between slips} 30 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPsp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l64 lab=vs_p}
C {lab_pin.sym} 280 600 0 0 {name=l65 lab=pol}
C {lab_pin.sym} 320 630 0 0 {name=l66 lab=pass_p}
C {lab_pin.sym} 320 600 0 0 {name=l67 lab=vdd}
T {complementary, flat at the common mode} 330 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MCsn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l68 lab=pass_n}
C {lab_pin.sym} 580 600 0 0 {name=l69 lab=pol_b}
C {lab_pin.sym} 620 630 0 0 {name=l70 lab=vs_n}
C {lab_pin.sym} 620 600 0 0 {name=l71 lab=vss}
T {chopper, static between slips} 630 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPsn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l72 lab=vs_n}
C {lab_pin.sym} 880 600 0 0 {name=l73 lab=pol}
C {lab_pin.sym} 920 630 0 0 {name=l74 lab=pass_n}
C {lab_pin.sym} 920 600 0 0 {name=l75 lab=vdd}
T {complementary, flat at the common mode} 930 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MCxp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l76 lab=pass_p}
C {lab_pin.sym} 1180 600 0 0 {name=l77 lab=pol}
C {lab_pin.sym} 1220 630 0 0 {name=l78 lab=vs_n}
C {lab_pin.sym} 1220 600 0 0 {name=l79 lab=vss}
T {chopper, static between slips} 1230 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPxp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l80 lab=vs_n}
C {lab_pin.sym} 1480 600 0 0 {name=l81 lab=pol_b}
C {lab_pin.sym} 1520 630 0 0 {name=l82 lab=pass_p}
C {lab_pin.sym} 1520 600 0 0 {name=l83 lab=vdd}
T {complementary, flat at the common mode} 1530 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MCxn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l84 lab=pass_n}
C {lab_pin.sym} 1780 600 0 0 {name=l85 lab=pol}
C {lab_pin.sym} 1820 630 0 0 {name=l86 lab=vs_p}
C {lab_pin.sym} 1820 600 0 0 {name=l87 lab=vss}
T {chopper, static between slips} 1830 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MPxn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l88 lab=vs_p}
C {lab_pin.sym} 2080 600 0 0 {name=l89 lab=pol_b}
C {lab_pin.sym} 2120 630 0 0 {name=l90 lab=pass_n}
C {lab_pin.sym} 2120 600 0 0 {name=l91 lab=vdd}
T {complementary, flat at the common mode} 2130 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 930 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 0 900 0 0 {name=lw1a lab=trk_b}
C {lab_pin.sym} 0 960 0 0 {name=lw1b lab=vss}
C {devices/capa.sym} 120 930 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 120 900 0 0 {name=lw2a lab=hold_p}
C {lab_pin.sym} 120 960 0 0 {name=lw2b lab=vss}
C {devices/capa.sym} 240 930 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 240 900 0 0 {name=lw3a lab=pass_p}
C {lab_pin.sym} 240 960 0 0 {name=lw3b lab=vss}
C {devices/capa.sym} 360 930 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 360 900 0 0 {name=lw4a lab=hold_n}
C {lab_pin.sym} 360 960 0 0 {name=lw4b lab=vss}
C {devices/capa.sym} 480 930 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 480 900 0 0 {name=lw5a lab=pass_n}
C {lab_pin.sym} 480 960 0 0 {name=lw5b lab=vss}
C {devices/capa.sym} 600 930 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} 600 900 0 0 {name=lw6a lab=ck_b}
C {lab_pin.sym} 600 960 0 0 {name=lw6b lab=vss}
C {devices/capa.sym} 840 930 0 0 {name=Cw8 m=1 value=1f}
C {lab_pin.sym} 840 900 0 0 {name=lw8a lab=pol_m}
C {lab_pin.sym} 840 960 0 0 {name=lw8b lab=vss}
C {devices/capa.sym} 1080 930 0 0 {name=Cw10 m=1 value=1f}
C {lab_pin.sym} 1080 900 0 0 {name=lw10a lab=pol_s}
C {lab_pin.sym} 1080 960 0 0 {name=lw10b lab=vss}
C {devices/capa.sym} 960 930 0 0 {name=Cw9 m=1 value=1f}
C {lab_pin.sym} 960 900 0 0 {name=lw9a lab=pol_b}
C {lab_pin.sym} 960 960 0 0 {name=lw9b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MTn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l100 lab=ck_b}
C {lab_pin.sym} 1780 1200 0 0 {name=l101 lab=trk_d}
C {lab_pin.sym} 1820 1230 0 0 {name=l102 lab=pol_s}
C {lab_pin.sym} 1820 1200 0 0 {name=l103 lab=vss}
T {samples ck_b, opens as trk_d falls} 1830 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNk3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l108 lab=pol_m}
C {lab_pin.sym} 1180 1200 0 0 {name=l109 lab=pol_s}
C {lab_pin.sym} 1220 1230 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l111 lab=vss}
T {restores the held level} 1230 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MPk3 L=0.15 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l113 lab=pol_s}
C {lab_pin.sym} 1520 1230 0 0 {name=l114 lab=pol_m}
C {lab_pin.sym} 1520 1200 0 0 {name=l115 lab=vdd}
T {p 2.5x n for equal edges} 1530 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNk4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l120 lab=pol_s}
C {lab_pin.sym} 580 1200 0 0 {name=l121 lab=pol_m}
C {lab_pin.sym} 620 1230 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l123 lab=vss}
T {weak keeper, pol_s leaks within a cycle at 125 c} 630 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MPk4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l125 lab=pol_m}
C {lab_pin.sym} 920 1230 0 0 {name=l126 lab=pol_s}
C {lab_pin.sym} 920 1200 0 0 {name=l127 lab=vdd}
T {weak keeper, restores a passed high to vdd} 930 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=MTp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l130 lab=ck_b}
C {lab_pin.sym} 2080 1200 0 0 {name=l131 lab=trk_db}
C {lab_pin.sym} 2120 1230 0 0 {name=l132 lab=pol_s}
C {lab_pin.sym} 2120 1200 0 0 {name=l133 lab=vdd}
T {pmos half of the gate} 2130 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNt1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l134 lab=trk_t}
C {lab_pin.sym} -20 1500 0 0 {name=l135 lab=pcap}
C {lab_pin.sym} 20 1530 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l137 lab=vss}
T {capture delay, about 50 ps at tt so the gate opens mid-way through ck_b's stable half cycle} 30 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MPt1 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 280 1500 0 0 {name=l139 lab=pcap}
C {lab_pin.sym} 320 1530 0 0 {name=l150 lab=trk_t}
C {lab_pin.sym} 320 1500 0 0 {name=l151 lab=vdd}
T {p 2.5x n for equal edges} 330 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 930 0 0 {name=Cw11 m=1 value=1f}
C {lab_pin.sym} 1200 900 0 0 {name=lw11a lab=trk_t}
C {lab_pin.sym} 1200 960 0 0 {name=lw11b lab=vss}
T {estimated wire loads, 1 ff on each inner net} 0 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MNt2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l160 lab=trk_d}
C {lab_pin.sym} 580 1500 0 0 {name=l161 lab=trk_t}
C {lab_pin.sym} 620 1530 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l163 lab=vss}
T {second capture delay stage} 630 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MPt2 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 880 1500 0 0 {name=l165 lab=trk_t}
C {lab_pin.sym} 920 1530 0 0 {name=l166 lab=trk_d}
C {lab_pin.sym} 920 1500 0 0 {name=l167 lab=vdd}
T {p 2.5x n for equal edges} 930 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MNt3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l170 lab=trk_db}
C {lab_pin.sym} 1180 1500 0 0 {name=l171 lab=trk_d}
C {lab_pin.sym} 1220 1530 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l173 lab=vss}
T {light, drives only the pmos half} 1230 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=MPt3 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 1480 1500 0 0 {name=l175 lab=trk_d}
C {lab_pin.sym} 1520 1530 0 0 {name=l176 lab=trk_db}
C {lab_pin.sym} 1520 1500 0 0 {name=l177 lab=vdd}
T {p 2.5x n for equal edges} 1530 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 930 0 0 {name=Cw12 m=1 value=1f}
C {lab_pin.sym} 1320 900 0 0 {name=lw12a lab=trk_d}
C {lab_pin.sym} 1320 960 0 0 {name=lw12b lab=vss}
C {devices/capa.sym} 1440 930 0 0 {name=Cw13 m=1 value=1f}
C {lab_pin.sym} 1440 900 0 0 {name=lw13a lab=trk_db}
C {lab_pin.sym} 1440 960 0 0 {name=lw13b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CCp model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l301 lab=sin_p}
C {lab_pin.sym} 0 1830 0 0 {name=l302 lab=tank_p}
T {205 ff coupling, m3 plate on the tank} 30 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1800 0 0 {name=CCn model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l303 lab=sin_n}
C {lab_pin.sym} 300 1830 0 0 {name=l304 lab=tank_n}
T {205 ff coupling, m3 plate on the tank} 330 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1800 0 0 {name=RBp W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1770 0 0 {name=l305 lab=ref}
C {lab_pin.sym} 600 1830 0 0 {name=l306 lab=sin_p}
C {lab_pin.sym} 580 1800 0 0 {name=l307 lab=vss}
T {about 40 kohm, 9 ns with the coupling cap} 630 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1800 0 0 {name=RBn W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1770 0 0 {name=l308 lab=ref}
C {lab_pin.sym} 900 1830 0 0 {name=l309 lab=sin_n}
C {lab_pin.sym} 880 1800 0 0 {name=l310 lab=vss}
T {about 40 kohm, 9 ns with the coupling cap} 930 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1800 0 0 {name=CRf model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l311 lab=ref}
C {lab_pin.sym} 1200 1830 0 0 {name=l312 lab=vss}
T {takes the common-mode kick of the switches} 1230 1740 0 0 0.2 0.2 {}
T {track switches on a fixed common mode (3/8 of vdd), so their turn-off does not follow the tank level} 0 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2100 0 0 {name=RU1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2070 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 0 2130 0 0 {name=l314 lab=r1}
C {lab_pin.sym} -20 2100 0 0 {name=l315 lab=vss}
T {equal segments for the ratio} 30 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 2100 0 0 {name=RU2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2070 0 0 {name=l316 lab=r1}
C {lab_pin.sym} 300 2130 0 0 {name=l317 lab=r2}
C {lab_pin.sym} 280 2100 0 0 {name=l318 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 2100 0 0 {name=RU3 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2070 0 0 {name=l319 lab=r2}
C {lab_pin.sym} 600 2130 0 0 {name=l320 lab=r3}
C {lab_pin.sym} 580 2100 0 0 {name=l321 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 2100 0 0 {name=RU4 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2070 0 0 {name=l322 lab=r3}
C {lab_pin.sym} 900 2130 0 0 {name=l323 lab=r4}
C {lab_pin.sym} 880 2100 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 2100 0 0 {name=RU5 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2070 0 0 {name=l325 lab=r4}
C {lab_pin.sym} 1200 2130 0 0 {name=l326 lab=ref}
C {lab_pin.sym} 1180 2100 0 0 {name=l327 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 2100 0 0 {name=RD1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2070 0 0 {name=l328 lab=ref}
C {lab_pin.sym} 1500 2130 0 0 {name=l329 lab=r6}
C {lab_pin.sym} 1480 2100 0 0 {name=l330 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 2100 0 0 {name=RD2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 2070 0 0 {name=l331 lab=r6}
C {lab_pin.sym} 1800 2130 0 0 {name=l332 lab=r7}
C {lab_pin.sym} 1780 2100 0 0 {name=l333 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 2100 0 0 {name=RD3 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2070 0 0 {name=l334 lab=r7}
C {lab_pin.sym} 2100 2130 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 2080 2100 0 0 {name=l336 lab=vss}
C {devices/capa.sym} 1560 930 0 0 {name=Cw20 m=1 value=2f}
C {lab_pin.sym} 1560 900 0 0 {name=lw20a lab=sin_p}
C {lab_pin.sym} 1560 960 0 0 {name=lw20b lab=vss}
C {devices/capa.sym} 1680 930 0 0 {name=Cw21 m=1 value=2f}
C {lab_pin.sym} 1680 900 0 0 {name=lw21a lab=sin_n}
C {lab_pin.sym} 1680 960 0 0 {name=lw21b lab=vss}
C {devices/capa.sym} 1800 930 0 0 {name=Cw22 m=1 value=2f}
C {lab_pin.sym} 1800 900 0 0 {name=lw22a lab=ref}
C {lab_pin.sym} 1800 960 0 0 {name=lw22b lab=vss}
