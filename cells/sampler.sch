v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 0 0 0 {name=p1 lab=tank_p}
C {ipin.sym} -700 1000 0 0 {name=p2 lab=tank_n}
C {ipin.sym} -700 500 0 0 {name=p3 lab=trk}
C {ipin.sym} -700 1460 0 0 {name=p10 lab=pcap}
C {ipin.sym} -700 2060 0 0 {name=p4 lab=ck_n}
C {opin.sym} 1800 300 0 0 {name=p5 lab=vs_p}
C {opin.sym} 1800 700 0 0 {name=p6 lab=vs_n}
C {opin.sym} 1800 2080 0 0 {name=p7 lab=pol}
C {iopin.sym} -700 1280 0 1 {name=p8 lab=vdd}
C {iopin.sym} -700 1640 0 1 {name=p9 lab=vss}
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
N -700 1000 -530 1000 {lab=tank_n}
N -470 1000 -400 1000 {lab=sin_n}
N -400 1000 -340 1000 {lab=sin_n}
N -340 1000 -200 1000 {lab=sin_n}
N -200 1000 20 1000 {lab=sin_n}
N 20 970 140 970 {lab=vss}
N 20 880 20 940 {lab=hold_n}
N 20 880 100 880 {lab=hold_n}
N 100 880 280 880 {lab=hold_n}
N 280 880 440 880 {lab=hold_n}
N 440 880 550 880 {lab=hold_n}
N 550 880 700 880 {lab=hold_n}
N 700 880 860 880 {lab=hold_n}
N 280 910 380 910 {lab=vss}
N 280 940 440 940 {lab=hold_n}
N 440 880 440 940 {lab=hold_n}
N 860 850 960 850 {lab=vss}
N 860 760 860 820 {lab=pass_n}
N 860 760 940 760 {lab=pass_n}
N 940 760 1000 760 {lab=pass_n}
N 1000 760 1080 760 {lab=pass_n}
N 1080 760 1220 760 {lab=pass_n}
N 1220 760 1480 760 {lab=pass_n}
N 1080 600 1080 760 {lab=pass_n}
N 1080 600 1220 600 {lab=pass_n}
N 1220 600 1480 600 {lab=pass_n}
N 1220 730 1320 730 {lab=vss}
N 1480 730 1580 730 {lab=vdd}
N 1220 700 1480 700 {lab=vs_n}
N 1480 700 1800 700 {lab=vs_n}
N 1220 570 1320 570 {lab=vss}
N 1480 570 1580 570 {lab=vdd}
N 1220 540 1480 540 {lab=vs_p}
N 1480 540 1560 540 {lab=vs_p}
N -60 30 -20 30 {lab=trk}
N -60 30 -60 500 {lab=trk}
N -60 500 -60 970 {lab=trk}
N -60 970 -20 970 {lab=trk}
N -700 500 -60 500 {lab=trk}
N -60 500 60 500 {lab=trk}
N 60 380 80 380 {lab=trk}
N 60 380 60 500 {lab=trk}
N 60 500 60 620 {lab=trk}
N 60 620 80 620 {lab=trk}
N 120 410 120 500 {lab=trk_b}
N 120 500 120 590 {lab=trk_b}
N 120 330 120 350 {lab=vdd}
N 120 350 120 380 {lab=vdd}
N 120 620 120 650 {lab=vss}
N 120 650 120 670 {lab=vss}
N 120 500 230 500 {lab=trk_b}
N 230 500 340 500 {lab=trk_b}
N -540 1340 -520 1340 {lab=pcap}
N -540 1340 -540 1460 {lab=pcap}
N -540 1460 -540 1580 {lab=pcap}
N -540 1580 -520 1580 {lab=pcap}
N -480 1370 -480 1460 {lab=trk_t}
N -480 1460 -480 1550 {lab=trk_t}
N -480 1280 -480 1310 {lab=vdd}
N -480 1310 -480 1340 {lab=vdd}
N -480 1580 -480 1610 {lab=vss}
N -480 1610 -480 1640 {lab=vss}
N -700 1460 -540 1460 {lab=pcap}
N -280 1340 -260 1340 {lab=trk_t}
N -280 1340 -280 1460 {lab=trk_t}
N -280 1460 -280 1580 {lab=trk_t}
N -280 1580 -260 1580 {lab=trk_t}
N -220 1370 -220 1460 {lab=trk_d}
N -220 1460 -220 1550 {lab=trk_d}
N -220 1280 -220 1310 {lab=vdd}
N -220 1310 -220 1340 {lab=vdd}
N -220 1580 -220 1610 {lab=vss}
N -220 1610 -220 1640 {lab=vss}
N -480 1460 -420 1460 {lab=trk_t}
N -420 1460 -370 1460 {lab=trk_t}
N -370 1460 -280 1460 {lab=trk_t}
N -20 1340 0 1340 {lab=trk_d}
N -20 1340 -20 1460 {lab=trk_d}
N -20 1460 -20 1580 {lab=trk_d}
N -20 1580 0 1580 {lab=trk_d}
N 40 1370 40 1460 {lab=trk_db}
N 40 1460 40 1550 {lab=trk_db}
N 40 1280 40 1310 {lab=vdd}
N 40 1310 40 1340 {lab=vdd}
N 40 1580 40 1610 {lab=vss}
N 40 1610 40 1640 {lab=vss}
N -220 1460 -160 1460 {lab=trk_d}
N -160 1460 -110 1460 {lab=trk_d}
N -110 1460 -20 1460 {lab=trk_d}
N 40 1460 100 1460 {lab=trk_db}
N 100 1460 150 1460 {lab=trk_db}
N 150 1460 220 1460 {lab=trk_db}
N -700 1280 -480 1280 {lab=vdd}
N -480 1280 -220 1280 {lab=vdd}
N -220 1280 40 1280 {lab=vdd}
N -700 1640 -480 1640 {lab=vss}
N -480 1640 -220 1640 {lab=vss}
N -220 1640 40 1640 {lab=vss}
N -540 1940 -520 1940 {lab=ck_n}
N -540 1940 -540 2060 {lab=ck_n}
N -540 2060 -540 2180 {lab=ck_n}
N -540 2180 -520 2180 {lab=ck_n}
N -480 1970 -480 2060 {lab=ck_b}
N -480 2060 -480 2150 {lab=ck_b}
N -480 1880 -480 1910 {lab=vdd}
N -480 1910 -480 1940 {lab=vdd}
N -480 2180 -480 2210 {lab=vss}
N -480 2210 -480 2240 {lab=vss}
N -700 2060 -540 2060 {lab=ck_n}
N -480 2060 -420 2060 {lab=ck_b}
N -420 2060 -370 2060 {lab=ck_b}
N -370 2060 -260 2060 {lab=ck_b}
N -260 2000 -260 2060 {lab=ck_b}
N -260 2000 -160 2000 {lab=ck_b}
N -160 2000 100 2000 {lab=ck_b}
N -160 2030 -70 2030 {lab=vss}
N 100 2030 190 2030 {lab=vdd}
N -160 2060 100 2060 {lab=pol_s}
N 100 2060 220 2060 {lab=pol_s}
N 220 2060 270 2060 {lab=pol_s}
N 270 2060 280 2060 {lab=pol_s}
N 340 1940 360 1940 {lab=pol_s}
N 340 1940 340 2060 {lab=pol_s}
N 340 2060 340 2180 {lab=pol_s}
N 340 2180 360 2180 {lab=pol_s}
N 280 2060 340 2060 {lab=pol_s}
N 400 1970 400 2060 {lab=pol_m}
N 400 2060 400 2150 {lab=pol_m}
N 600 1940 620 1940 {lab=pol_m}
N 600 1940 600 2060 {lab=pol_m}
N 600 2060 600 2180 {lab=pol_m}
N 600 2180 620 2180 {lab=pol_m}
N 400 2060 460 2060 {lab=pol_m}
N 460 2060 480 2060 {lab=pol_m}
N 480 2060 540 2060 {lab=pol_m}
N 540 2060 600 2060 {lab=pol_m}
N 660 1970 660 2060 {lab=pol_s}
N 660 2060 660 2150 {lab=pol_s}
N 660 2060 740 2060 {lab=pol_s}
N 740 2060 740 2300 {lab=pol_s}
N 280 2300 740 2300 {lab=pol_s}
N 280 2060 280 2300 {lab=pol_s}
N 400 1890 400 1910 {lab=vdd}
N 400 1910 400 1940 {lab=vdd}
N 400 2180 400 2210 {lab=vss}
N 400 2210 400 2230 {lab=vss}
N 660 1890 660 1910 {lab=vdd}
N 660 1910 660 1940 {lab=vdd}
N 660 2180 660 2210 {lab=vss}
N 660 2210 660 2230 {lab=vss}
N 480 1800 480 2060 {lab=pol_m}
N 480 1800 910 1800 {lab=pol_m}
N 910 1800 910 2060 {lab=pol_m}
N 910 2060 950 2060 {lab=pol_m}
N 1130 2060 1170 2060 {lab=pol_b}
N 1170 1980 1170 2060 {lab=pol_b}
N 1170 1980 1240 1980 {lab=pol_b}
N 1240 1980 1300 1980 {lab=pol_b}
N 1130 2080 1800 2080 {lab=pol}
N -700 1880 -480 1880 {lab=vdd}
N -700 2240 -480 2240 {lab=vss}
N 1300 1290 1300 1305 {lab=r1}
N 1300 1305 1300 1320 {lab=r1}
N 1300 1380 1300 1395 {lab=r2}
N 1300 1395 1300 1410 {lab=r2}
N 1300 1470 1300 1485 {lab=r3}
N 1300 1485 1300 1500 {lab=r3}
N 1300 1560 1300 1575 {lab=r4}
N 1300 1575 1300 1590 {lab=r4}
N 1300 1650 1300 1665 {lab=ref}
N 1300 1665 1300 1680 {lab=ref}
N 1300 1740 1300 1755 {lab=r6}
N 1300 1755 1300 1770 {lab=r6}
N 1300 1830 1300 1845 {lab=r7}
N 1300 1845 1300 1860 {lab=r7}
N 1300 1665 1520 1665 {lab=ref}
N 1520 1665 1680 1665 {lab=ref}
N 1680 1665 1740 1665 {lab=ref}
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
C {lab_pin.sym} 1180 270 0 0 {name=l15 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} 1440 270 0 0 {name=l16 sig_type=std_logic lab=pol}
C {lab_pin.sym} 1320 270 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 270 2 0 {name=l18 sig_type=std_logic lab=vdd}
T {chopper, static between slips} 1180 310 0 0 0.2 0.2 {}
T {complementary, flat at the common mode} 1440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 430 0 0 {name=MCxp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 430 2 1 {name=MPxp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 430 0 0 {name=l19 sig_type=std_logic lab=pol}
C {lab_pin.sym} 1440 430 0 0 {name=l20 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} 1320 430 2 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 430 2 0 {name=l22 sig_type=std_logic lab=vdd}
T {chopper, static between slips} 1180 482 0 0 0.2 0.2 {}
T {complementary, flat at the common mode} 1440 482 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 460 0 1 {name=l23 sig_type=std_logic lab=vs_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 1000 1 0 {name=CCn model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_wire.sym} -400 1000 0 0 {name=l24 sig_type=std_logic lab=sin_n}
T {205 ff coupling, m3
plate on the tank} -690 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -340 1030 2 1 {name=RBn W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -340 1060 0 0 {name=l25 sig_type=std_logic lab=ref}
C {lab_pin.sym} -360 1030 0 0 {name=l26 sig_type=std_logic lab=vss}
T {about 40 kohm, 9 ns with the
coupling cap} -320 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 1030 0 0 {name=Cw21 m=1 value=2f}
C {lab_pin.sym} -200 1060 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 970 2 1 {name=MSn L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 970 2 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 880 0 0 {name=l29 sig_type=std_logic lab=hold_n}
T {small track switch, so the
window loads the tank little} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 910 0 0 {name=MDn L=0.15 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 910 0 0 {name=l30 sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 380 910 2 0 {name=l31 sig_type=std_logic lab=vss}
T {off while tracking, its
channel adds to the hold} 190 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 910 0 0 {name=CHn model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 940 0 0 {name=l32 sig_type=std_logic lab=vss}
T {10 fF hold} 575 955 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 910 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 700 940 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 850 2 1 {name=MIn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 850 0 0 {name=l34 sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 960 850 2 0 {name=l35 sig_type=std_logic lab=vss}
T {keeps vs off the hold node
while tracking} 790 920 0 0 0.2 0.2 {}
C {lab_wire.sym} 940 760 0 0 {name=l36 sig_type=std_logic lab=pass_n}
C {devices/capa.sym} 1000 790 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 1000 820 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 730 2 1 {name=MCsn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 730 0 0 {name=MPsn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 730 0 0 {name=l38 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} 1440 730 0 0 {name=l39 sig_type=std_logic lab=pol}
C {lab_pin.sym} 1320 730 2 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 730 2 0 {name=l41 sig_type=std_logic lab=vdd}
T {chopper, static between slips} 1180 674 0 0 0.2 0.2 {}
T {complementary, flat at the common mode} 1440 674 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 570 2 1 {name=MCxn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 570 0 0 {name=MPxn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 570 0 0 {name=l42 sig_type=std_logic lab=pol}
C {lab_pin.sym} 1440 570 0 0 {name=l43 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} 1320 570 2 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 570 2 0 {name=l45 sig_type=std_logic lab=vdd}
T {chopper, static between slips} 1180 502 0 0 0.2 0.2 {}
T {complementary, flat at the common mode} 1440 502 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 540 0 1 {name=l46 sig_type=std_logic lab=vs_p}
C {sky130_fd_pr/pfet_01v8.sym} 100 380 0 0 {name=MPb1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=MNb1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 670 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/capa.sym} 230 530 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 230 560 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 500 0 1 {name=l50 sig_type=std_logic lab=trk_b}
T {p 2.5x n for equal edges} 150 290 0 0 0.2 0.2 {}
T {dummies and vs isolation,
light on trk} 150 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 1340 0 0 {name=MPt1 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 1580 0 0 {name=MNt1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} -540 1256 0 0 0.2 0.2 {}
T {capture delay, about 50 ps at tt
so the gate opens mid-way through
ck_b's stable half cycle} -540 1648 0 0 0.2 0.2 {}
C {lab_wire.sym} -420 1460 0 0 {name=l51 sig_type=std_logic lab=trk_t}
C {devices/capa.sym} -370 1490 0 0 {name=Cw11 m=1 value=1f}
C {lab_pin.sym} -370 1520 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -240 1340 0 0 {name=MPt2 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 1580 0 0 {name=MNt2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} -280 1256 0 0 0.2 0.2 {}
T {second capture delay stage} -280 1648 0 0 0.2 0.2 {}
C {lab_wire.sym} -160 1460 0 0 {name=l53 sig_type=std_logic lab=trk_d}
C {devices/capa.sym} -110 1490 0 0 {name=Cw12 m=1 value=1f}
C {lab_pin.sym} -110 1520 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 20 1340 0 0 {name=MPt3 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 1580 0 0 {name=MNt3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} -20 1256 0 0 0.2 0.2 {}
T {light, drives only the pmos half} -20 1648 0 0 0.2 0.2 {}
C {lab_wire.sym} 100 1460 0 0 {name=l55 sig_type=std_logic lab=trk_db}
C {devices/capa.sym} 150 1490 0 0 {name=Cw13 m=1 value=1f}
C {lab_pin.sym} 150 1520 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1460 0 1 {name=l57 sig_type=std_logic lab=trk_db}
T {estimated wire loads, 1 ff on each inner net} -240 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 1940 0 0 {name=MPk1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 2180 0 0 {name=MNk1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} -540 1856 0 0 0.2 0.2 {}
T {one inverter, tank_buf already
delays ck_n by 55 to 80 ps} -540 2248 0 0 0.2 0.2 {}
C {lab_wire.sym} -420 2060 0 0 {name=l58 sig_type=std_logic lab=ck_b}
C {devices/capa.sym} -370 2090 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} -370 2120 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -180 2030 0 0 {name=MTn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 80 2030 0 0 {name=MTp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 2030 0 0 {name=l60 sig_type=std_logic lab=trk_d}
C {lab_pin.sym} 60 2030 0 0 {name=l61 sig_type=std_logic lab=trk_db}
C {lab_pin.sym} -70 2030 2 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 190 2030 2 0 {name=l63 sig_type=std_logic lab=vdd}
T {samples ck_b, opens as trk_d
falls} -220 1950 0 0 0.2 0.2 {}
T {pmos half of the gate} 40 1970 0 0 0.2 0.2 {}
C {lab_wire.sym} 270 2060 0 0 {name=l64 sig_type=std_logic lab=pol_s}
C {devices/capa.sym} 220 2090 0 0 {name=Cw10 m=1 value=1f}
C {lab_pin.sym} 220 2120 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 380 1940 0 0 {name=MPk3 L=0.15 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 2180 0 0 {name=MNk3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 1940 0 0 {name=MPk4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 2180 0 0 {name=MNk4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1890 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 2230 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1890 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2230 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_wire.sym} 460 2060 0 0 {name=l70 sig_type=std_logic lab=pol_m}
C {devices/capa.sym} 540 2090 0 0 {name=Cw8 m=1 value=1f}
C {lab_pin.sym} 540 2120 0 0 {name=l71 sig_type=std_logic lab=vss}
T {p 2.5x n for equal edges} 340 1830 0 0 0.2 0.2 {}
T {restores the held level} 340 2310 0 0 0.2 0.2 {}
T {weak keeper, restores a
passed high to vdd} 680 1830 0 0 0.2 0.2 {}
T {weak keeper, pol_s leaks
within a cycle at 125 c} 600 2310 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxbn_1.sym} 1040 2070 0 0 {name=xslave VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 950 2080 0 0 {name=l72 sig_type=std_logic lab=trk_d}
C {lab_pin.sym} 1300 1980 0 1 {name=l73 sig_type=std_logic lab=pol_b}
C {devices/capa.sym} 1240 2010 0 0 {name=Cw9 m=1 value=1f}
C {lab_pin.sym} 1240 2040 0 0 {name=l74 sig_type=std_logic lab=vss}
T {pol from q_n, changes only while trk_d
is low} 960 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} -700 1880 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 2240 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 1260 0 0 {name=RU1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1260 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 1350 0 0 {name=RU2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1350 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 1305 0 0 {name=l79 sig_type=std_logic lab=r1}
C {sky130_fd_pr/res_high_po.sym} 1300 1440 0 0 {name=RU3 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1440 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 1395 0 0 {name=l81 sig_type=std_logic lab=r2}
C {sky130_fd_pr/res_high_po.sym} 1300 1530 0 0 {name=RU4 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1530 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 1485 0 0 {name=l83 sig_type=std_logic lab=r3}
C {sky130_fd_pr/res_high_po.sym} 1300 1620 0 0 {name=RU5 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1620 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 1575 0 0 {name=l85 sig_type=std_logic lab=r4}
C {sky130_fd_pr/res_high_po.sym} 1300 1710 0 0 {name=RD1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1710 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 1800 0 0 {name=RD2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1800 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 1755 0 0 {name=l88 sig_type=std_logic lab=r6}
C {sky130_fd_pr/res_high_po.sym} 1300 1890 0 0 {name=RD3 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1890 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 1845 0 0 {name=l90 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1300 1230 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1920 0 0 {name=l92 sig_type=std_logic lab=vss}
T {equal segments for the ratio} 1410 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 1665 0 1 {name=l93 sig_type=std_logic lab=ref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 1695 0 0 {name=CRf model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1520 1725 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1680 1695 0 0 {name=Cw22 m=1 value=2f}
C {lab_pin.sym} 1680 1725 0 0 {name=l95 sig_type=std_logic lab=vss}
T {takes the common-mode kick of
the switches} 1500 1740 0 0 0.2 0.2 {}
T {track switches on a fixed common mode
(3/8 of vdd), so their turn-off does not
follow the tank level} 1500 1775 0 0 0.2 0.2 {}
