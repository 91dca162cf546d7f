v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 0 0 0 {name=p1 lab=tank_p}
C {ipin.sym} -700 1100 0 0 {name=p2 lab=tank_n}
C {ipin.sym} -700 550 0 0 {name=p3 lab=trk}
C {ipin.sym} -700 1560 0 0 {name=p10 lab=pcap}
C {ipin.sym} -700 2160 0 0 {name=p4 lab=ck_n}
C {opin.sym} 1800 300 0 0 {name=p5 lab=vs_p}
C {opin.sym} 1800 800 0 0 {name=p6 lab=vs_n}
C {opin.sym} 1800 2180 0 0 {name=p7 lab=pol}
C {iopin.sym} -700 1380 0 1 {name=p8 lab=vdd}
C {iopin.sym} -700 1740 0 1 {name=p9 lab=vss}
N -700 0 -530 0 {lab=tank_p}
N -470 0 -400 0 {lab=sin_p}
N -400 0 -340 0 {lab=sin_p}
N -340 0 -200 0 {lab=sin_p}
N -200 0 20 0 {lab=sin_p}
N 20 30 140 30 {lab=vss}
N 20 60 20 120 {lab=hold_p}
N 20 120 100 120 {lab=hold_p}
N 100 120 280 120 {lab=hold_p}
N 280 120 440 120 {lab=hold_p}
N 440 120 550 120 {lab=hold_p}
N 550 120 700 120 {lab=hold_p}
N 700 120 860 120 {lab=hold_p}
N 280 150 380 150 {lab=vss}
N 280 180 440 180 {lab=hold_p}
N 440 120 440 180 {lab=hold_p}
N 860 150 960 150 {lab=vss}
N 860 180 860 240 {lab=pass_p}
N 860 240 940 240 {lab=pass_p}
N 940 240 1000 240 {lab=pass_p}
N 1000 240 1080 240 {lab=pass_p}
N 1080 240 1220 240 {lab=pass_p}
N 1220 240 1480 240 {lab=pass_p}
N 1080 240 1080 400 {lab=pass_p}
N 1080 400 1220 400 {lab=pass_p}
N 1220 400 1480 400 {lab=pass_p}
N 1220 270 1320 270 {lab=vss}
N 1480 270 1580 270 {lab=vdd}
N 1220 300 1480 300 {lab=vs_p}
N 1480 300 1800 300 {lab=vs_p}
N 1220 430 1320 430 {lab=vss}
N 1480 430 1580 430 {lab=vdd}
N 1220 460 1480 460 {lab=vs_n}
N 1480 460 1560 460 {lab=vs_n}
N -700 1100 -530 1100 {lab=tank_n}
N -470 1100 -400 1100 {lab=sin_n}
N -400 1100 -340 1100 {lab=sin_n}
N -340 1100 -200 1100 {lab=sin_n}
N -200 1100 20 1100 {lab=sin_n}
N 20 1070 140 1070 {lab=vss}
N 20 980 20 1040 {lab=hold_n}
N 20 980 100 980 {lab=hold_n}
N 100 980 280 980 {lab=hold_n}
N 280 980 440 980 {lab=hold_n}
N 440 980 550 980 {lab=hold_n}
N 550 980 700 980 {lab=hold_n}
N 700 980 860 980 {lab=hold_n}
N 280 1010 380 1010 {lab=vss}
N 280 1040 440 1040 {lab=hold_n}
N 440 980 440 1040 {lab=hold_n}
N 860 950 960 950 {lab=vss}
N 860 860 860 920 {lab=pass_n}
N 860 860 940 860 {lab=pass_n}
N 940 860 1000 860 {lab=pass_n}
N 1000 860 1080 860 {lab=pass_n}
N 1080 860 1220 860 {lab=pass_n}
N 1220 860 1480 860 {lab=pass_n}
N 1080 700 1080 860 {lab=pass_n}
N 1080 700 1220 700 {lab=pass_n}
N 1220 700 1480 700 {lab=pass_n}
N 1220 830 1320 830 {lab=vss}
N 1480 830 1580 830 {lab=vdd}
N 1220 800 1480 800 {lab=vs_n}
N 1480 800 1800 800 {lab=vs_n}
N 1220 670 1320 670 {lab=vss}
N 1480 670 1580 670 {lab=vdd}
N 1220 640 1480 640 {lab=vs_p}
N 1480 640 1560 640 {lab=vs_p}
N -60 30 -20 30 {lab=trk}
N -60 30 -60 550 {lab=trk}
N -60 550 -60 1070 {lab=trk}
N -60 1070 -20 1070 {lab=trk}
N -700 550 -60 550 {lab=trk}
N -60 550 60 550 {lab=trk}
N 60 430 80 430 {lab=trk}
N 60 430 60 550 {lab=trk}
N 60 550 60 670 {lab=trk}
N 60 670 80 670 {lab=trk}
N 120 460 120 550 {lab=trk_b}
N 120 550 120 640 {lab=trk_b}
N 120 380 120 400 {lab=vdd}
N 120 400 120 430 {lab=vdd}
N 120 670 120 700 {lab=vss}
N 120 700 120 720 {lab=vss}
N 120 550 230 550 {lab=trk_b}
N 230 550 340 550 {lab=trk_b}
N -540 1440 -520 1440 {lab=pcap}
N -540 1440 -540 1560 {lab=pcap}
N -540 1560 -540 1680 {lab=pcap}
N -540 1680 -520 1680 {lab=pcap}
N -480 1470 -480 1560 {lab=trk_t}
N -480 1560 -480 1650 {lab=trk_t}
N -480 1380 -480 1410 {lab=vdd}
N -480 1410 -480 1440 {lab=vdd}
N -480 1680 -480 1710 {lab=vss}
N -480 1710 -480 1740 {lab=vss}
N -700 1560 -540 1560 {lab=pcap}
N -280 1440 -260 1440 {lab=trk_t}
N -280 1440 -280 1560 {lab=trk_t}
N -280 1560 -280 1680 {lab=trk_t}
N -280 1680 -260 1680 {lab=trk_t}
N -220 1470 -220 1560 {lab=trk_d}
N -220 1560 -220 1650 {lab=trk_d}
N -220 1380 -220 1410 {lab=vdd}
N -220 1410 -220 1440 {lab=vdd}
N -220 1680 -220 1710 {lab=vss}
N -220 1710 -220 1740 {lab=vss}
N -480 1560 -420 1560 {lab=trk_t}
N -420 1560 -370 1560 {lab=trk_t}
N -370 1560 -280 1560 {lab=trk_t}
N -20 1440 0 1440 {lab=trk_d}
N -20 1440 -20 1560 {lab=trk_d}
N -20 1560 -20 1680 {lab=trk_d}
N -20 1680 0 1680 {lab=trk_d}
N 40 1470 40 1560 {lab=trk_db}
N 40 1560 40 1650 {lab=trk_db}
N 40 1380 40 1410 {lab=vdd}
N 40 1410 40 1440 {lab=vdd}
N 40 1680 40 1710 {lab=vss}
N 40 1710 40 1740 {lab=vss}
N -220 1560 -160 1560 {lab=trk_d}
N -160 1560 -110 1560 {lab=trk_d}
N -110 1560 -20 1560 {lab=trk_d}
N 40 1560 100 1560 {lab=trk_db}
N 100 1560 150 1560 {lab=trk_db}
N 150 1560 220 1560 {lab=trk_db}
N -700 1380 -480 1380 {lab=vdd}
N -480 1380 -220 1380 {lab=vdd}
N -220 1380 40 1380 {lab=vdd}
N -700 1740 -480 1740 {lab=vss}
N -480 1740 -220 1740 {lab=vss}
N -220 1740 40 1740 {lab=vss}
N -540 2040 -520 2040 {lab=ck_n}
N -540 2040 -540 2160 {lab=ck_n}
N -540 2160 -540 2280 {lab=ck_n}
N -540 2280 -520 2280 {lab=ck_n}
N -480 2070 -480 2160 {lab=ck_b}
N -480 2160 -480 2250 {lab=ck_b}
N -480 1980 -480 2010 {lab=vdd}
N -480 2010 -480 2040 {lab=vdd}
N -480 2280 -480 2310 {lab=vss}
N -480 2310 -480 2340 {lab=vss}
N -700 2160 -540 2160 {lab=ck_n}
N -480 2160 -420 2160 {lab=ck_b}
N -420 2160 -370 2160 {lab=ck_b}
N -370 2160 -260 2160 {lab=ck_b}
N -260 2100 -260 2160 {lab=ck_b}
N -260 2100 -160 2100 {lab=ck_b}
N -160 2100 100 2100 {lab=ck_b}
N -160 2130 -70 2130 {lab=vss}
N 100 2130 190 2130 {lab=vdd}
N -160 2160 100 2160 {lab=pol_s}
N 100 2160 220 2160 {lab=pol_s}
N 220 2160 270 2160 {lab=pol_s}
N 270 2160 280 2160 {lab=pol_s}
N 340 2040 360 2040 {lab=pol_s}
N 340 2040 340 2160 {lab=pol_s}
N 340 2160 340 2280 {lab=pol_s}
N 340 2280 360 2280 {lab=pol_s}
N 280 2160 340 2160 {lab=pol_s}
N 400 2070 400 2160 {lab=pol_m}
N 400 2160 400 2250 {lab=pol_m}
N 600 2040 620 2040 {lab=pol_m}
N 600 2040 600 2160 {lab=pol_m}
N 600 2160 600 2280 {lab=pol_m}
N 600 2280 620 2280 {lab=pol_m}
N 400 2160 460 2160 {lab=pol_m}
N 460 2160 480 2160 {lab=pol_m}
N 480 2160 540 2160 {lab=pol_m}
N 540 2160 600 2160 {lab=pol_m}
N 660 2070 660 2160 {lab=pol_s}
N 660 2160 660 2250 {lab=pol_s}
N 660 2160 740 2160 {lab=pol_s}
N 740 2160 740 2400 {lab=pol_s}
N 280 2400 740 2400 {lab=pol_s}
N 280 2160 280 2400 {lab=pol_s}
N 400 1990 400 2010 {lab=vdd}
N 400 2010 400 2040 {lab=vdd}
N 400 2280 400 2310 {lab=vss}
N 400 2310 400 2330 {lab=vss}
N 660 1990 660 2010 {lab=vdd}
N 660 2010 660 2040 {lab=vdd}
N 660 2280 660 2310 {lab=vss}
N 660 2310 660 2330 {lab=vss}
N 480 1900 480 2160 {lab=pol_m}
N 480 1900 910 1900 {lab=pol_m}
N 910 1900 910 2160 {lab=pol_m}
N 910 2160 950 2160 {lab=pol_m}
N 1130 2160 1170 2160 {lab=pol_b}
N 1170 2080 1170 2160 {lab=pol_b}
N 1170 2080 1240 2080 {lab=pol_b}
N 1240 2080 1300 2080 {lab=pol_b}
N 1130 2180 1800 2180 {lab=pol}
N -700 1980 -480 1980 {lab=vdd}
N -700 2340 -480 2340 {lab=vss}
N 1300 1390 1300 1405 {lab=r1}
N 1300 1405 1300 1420 {lab=r1}
N 1300 1480 1300 1495 {lab=r2}
N 1300 1495 1300 1510 {lab=r2}
N 1300 1570 1300 1585 {lab=r3}
N 1300 1585 1300 1600 {lab=r3}
N 1300 1660 1300 1675 {lab=r4}
N 1300 1675 1300 1690 {lab=r4}
N 1300 1750 1300 1765 {lab=ref}
N 1300 1765 1300 1780 {lab=ref}
N 1300 1840 1300 1855 {lab=r6}
N 1300 1855 1300 1870 {lab=r6}
N 1300 1930 1300 1945 {lab=r7}
N 1300 1945 1300 1960 {lab=r7}
N 1300 1765 1520 1765 {lab=ref}
N 1520 1765 1680 1765 {lab=ref}
N 1680 1765 1740 1765 {lab=ref}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 0 1 0 {name=CCp model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_wire.sym} -400 0 0 0 {name=l1 sig_type=std_logic lab=sin_p}
T {205 ff coupling, m3
plate on the tank} -690 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -340 -30 0 0 {name=RBp W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -340 -60 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} -360 -30 0 0 {name=l3 sig_type=std_logic lab=vss}
T {about 40 kohm, 9 ns with the
coupling cap} -320 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 30 0 0 {name=Cw20 m=1 value=2f}
C {lab_pin.sym} -200 60 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 30 0 0 {name=MSp L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 30 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 120 0 0 {name=l6 sig_type=std_logic lab=hold_p}
T {small track switch, so the
window loads the tank little} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 150 0 0 {name=MDp L=0.15 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 150 0 0 {name=l7 sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 380 150 2 0 {name=l8 sig_type=std_logic lab=vss}
T {off while tracking, its
channel adds to the hold} 190 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 150 0 0 {name=CHp model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 180 0 0 {name=l9 sig_type=std_logic lab=vss}
T {10 fF hold} 575 195 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 150 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 700 180 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 150 0 0 {name=MIp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 150 0 0 {name=l11 sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 960 150 2 0 {name=l12 sig_type=std_logic lab=vss}
T {keeps vs off the hold node
while tracking} 790 60 0 0 0.2 0.2 {}
C {lab_wire.sym} 940 240 0 0 {name=l13 sig_type=std_logic lab=pass_p}
C {devices/capa.sym} 1000 270 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 1000 300 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 270 0 0 {name=MCsp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 270 2 1 {name=MPsp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 270 0 0 {name=l15 sig_type=std_logic lab=pol}
C {lab_pin.sym} 1440 270 0 0 {name=l16 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} 1320 270 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 270 2 0 {name=l18 sig_type=std_logic lab=vdd}
T {chopper, static between slips} 1180 310 0 0 0.2 0.2 {}
T {complementary, flat at the common mode} 1440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 430 0 0 {name=MCxp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 430 2 1 {name=MPxp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 430 0 0 {name=l19 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} 1440 430 0 0 {name=l20 sig_type=std_logic lab=pol}
C {lab_pin.sym} 1320 430 2 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 430 2 0 {name=l22 sig_type=std_logic lab=vdd}
T {chopper, static between slips} 1180 482 0 0 0.2 0.2 {}
T {complementary, flat at the common mode} 1440 482 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 460 0 1 {name=l23 sig_type=std_logic lab=vs_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 1100 1 0 {name=CCn model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_wire.sym} -400 1100 0 0 {name=l24 sig_type=std_logic lab=sin_n}
T {205 ff coupling, m3
plate on the tank} -690 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -340 1130 2 1 {name=RBn W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -340 1160 0 0 {name=l25 sig_type=std_logic lab=ref}
C {lab_pin.sym} -360 1130 0 0 {name=l26 sig_type=std_logic lab=vss}
T {about 40 kohm, 9 ns with the
coupling cap} -320 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 1130 0 0 {name=Cw21 m=1 value=2f}
C {lab_pin.sym} -200 1160 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1070 2 1 {name=MSn L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 1070 2 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 980 0 0 {name=l29 sig_type=std_logic lab=hold_n}
T {small track switch, so the
window loads the tank little} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1010 0 0 {name=MDn L=0.15 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 1010 0 0 {name=l30 sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 380 1010 2 0 {name=l31 sig_type=std_logic lab=vss}
T {off while tracking, its
channel adds to the hold} 190 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 1010 0 0 {name=CHn model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 1040 0 0 {name=l32 sig_type=std_logic lab=vss}
T {10 fF hold} 575 1055 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 1010 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 700 1040 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 950 2 1 {name=MIn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 950 0 0 {name=l34 sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 960 950 2 0 {name=l35 sig_type=std_logic lab=vss}
T {keeps vs off the hold node
while tracking} 790 1020 0 0 0.2 0.2 {}
C {lab_wire.sym} 940 860 0 0 {name=l36 sig_type=std_logic lab=pass_n}
C {devices/capa.sym} 1000 890 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 1000 920 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 830 2 1 {name=MCsn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 830 0 0 {name=MPsn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 830 0 0 {name=l38 sig_type=std_logic lab=pol}
C {lab_pin.sym} 1440 830 0 0 {name=l39 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} 1320 830 2 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 830 2 0 {name=l41 sig_type=std_logic lab=vdd}
T {chopper, static between slips} 1180 774 0 0 0.2 0.2 {}
T {complementary, flat at the common mode} 1440 774 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 670 2 1 {name=MCxn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 670 0 0 {name=MPxn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 670 0 0 {name=l42 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} 1440 670 0 0 {name=l43 sig_type=std_logic lab=pol}
C {lab_pin.sym} 1320 670 2 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 670 2 0 {name=l45 sig_type=std_logic lab=vdd}
T {chopper, static between slips} 1180 602 0 0 0.2 0.2 {}
T {complementary, flat at the common mode} 1440 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 640 0 1 {name=l46 sig_type=std_logic lab=vs_p}
C {sky130_fd_pr/pfet_01v8.sym} 100 430 0 0 {name=MPb1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 670 0 0 {name=MNb1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 380 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 720 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/capa.sym} 230 580 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 230 610 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 550 0 1 {name=l50 sig_type=std_logic lab=trk_b}
T {p 2.5x n for equal edges} 150 340 0 0 0.2 0.2 {}
T {dummies and vs isolation,
light on trk} 150 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 1440 0 0 {name=MPt1 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 1680 0 0 {name=MNt1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} -540 1356 0 0 0.2 0.2 {}
T {capture delay, about 50 ps at tt
so the gate opens mid-way through
ck_b's stable half cycle} -540 1748 0 0 0.2 0.2 {}
C {lab_wire.sym} -420 1560 0 0 {name=l51 sig_type=std_logic lab=trk_t}
C {devices/capa.sym} -370 1590 0 0 {name=Cw11 m=1 value=1f}
C {lab_pin.sym} -370 1620 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -240 1440 0 0 {name=MPt2 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 1680 0 0 {name=MNt2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} -280 1356 0 0 0.2 0.2 {}
T {second capture delay stage} -280 1748 0 0 0.2 0.2 {}
C {lab_wire.sym} -160 1560 0 0 {name=l53 sig_type=std_logic lab=trk_d}
C {devices/capa.sym} -110 1590 0 0 {name=Cw12 m=1 value=1f}
C {lab_pin.sym} -110 1620 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 20 1440 0 0 {name=MPt3 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 1680 0 0 {name=MNt3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} -20 1356 0 0 0.2 0.2 {}
T {light, drives only the pmos half} -20 1748 0 0 0.2 0.2 {}
C {lab_wire.sym} 100 1560 0 0 {name=l55 sig_type=std_logic lab=trk_db}
C {devices/capa.sym} 150 1590 0 0 {name=Cw13 m=1 value=1f}
C {lab_pin.sym} 150 1620 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1560 0 1 {name=l57 sig_type=std_logic lab=trk_db}
T {estimated wire loads, 1 ff on each inner net} -240 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 2040 0 0 {name=MPk1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 2280 0 0 {name=MNk1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} -540 1956 0 0 0.2 0.2 {}
T {one inverter, tank_buf already
delays ck_n by 55 to 80 ps} -540 2348 0 0 0.2 0.2 {}
C {lab_wire.sym} -420 2160 0 0 {name=l58 sig_type=std_logic lab=ck_b}
C {devices/capa.sym} -370 2190 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} -370 2220 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -180 2130 0 0 {name=MTn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 80 2130 0 0 {name=MTp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 2130 0 0 {name=l60 sig_type=std_logic lab=trk_d}
C {lab_pin.sym} 60 2130 0 0 {name=l61 sig_type=std_logic lab=trk_db}
C {lab_pin.sym} -70 2130 2 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 190 2130 2 0 {name=l63 sig_type=std_logic lab=vdd}
T {samples ck_b, opens as trk_d
falls} -220 2050 0 0 0.2 0.2 {}
T {pmos half of the gate} 40 2070 0 0 0.2 0.2 {}
C {lab_wire.sym} 270 2160 0 0 {name=l64 sig_type=std_logic lab=pol_s}
C {devices/capa.sym} 220 2190 0 0 {name=Cw10 m=1 value=1f}
C {lab_pin.sym} 220 2220 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 380 2040 0 0 {name=MPk3 L=0.15 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 2280 0 0 {name=MNk3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 2040 0 0 {name=MPk4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 2280 0 0 {name=MNk4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1990 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 2330 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1990 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2330 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_wire.sym} 460 2160 0 0 {name=l70 sig_type=std_logic lab=pol_m}
C {devices/capa.sym} 540 2190 0 0 {name=Cw8 m=1 value=1f}
C {lab_pin.sym} 540 2220 0 0 {name=l71 sig_type=std_logic lab=vss}
T {p 2.5x n for equal edges} 340 1930 0 0 0.2 0.2 {}
T {restores the held level} 340 2410 0 0 0.2 0.2 {}
T {weak keeper, restores a
passed high to vdd} 680 1930 0 0 0.2 0.2 {}
T {weak keeper, pol_s leaks
within a cycle at 125 c} 600 2410 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxbn_1.sym} 1040 2170 0 0 {name=xslave VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 950 2180 0 0 {name=l72 sig_type=std_logic lab=trk_d}
C {lab_pin.sym} 1300 2080 0 1 {name=l73 sig_type=std_logic lab=pol_b}
C {devices/capa.sym} 1240 2110 0 0 {name=Cw9 m=1 value=1f}
C {lab_pin.sym} 1240 2140 0 0 {name=l74 sig_type=std_logic lab=vss}
T {pol from q_n, changes only while trk_d
is low} 960 2220 0 0 0.2 0.2 {}
C {lab_pin.sym} -700 1980 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 2340 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 1360 0 0 {name=RU1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1360 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 1450 0 0 {name=RU2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1450 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 1405 0 0 {name=l79 sig_type=std_logic lab=r1}
C {sky130_fd_pr/res_high_po.sym} 1300 1540 0 0 {name=RU3 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1540 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 1495 0 0 {name=l81 sig_type=std_logic lab=r2}
C {sky130_fd_pr/res_high_po.sym} 1300 1630 0 0 {name=RU4 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1630 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 1585 0 0 {name=l83 sig_type=std_logic lab=r3}
C {sky130_fd_pr/res_high_po.sym} 1300 1720 0 0 {name=RU5 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1720 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 1675 0 0 {name=l85 sig_type=std_logic lab=r4}
C {sky130_fd_pr/res_high_po.sym} 1300 1810 0 0 {name=RD1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1810 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 1900 0 0 {name=RD2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1900 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 1855 0 0 {name=l88 sig_type=std_logic lab=r6}
C {sky130_fd_pr/res_high_po.sym} 1300 1990 0 0 {name=RD3 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1990 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 1945 0 0 {name=l90 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1300 1330 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 2020 0 0 {name=l92 sig_type=std_logic lab=vss}
T {equal segments for the ratio} 1410 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 1765 0 1 {name=l93 sig_type=std_logic lab=ref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 1795 0 0 {name=CRf model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1520 1825 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1680 1795 0 0 {name=Cw22 m=1 value=2f}
C {lab_pin.sym} 1680 1825 0 0 {name=l95 sig_type=std_logic lab=vss}
T {takes the common-mode kick of
the switches} 1500 1840 0 0 0.2 0.2 {}
T {track switches on a fixed common mode
(3/8 of vdd), so their turn-off does not
follow the tank level} 1500 1875 0 0 0.2 0.2 {}
