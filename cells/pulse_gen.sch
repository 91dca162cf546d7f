v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 160 0 0 {name=p1 lab=refc}
C {ipin.sym} -200 760 0 0 {name=p2 lab=inj_en}
C {opin.sym} 3500 760 0 0 {name=p3 lab=inj_g}
C {opin.sym} 3500 1960 0 0 {name=p4 lab=trk}
C {opin.sym} 3500 1360 0 0 {name=p7 lab=pcap}
C {iopin.sym} -200 -20 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 340 0 1 {name=p6 lab=vss}
N -40 40 -20 40 {lab=refc}
N -40 40 -40 160 {lab=refc}
N -40 160 -40 280 {lab=refc}
N -40 280 -20 280 {lab=refc}
N 20 70 20 160 {lab=tap1}
N 20 160 20 250 {lab=tap1}
N 20 -20 20 10 {lab=vdd}
N 20 10 20 40 {lab=vdd}
N 20 280 20 310 {lab=vss}
N 20 310 20 340 {lab=vss}
N -200 160 -40 160 {lab=refc}
N 220 40 240 40 {lab=tap1}
N 220 40 220 160 {lab=tap1}
N 220 160 220 280 {lab=tap1}
N 220 280 240 280 {lab=tap1}
N 280 70 280 160 {lab=tap2}
N 280 160 280 250 {lab=tap2}
N 280 -20 280 10 {lab=vdd}
N 280 10 280 40 {lab=vdd}
N 280 280 280 310 {lab=vss}
N 280 310 280 340 {lab=vss}
N 20 160 80 160 {lab=tap1}
N 80 160 130 160 {lab=tap1}
N 130 160 220 160 {lab=tap1}
N 480 40 500 40 {lab=tap2}
N 480 40 480 160 {lab=tap2}
N 480 160 480 280 {lab=tap2}
N 480 280 500 280 {lab=tap2}
N 540 70 540 160 {lab=tap3}
N 540 160 540 250 {lab=tap3}
N 540 -20 540 10 {lab=vdd}
N 540 10 540 40 {lab=vdd}
N 540 280 540 310 {lab=vss}
N 540 310 540 340 {lab=vss}
N 280 160 340 160 {lab=tap2}
N 340 160 390 160 {lab=tap2}
N 390 160 480 160 {lab=tap2}
N 740 40 760 40 {lab=tap3}
N 740 40 740 160 {lab=tap3}
N 740 160 740 280 {lab=tap3}
N 740 280 760 280 {lab=tap3}
N 800 70 800 160 {lab=tap4}
N 800 160 800 250 {lab=tap4}
N 800 -20 800 10 {lab=vdd}
N 800 10 800 40 {lab=vdd}
N 800 280 800 310 {lab=vss}
N 800 310 800 340 {lab=vss}
N 540 160 600 160 {lab=tap3}
N 600 160 650 160 {lab=tap3}
N 650 160 740 160 {lab=tap3}
N 1000 40 1020 40 {lab=tap4}
N 1000 40 1000 160 {lab=tap4}
N 1000 160 1000 280 {lab=tap4}
N 1000 280 1020 280 {lab=tap4}
N 1060 70 1060 160 {lab=tap5}
N 1060 160 1060 250 {lab=tap5}
N 1060 -20 1060 10 {lab=vdd}
N 1060 10 1060 40 {lab=vdd}
N 1060 280 1060 310 {lab=vss}
N 1060 310 1060 340 {lab=vss}
N 800 160 860 160 {lab=tap4}
N 860 160 910 160 {lab=tap4}
N 910 160 1000 160 {lab=tap4}
N 1260 40 1280 40 {lab=tap5}
N 1260 40 1260 160 {lab=tap5}
N 1260 160 1260 280 {lab=tap5}
N 1260 280 1280 280 {lab=tap5}
N 1320 70 1320 160 {lab=tap6}
N 1320 160 1320 250 {lab=tap6}
N 1320 -20 1320 10 {lab=vdd}
N 1320 10 1320 40 {lab=vdd}
N 1320 280 1320 310 {lab=vss}
N 1320 310 1320 340 {lab=vss}
N 1060 160 1120 160 {lab=tap5}
N 1120 160 1170 160 {lab=tap5}
N 1170 160 1260 160 {lab=tap5}
N 1520 40 1540 40 {lab=tap6}
N 1520 40 1520 160 {lab=tap6}
N 1520 160 1520 280 {lab=tap6}
N 1520 280 1540 280 {lab=tap6}
N 1580 70 1580 160 {lab=tap7}
N 1580 160 1580 250 {lab=tap7}
N 1580 -20 1580 10 {lab=vdd}
N 1580 10 1580 40 {lab=vdd}
N 1580 280 1580 310 {lab=vss}
N 1580 310 1580 340 {lab=vss}
N 1320 160 1380 160 {lab=tap6}
N 1380 160 1430 160 {lab=tap6}
N 1430 160 1520 160 {lab=tap6}
N 1780 40 1800 40 {lab=tap7}
N 1780 40 1780 160 {lab=tap7}
N 1780 160 1780 280 {lab=tap7}
N 1780 280 1800 280 {lab=tap7}
N 1840 70 1840 160 {lab=tap8}
N 1840 160 1840 250 {lab=tap8}
N 1840 -20 1840 10 {lab=vdd}
N 1840 10 1840 40 {lab=vdd}
N 1840 280 1840 310 {lab=vss}
N 1840 310 1840 340 {lab=vss}
N 1580 160 1640 160 {lab=tap7}
N 1640 160 1690 160 {lab=tap7}
N 1690 160 1780 160 {lab=tap7}
N 1840 160 1950 160 {lab=tap8}
N 1950 160 2040 160 {lab=tap8}
N -200 -20 20 -20 {lab=vdd}
N 20 -20 280 -20 {lab=vdd}
N 280 -20 540 -20 {lab=vdd}
N 540 -20 800 -20 {lab=vdd}
N 800 -20 1060 -20 {lab=vdd}
N 1060 -20 1320 -20 {lab=vdd}
N 1320 -20 1580 -20 {lab=vdd}
N 1580 -20 1840 -20 {lab=vdd}
N -200 340 20 340 {lab=vss}
N 20 340 280 340 {lab=vss}
N 280 340 540 340 {lab=vss}
N 540 340 800 340 {lab=vss}
N 800 340 1060 340 {lab=vss}
N 1060 340 1320 340 {lab=vss}
N 1320 340 1580 340 {lab=vss}
N 1580 340 1840 340 {lab=vss}
N -40 640 -20 640 {lab=inj_en}
N -40 640 -40 760 {lab=inj_en}
N -40 760 -40 880 {lab=inj_en}
N -40 880 -20 880 {lab=inj_en}
N 20 670 20 760 {lab=en_b}
N 20 760 20 850 {lab=en_b}
N 20 580 20 610 {lab=vdd}
N 20 610 20 640 {lab=vdd}
N 20 880 20 910 {lab=vss}
N 20 910 20 940 {lab=vss}
N -200 760 -40 760 {lab=inj_en}
N 20 760 110 760 {lab=en_b}
N 110 760 200 760 {lab=en_b}
N 420 640 440 640 {lab=tap7}
N 420 640 420 760 {lab=tap7}
N 420 760 420 880 {lab=tap7}
N 420 880 440 880 {lab=tap7}
N 480 670 480 760 {lab=a}
N 480 760 480 850 {lab=a}
N 480 580 480 610 {lab=vdd}
N 480 610 480 640 {lab=vdd}
N 480 880 480 910 {lab=vss}
N 480 910 480 940 {lab=vss}
N 320 760 420 760 {lab=tap7}
N 480 760 570 760 {lab=a}
N 570 760 660 760 {lab=a}
N 880 640 900 640 {lab=tap8}
N 880 640 880 760 {lab=tap8}
N 880 760 880 880 {lab=tap8}
N 880 880 900 880 {lab=tap8}
N 940 670 940 760 {lab=b1}
N 940 760 940 850 {lab=b1}
N 940 580 940 610 {lab=vdd}
N 940 610 940 640 {lab=vdd}
N 940 880 940 910 {lab=vss}
N 940 910 940 940 {lab=vss}
N 780 760 880 760 {lab=tap8}
N 1140 640 1160 640 {lab=b1}
N 1140 640 1140 760 {lab=b1}
N 1140 760 1140 880 {lab=b1}
N 1140 880 1160 880 {lab=b1}
N 1200 670 1200 760 {lab=b}
N 1200 760 1200 850 {lab=b}
N 1200 580 1200 610 {lab=vdd}
N 1200 610 1200 640 {lab=vdd}
N 1200 880 1200 910 {lab=vss}
N 1200 910 1200 940 {lab=vss}
N 940 760 1000 760 {lab=b1}
N 1000 760 1050 760 {lab=b1}
N 1050 760 1140 760 {lab=b1}
N 1200 760 1290 760 {lab=b}
N 1290 760 1380 760 {lab=b}
N 1600 640 1620 640 {lab=tap8}
N 1600 640 1600 760 {lab=tap8}
N 1600 760 1600 880 {lab=tap8}
N 1600 880 1620 880 {lab=tap8}
N 1660 670 1660 760 {lab=c1}
N 1660 760 1660 850 {lab=c1}
N 1660 580 1660 610 {lab=vdd}
N 1660 610 1660 640 {lab=vdd}
N 1660 880 1660 910 {lab=vss}
N 1660 910 1660 940 {lab=vss}
N 1500 760 1600 760 {lab=tap8}
N 1860 640 1880 640 {lab=c1}
N 1860 640 1860 760 {lab=c1}
N 1860 760 1860 880 {lab=c1}
N 1860 880 1880 880 {lab=c1}
N 1920 670 1920 760 {lab=c}
N 1920 760 1920 850 {lab=c}
N 1920 580 1920 610 {lab=vdd}
N 1920 610 1920 640 {lab=vdd}
N 1920 880 1920 910 {lab=vss}
N 1920 910 1920 940 {lab=vss}
N 1660 760 1720 760 {lab=c1}
N 1720 760 1770 760 {lab=c1}
N 1770 760 1860 760 {lab=c1}
N 2160 700 2180 700 {lab=c}
N 2160 700 2160 760 {lab=c}
N 2160 760 2160 820 {lab=c}
N 2160 820 2180 820 {lab=c}
N 2220 640 2220 655 {lab=g_m}
N 2220 655 2220 670 {lab=g_m}
N 2220 655 2280 655 {lab=g_m}
N 2280 655 2400 655 {lab=g_m}
N 2220 730 2220 760 {lab=c_b}
N 2220 760 2220 790 {lab=c_b}
N 2420 760 2420 790 {lab=c_b}
N 2220 760 2420 760 {lab=c_b}
N 2220 700 2290 700 {lab=vdd}
N 2220 580 2220 610 {lab=vdd}
N 2220 820 2220 850 {lab=vss}
N 2220 850 2220 940 {lab=vss}
N 2420 820 2420 850 {lab=vss}
N 2420 850 2420 940 {lab=vss}
N 1920 760 1980 760 {lab=c}
N 1980 760 2030 760 {lab=c}
N 2030 760 2160 760 {lab=c}
N 2600 640 2620 640 {lab=c_b}
N 2600 640 2600 760 {lab=c_b}
N 2600 760 2600 820 {lab=c_b}
N 2600 820 2620 820 {lab=c_b}
N 2660 670 2660 760 {lab=pg}
N 2660 760 2660 790 {lab=pg}
N 2860 670 2860 760 {lab=pg}
N 2660 760 2860 760 {lab=pg}
N 2660 850 2660 865 {lab=p_s}
N 2660 865 2660 880 {lab=p_s}
N 2660 865 2720 865 {lab=p_s}
N 2720 865 2780 865 {lab=p_s}
N 2660 820 2780 820 {lab=vss}
N 2660 580 2660 610 {lab=vdd}
N 2660 610 2660 640 {lab=vdd}
N 2860 580 2860 610 {lab=vdd}
N 2860 610 2860 640 {lab=vdd}
N 2660 910 2660 940 {lab=vss}
N 2420 760 2480 760 {lab=c_b}
N 2480 760 2530 760 {lab=c_b}
N 2530 760 2600 760 {lab=c_b}
N 3040 640 3060 640 {lab=pg}
N 3040 640 3040 760 {lab=pg}
N 3040 760 3040 880 {lab=pg}
N 3040 880 3060 880 {lab=pg}
N 3100 670 3100 760 {lab=inj_g}
N 3100 760 3100 850 {lab=inj_g}
N 3100 580 3100 610 {lab=vdd}
N 3100 610 3100 640 {lab=vdd}
N 3100 880 3100 910 {lab=vss}
N 3100 910 3100 940 {lab=vss}
N 3300 760 3300 850 {lab=inj_g}
N 3100 760 3300 760 {lab=inj_g}
N 3300 880 3300 910 {lab=vss}
N 3300 910 3300 940 {lab=vss}
N 2860 760 2920 760 {lab=pg}
N 2920 760 2970 760 {lab=pg}
N 2970 760 3040 760 {lab=pg}
N 3300 760 3500 760 {lab=inj_g}
N -200 580 20 580 {lab=vdd}
N 20 580 480 580 {lab=vdd}
N 480 580 940 580 {lab=vdd}
N 940 580 1200 580 {lab=vdd}
N 1200 580 1660 580 {lab=vdd}
N 1660 580 1920 580 {lab=vdd}
N 1920 580 2220 580 {lab=vdd}
N 2220 580 2660 580 {lab=vdd}
N 2660 580 2860 580 {lab=vdd}
N 2860 580 3100 580 {lab=vdd}
N -200 940 20 940 {lab=vss}
N 20 940 480 940 {lab=vss}
N 480 940 940 940 {lab=vss}
N 940 940 1200 940 {lab=vss}
N 1200 940 1660 940 {lab=vss}
N 1660 940 1920 940 {lab=vss}
N 1920 940 2220 940 {lab=vss}
N 2220 940 2420 940 {lab=vss}
N 2420 940 2660 940 {lab=vss}
N 2660 940 3100 940 {lab=vss}
N 3100 940 3300 940 {lab=vss}
N -40 1240 -20 1240 {lab=tap7}
N -40 1240 -40 1360 {lab=tap7}
N -40 1360 -40 1480 {lab=tap7}
N -40 1480 -20 1480 {lab=tap7}
N 20 1270 20 1360 {lab=h1}
N 20 1360 20 1450 {lab=h1}
N 20 1180 20 1210 {lab=vdd}
N 20 1210 20 1240 {lab=vdd}
N 20 1480 20 1510 {lab=vss}
N 20 1510 20 1540 {lab=vss}
N -140 1360 -40 1360 {lab=tap7}
N 220 1240 240 1240 {lab=h1}
N 220 1240 220 1360 {lab=h1}
N 220 1360 220 1480 {lab=h1}
N 220 1480 240 1480 {lab=h1}
N 280 1270 280 1360 {lab=h2}
N 280 1360 280 1450 {lab=h2}
N 280 1180 280 1210 {lab=vdd}
N 280 1210 280 1240 {lab=vdd}
N 280 1480 280 1510 {lab=vss}
N 280 1510 280 1540 {lab=vss}
N 20 1360 80 1360 {lab=h1}
N 80 1360 130 1360 {lab=h1}
N 130 1360 220 1360 {lab=h1}
N 480 1240 500 1240 {lab=h2}
N 480 1240 480 1360 {lab=h2}
N 480 1360 480 1480 {lab=h2}
N 480 1480 500 1480 {lab=h2}
N 540 1270 540 1360 {lab=h}
N 540 1360 540 1450 {lab=h}
N 540 1180 540 1210 {lab=vdd}
N 540 1210 540 1240 {lab=vdd}
N 540 1480 540 1510 {lab=vss}
N 540 1510 540 1540 {lab=vss}
N 280 1360 340 1360 {lab=h2}
N 340 1360 390 1360 {lab=h2}
N 390 1360 480 1360 {lab=h2}
N 540 1360 630 1360 {lab=h}
N 630 1360 720 1360 {lab=h}
N 1780 1240 1800 1240 {lab=tap8}
N 1780 1240 1780 1360 {lab=tap8}
N 1780 1360 1780 1480 {lab=tap8}
N 1780 1480 1800 1480 {lab=tap8}
N 1840 1270 1840 1360 {lab=e_b1}
N 1840 1360 1840 1450 {lab=e_b1}
N 1840 1180 1840 1210 {lab=vdd}
N 1840 1210 1840 1240 {lab=vdd}
N 1840 1480 1840 1510 {lab=vss}
N 1840 1510 1840 1540 {lab=vss}
N 1680 1360 1780 1360 {lab=tap8}
N 2040 1240 2060 1240 {lab=e_b1}
N 2040 1240 2040 1360 {lab=e_b1}
N 2040 1360 2040 1480 {lab=e_b1}
N 2040 1480 2060 1480 {lab=e_b1}
N 2100 1270 2100 1360 {lab=e_b2}
N 2100 1360 2100 1450 {lab=e_b2}
N 2100 1180 2100 1210 {lab=vdd}
N 2100 1210 2100 1240 {lab=vdd}
N 2100 1480 2100 1510 {lab=vss}
N 2100 1510 2100 1540 {lab=vss}
N 1840 1360 1900 1360 {lab=e_b1}
N 1900 1360 1950 1360 {lab=e_b1}
N 1950 1360 2040 1360 {lab=e_b1}
N 2300 1240 2320 1240 {lab=e_b2}
N 2300 1240 2300 1360 {lab=e_b2}
N 2300 1360 2300 1480 {lab=e_b2}
N 2300 1480 2320 1480 {lab=e_b2}
N 2360 1270 2360 1360 {lab=e_b}
N 2360 1360 2360 1450 {lab=e_b}
N 2360 1180 2360 1210 {lab=vdd}
N 2360 1210 2360 1240 {lab=vdd}
N 2360 1480 2360 1510 {lab=vss}
N 2360 1510 2360 1540 {lab=vss}
N 2100 1360 2160 1360 {lab=e_b2}
N 2160 1360 2210 1360 {lab=e_b2}
N 2210 1360 2300 1360 {lab=e_b2}
N 2600 1240 2620 1240 {lab=e_b}
N 2600 1240 2600 1360 {lab=e_b}
N 2600 1360 2600 1420 {lab=e_b}
N 2600 1420 2620 1420 {lab=e_b}
N 2660 1270 2660 1360 {lab=qg}
N 2660 1360 2660 1390 {lab=qg}
N 2860 1270 2860 1360 {lab=qg}
N 2660 1360 2860 1360 {lab=qg}
N 2660 1450 2660 1465 {lab=q_s}
N 2660 1465 2660 1480 {lab=q_s}
N 2660 1465 2720 1465 {lab=q_s}
N 2720 1465 2780 1465 {lab=q_s}
N 2660 1420 2780 1420 {lab=vss}
N 2660 1180 2660 1210 {lab=vdd}
N 2660 1210 2660 1240 {lab=vdd}
N 2860 1180 2860 1210 {lab=vdd}
N 2860 1210 2860 1240 {lab=vdd}
N 2660 1510 2660 1540 {lab=vss}
N 2360 1360 2420 1360 {lab=e_b}
N 2420 1360 2470 1360 {lab=e_b}
N 2470 1360 2600 1360 {lab=e_b}
N 3040 1240 3060 1240 {lab=qg}
N 3040 1240 3040 1360 {lab=qg}
N 3040 1360 3040 1480 {lab=qg}
N 3040 1480 3060 1480 {lab=qg}
N 3100 1270 3100 1360 {lab=pcap}
N 3100 1360 3100 1450 {lab=pcap}
N 3100 1180 3100 1210 {lab=vdd}
N 3100 1210 3100 1240 {lab=vdd}
N 3100 1480 3100 1510 {lab=vss}
N 3100 1510 3100 1540 {lab=vss}
N 3300 1360 3300 1450 {lab=pcap}
N 3100 1360 3300 1360 {lab=pcap}
N 3300 1480 3300 1510 {lab=vss}
N 3300 1510 3300 1540 {lab=vss}
N 2860 1360 2920 1360 {lab=qg}
N 2920 1360 2970 1360 {lab=qg}
N 2970 1360 3040 1360 {lab=qg}
N 3300 1360 3500 1360 {lab=pcap}
N -200 1180 20 1180 {lab=vdd}
N 20 1180 280 1180 {lab=vdd}
N 280 1180 540 1180 {lab=vdd}
N 540 1180 1840 1180 {lab=vdd}
N 1840 1180 2100 1180 {lab=vdd}
N 2100 1180 2360 1180 {lab=vdd}
N 2360 1180 2660 1180 {lab=vdd}
N 2660 1180 2860 1180 {lab=vdd}
N 2860 1180 3100 1180 {lab=vdd}
N -200 1540 20 1540 {lab=vss}
N 20 1540 280 1540 {lab=vss}
N 280 1540 540 1540 {lab=vss}
N 540 1540 1840 1540 {lab=vss}
N 1840 1540 2100 1540 {lab=vss}
N 2100 1540 2360 1540 {lab=vss}
N 2360 1540 2660 1540 {lab=vss}
N 2660 1540 3100 1540 {lab=vss}
N 3100 1540 3300 1540 {lab=vss}
N 1940 1840 1960 1840 {lab=tap6}
N 1940 1840 1940 1960 {lab=tap6}
N 1940 1960 1940 2080 {lab=tap6}
N 1940 2080 1960 2080 {lab=tap6}
N 2000 1870 2000 1960 {lab=s0}
N 2000 1960 2000 2050 {lab=s0}
N 2000 1780 2000 1810 {lab=vdd}
N 2000 1810 2000 1840 {lab=vdd}
N 2000 2080 2000 2110 {lab=vss}
N 2000 2110 2000 2140 {lab=vss}
N 1840 1960 1940 1960 {lab=tap6}
N 2200 1840 2220 1840 {lab=s0}
N 2200 1840 2200 1960 {lab=s0}
N 2200 1960 2200 2080 {lab=s0}
N 2200 2080 2220 2080 {lab=s0}
N 2260 1870 2260 1960 {lab=s1}
N 2260 1960 2260 2050 {lab=s1}
N 2260 1780 2260 1810 {lab=vdd}
N 2260 1810 2260 1840 {lab=vdd}
N 2260 2080 2260 2110 {lab=vss}
N 2260 2110 2260 2140 {lab=vss}
N 2000 1960 2060 1960 {lab=s0}
N 2060 1960 2110 1960 {lab=s0}
N 2110 1960 2200 1960 {lab=s0}
N 2600 1840 2620 1840 {lab=e_b}
N 2600 1840 2600 1960 {lab=e_b}
N 2600 1960 2600 2020 {lab=e_b}
N 2600 2020 2620 2020 {lab=e_b}
N 2660 1870 2660 1960 {lab=qs}
N 2660 1960 2660 1990 {lab=qs}
N 2860 1870 2860 1960 {lab=qs}
N 2660 1960 2860 1960 {lab=qs}
N 2660 2050 2660 2065 {lab=qs_s}
N 2660 2065 2660 2080 {lab=qs_s}
N 2660 2065 2720 2065 {lab=qs_s}
N 2720 2065 2780 2065 {lab=qs_s}
N 2660 2020 2780 2020 {lab=vss}
N 2660 1780 2660 1810 {lab=vdd}
N 2660 1810 2660 1840 {lab=vdd}
N 2860 1780 2860 1810 {lab=vdd}
N 2860 1810 2860 1840 {lab=vdd}
N 2660 2110 2660 2140 {lab=vss}
N 2260 1960 2320 1960 {lab=s1}
N 2320 1960 2370 1960 {lab=s1}
N 2370 1960 2530 1960 {lab=s1}
N 2530 1960 2530 2110 {lab=s1}
N 2530 2110 2620 2110 {lab=s1}
N 3040 1840 3060 1840 {lab=qs}
N 3040 1840 3040 1960 {lab=qs}
N 3040 1960 3040 2080 {lab=qs}
N 3040 2080 3060 2080 {lab=qs}
N 3100 1870 3100 1960 {lab=trk}
N 3100 1960 3100 2050 {lab=trk}
N 3100 1780 3100 1810 {lab=vdd}
N 3100 1810 3100 1840 {lab=vdd}
N 3100 2080 3100 2110 {lab=vss}
N 3100 2110 3100 2140 {lab=vss}
N 3300 1960 3300 2050 {lab=trk}
N 3100 1960 3300 1960 {lab=trk}
N 3300 2080 3300 2110 {lab=vss}
N 3300 2110 3300 2140 {lab=vss}
N 2860 1960 2920 1960 {lab=qs}
N 2920 1960 2970 1960 {lab=qs}
N 2970 1960 3040 1960 {lab=qs}
N 3300 1960 3500 1960 {lab=trk}
N 1780 1780 2000 1780 {lab=vdd}
N 2000 1780 2260 1780 {lab=vdd}
N 2260 1780 2660 1780 {lab=vdd}
N 2660 1780 2860 1780 {lab=vdd}
N 2860 1780 3100 1780 {lab=vdd}
N 1780 2140 2000 2140 {lab=vss}
N 2000 2140 2260 2140 {lab=vss}
N 2260 2140 2660 2140 {lab=vss}
N 2660 2140 3100 2140 {lab=vss}
N 3100 2140 3300 2140 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MPch1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MNch1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} -40 -44 0 0 0.2 0.2 {}
T {small load on refc} -40 348 0 0 0.2 0.2 {}
C {lab_wire.sym} 80 160 0 0 {name=l1 sig_type=std_logic lab=tap1}
C {devices/capa.sym} 130 190 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 130 220 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 40 0 0 {name=MPch2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 0 {name=MNch2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.66667x n} 220 -44 0 0 0.2 0.2 {}
T {delay chain, tapered to the taps} 220 348 0 0 0.2 0.2 {}
C {lab_wire.sym} 340 160 0 0 {name=l3 sig_type=std_logic lab=tap2}
C {devices/capa.sym} 390 190 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 390 220 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 40 0 0 {name=MPch3 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 280 0 0 {name=MNch3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} 480 -44 0 0 0.2 0.2 {}
T {delay chain, tapered to the taps} 480 348 0 0 0.2 0.2 {}
C {lab_wire.sym} 600 160 0 0 {name=l5 sig_type=std_logic lab=tap3}
C {devices/capa.sym} 650 190 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 650 220 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 40 0 0 {name=MPch4 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 280 0 0 {name=MNch4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} 740 -44 0 0 0.2 0.2 {}
T {delay chain, tapered to the taps} 740 348 0 0 0.2 0.2 {}
C {lab_wire.sym} 860 160 0 0 {name=l7 sig_type=std_logic lab=tap4}
C {devices/capa.sym} 910 190 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 910 220 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 40 0 0 {name=MPch5 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 280 0 0 {name=MNch5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} 1000 -44 0 0 0.2 0.2 {}
T {delay chain, tapered to the taps} 1000 348 0 0 0.2 0.2 {}
C {lab_wire.sym} 1120 160 0 0 {name=l9 sig_type=std_logic lab=tap5}
C {devices/capa.sym} 1170 190 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 1170 220 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 40 0 0 {name=MPch6 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 280 0 0 {name=MNch6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} 1260 -44 0 0 0.2 0.2 {}
T {delay chain, tapered to the taps} 1260 348 0 0 0.2 0.2 {}
C {lab_wire.sym} 1380 160 0 0 {name=l11 sig_type=std_logic lab=tap6}
C {devices/capa.sym} 1430 190 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} 1430 220 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 40 0 0 {name=MPch7 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 280 0 0 {name=MNch7 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} 1520 -44 0 0 0.2 0.2 {}
T {delay chain, tapered to the taps} 1520 348 0 0 0.2 0.2 {}
C {lab_wire.sym} 1640 160 0 0 {name=l13 sig_type=std_logic lab=tap7}
C {devices/capa.sym} 1690 190 0 0 {name=Cw7 m=1 value=1f}
C {lab_pin.sym} 1690 220 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 40 0 0 {name=MPch8 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 280 0 0 {name=MNch8 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} 1780 -44 0 0 0.2 0.2 {}
T {delay chain, tapered to the taps} 1780 348 0 0 0.2 0.2 {}
C {devices/capa.sym} 1950 190 0 0 {name=Cw8 m=1 value=1f}
C {lab_pin.sym} 1950 220 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 160 0 1 {name=l16 sig_type=std_logic lab=tap8}
T {estimated wire loads, 1 ff on each inner net} 150 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPen L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNen L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static, minimum size} -40 556 0 0 0.2 0.2 {}
T {static, minimum size} -40 948 0 0 0.2 0.2 {}
C {devices/capa.sym} 110 790 0 0 {name=Cw9 m=1 value=1f}
C {lab_pin.sym} 110 820 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 760 0 1 {name=l18 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 320 760 0 0 {name=l19 sig_type=std_logic lab=tap7}
C {sky130_fd_pr/pfet_01v8.sym} 460 640 0 0 {name=MPa1 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 880 0 0 {name=MNa1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} 420 556 0 0 0.2 0.2 {}
T {starts inj_g} 420 948 0 0 0.2 0.2 {}
C {devices/capa.sym} 570 790 0 0 {name=Cw10 m=1 value=1f}
C {lab_pin.sym} 570 820 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 760 0 1 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 760 0 0 {name=l22 sig_type=std_logic lab=tap8}
C {sky130_fd_pr/pfet_01v8.sym} 920 640 0 0 {name=MPb1 L=0.15 W=12.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 880 0 0 {name=MNb1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} 880 556 0 0 0.2 0.2 {}
T {sets the inj_g width} 880 948 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 640 0 0 {name=MPb2 L=0.15 W=21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 880 0 0 {name=MNb2 L=0.15 W=8.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.47059x n} 1140 556 0 0 0.2 0.2 {}
T {drives the next gate} 1140 948 0 0 0.2 0.2 {}
C {lab_wire.sym} 1000 760 0 0 {name=l23 sig_type=std_logic lab=b1}
C {devices/capa.sym} 1050 790 0 0 {name=Cw17 m=1 value=1f}
C {lab_pin.sym} 1050 820 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1290 790 0 0 {name=Cw18 m=1 value=1f}
C {lab_pin.sym} 1290 820 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 760 0 1 {name=l26 sig_type=std_logic lab=b}
C {lab_pin.sym} 1500 760 0 0 {name=l27 sig_type=std_logic lab=tap8}
C {sky130_fd_pr/pfet_01v8.sym} 1640 640 0 0 {name=MPc1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 880 0 0 {name=MNc1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} 1600 556 0 0 0.2 0.2 {}
T {ends the pull-up pulse} 1600 948 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 640 0 0 {name=MPc2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 880 0 0 {name=MNc2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} 1860 556 0 0 0.2 0.2 {}
T {drives the next gate} 1860 948 0 0 0.2 0.2 {}
C {lab_wire.sym} 1720 760 0 0 {name=l28 sig_type=std_logic lab=c1}
C {devices/capa.sym} 1770 790 0 0 {name=Cw11 m=1 value=1f}
C {lab_pin.sym} 1770 820 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 610 0 0 {name=MPg2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 700 0 0 {name=MPg1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 820 0 0 {name=MNg1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 820 0 0 {name=MNg2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 610 0 0 {name=l30 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2380 820 0 0 {name=l31 sig_type=std_logic lab=en_b}
C {lab_wire.sym} 2280 655 0 0 {name=l32 sig_type=std_logic lab=g_m}
C {devices/capa.sym} 2400 685 0 0 {name=Cw14 m=1 value=1f}
C {lab_pin.sym} 2400 715 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2290 700 2 0 {name=l34 sig_type=std_logic lab=vdd}
T {series pair, twice the width} 2160 556 0 0 0.2 0.2 {}
T {series pair, twice the width} 2240 728 0 0 0.2 0.2 {}
T {inj_en gates the pull-up pulse} 2160 948 0 0 0.2 0.2 {}
T {parallel pull-down} 2380 948 0 0 0.2 0.2 {}
C {lab_wire.sym} 1980 760 0 0 {name=l35 sig_type=std_logic lab=c}
C {devices/capa.sym} 2030 790 0 0 {name=Cw12 m=1 value=1f}
C {lab_pin.sym} 2030 820 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2640 640 0 0 {name=MPp1 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2840 640 0 0 {name=MPp2 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 820 0 0 {name=MNp1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 910 0 0 {name=MNp2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 640 0 0 {name=l37 sig_type=std_logic lab=a}
C {lab_wire.sym} 2720 865 0 0 {name=l38 sig_type=std_logic lab=p_s}
C {devices/capa.sym} 2780 895 0 0 {name=Cw16 m=1 value=1f}
C {lab_pin.sym} 2780 925 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 820 2 0 {name=l40 sig_type=std_logic lab=vss}
T {parallel pull-up} 2600 556 0 0 0.2 0.2 {}
T {parallel pull-up} 2820 556 0 0 0.2 0.2 {}
T {pull-up pulse, wider than
inj_g} 2830 835 0 0 0.2 0.2 {}
T {series pair, twice the width} 2600 948 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 910 0 0 {name=l41 sig_type=std_logic lab=a}
C {lab_wire.sym} 2480 760 0 0 {name=l42 sig_type=std_logic lab=c_b}
C {devices/capa.sym} 2530 790 0 0 {name=Cw13 m=1 value=1f}
C {lab_pin.sym} 2530 820 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3080 640 0 0 {name=MPi L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3080 880 0 0 {name=MNih L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {the cut device outruns the pull-up} 3040 556 0 0 0.2 0.2 {}
T {holds the output low between
pulses} 3040 948 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 880 0 0 {name=MNic L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 880 0 0 {name=l44 sig_type=std_logic lab=b}
T {cut device, outruns the pull-up} 3260 948 0 0 0.2 0.2 {}
C {lab_wire.sym} 2920 760 0 0 {name=l45 sig_type=std_logic lab=pg}
C {devices/capa.sym} 2970 790 0 0 {name=Cw15 m=1 value=1f}
C {lab_pin.sym} 2970 820 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 580 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 940 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 1360 0 0 {name=l49 sig_type=std_logic lab=tap7}
C {sky130_fd_pr/pfet_01v8.sym} 0 1240 0 0 {name=MPh1 L=0.15 W=4.80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1480 0 0 {name=MNh1 L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starved, trims the trk fall, 0.1
um moves the offset about 0.8 ps} -40 1140 0 0 0.2 0.2 {}
T {trk and pcap fall about 30 ps
after the inj_g centre} -40 1548 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1240 0 0 {name=MPh2 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 1480 0 0 {name=MNh2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} 220 1156 0 0 0.2 0.2 {}
T {taper stage} 220 1548 0 0 0.2 0.2 {}
C {lab_wire.sym} 80 1360 0 0 {name=l50 sig_type=std_logic lab=h1}
C {devices/capa.sym} 130 1390 0 0 {name=Cw24 m=1 value=1f}
C {lab_pin.sym} 130 1420 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1240 0 0 {name=MPh3 L=0.15 W=7.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 1480 0 0 {name=MNh3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slow h rise, places the strobe for
the small switch's lead} 480 1140 0 0 0.2 0.2 {}
T {drives the next gate} 480 1548 0 0 0.2 0.2 {}
C {lab_wire.sym} 340 1360 0 0 {name=l52 sig_type=std_logic lab=h2}
C {devices/capa.sym} 390 1390 0 0 {name=Cw25 m=1 value=1f}
C {lab_pin.sym} 390 1420 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/capa.sym} 630 1390 0 0 {name=Cw26 m=1 value=1f}
C {lab_pin.sym} 630 1420 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1360 0 1 {name=l55 sig_type=std_logic lab=h}
C {lab_pin.sym} 1680 1360 0 0 {name=l56 sig_type=std_logic lab=tap8}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1240 0 0 {name=MPe1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1480 0 0 {name=MNe1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} 1780 1156 0 0 0.2 0.2 {}
T {ends the trk pull-up pulse} 1780 1548 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1240 0 0 {name=MPe2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1480 0 0 {name=MNe2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} 2040 1156 0 0 0.2 0.2 {}
T {taper stage} 2040 1548 0 0 0.2 0.2 {}
C {lab_wire.sym} 1900 1360 0 0 {name=l57 sig_type=std_logic lab=e_b1}
C {devices/capa.sym} 1950 1390 0 0 {name=Cw19 m=1 value=1f}
C {lab_pin.sym} 1950 1420 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1240 0 0 {name=MPe3 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1480 0 0 {name=MNe3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} 2300 1156 0 0 0.2 0.2 {}
T {drives the next gate} 2300 1548 0 0 0.2 0.2 {}
C {lab_wire.sym} 2160 1360 0 0 {name=l59 sig_type=std_logic lab=e_b2}
C {devices/capa.sym} 2210 1390 0 0 {name=Cw20 m=1 value=1f}
C {lab_pin.sym} 2210 1420 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2640 1240 0 0 {name=MPq1 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2840 1240 0 0 {name=MPq2 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1420 0 0 {name=MNq1 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1510 0 0 {name=MNq2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1240 0 0 {name=l61 sig_type=std_logic lab=tap6}
C {lab_wire.sym} 2720 1465 0 0 {name=l62 sig_type=std_logic lab=q_s}
C {devices/capa.sym} 2780 1495 0 0 {name=Cw23 m=1 value=1f}
C {lab_pin.sym} 2780 1525 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 1420 2 0 {name=l64 sig_type=std_logic lab=vss}
T {parallel pull-up} 2600 1156 0 0 0.2 0.2 {}
T {parallel pull-up} 2820 1156 0 0 0.2 0.2 {}
T {pcap pull-up pulse} 2830 1435 0 0 0.2 0.2 {}
T {series pair, twice the width} 2600 1548 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 1510 0 0 {name=l65 sig_type=std_logic lab=tap6}
C {lab_wire.sym} 2420 1360 0 0 {name=l66 sig_type=std_logic lab=e_b}
C {devices/capa.sym} 2470 1390 0 0 {name=Cw21 m=1 value=1f}
C {lab_pin.sym} 2470 1420 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3080 1240 0 0 {name=MPt L=0.15 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3080 1480 0 0 {name=MNth L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pcap rise, fights MNtc so pcap
ends with trk} 3040 1140 0 0 0.2 0.2 {}
T {holds the output low between
pulses} 3040 1548 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 1480 0 0 {name=MNtc L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 1480 0 0 {name=l68 sig_type=std_logic lab=h}
T {cut device on h, sized so pcap
ends with trk} 3260 1548 0 0 0.2 0.2 {}
C {lab_wire.sym} 2920 1360 0 0 {name=l69 sig_type=std_logic lab=qg}
C {devices/capa.sym} 2970 1390 0 0 {name=Cw22 m=1 value=1f}
C {lab_pin.sym} 2970 1420 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 1180 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 1540 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1960 0 0 {name=l73 sig_type=std_logic lab=tap6}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1840 0 0 {name=MPs0 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 2080 0 0 {name=MNs0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} 1940 1756 0 0 0.2 0.2 {}
T {trk start, light on tap6} 1940 2148 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1840 0 0 {name=MPs1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2080 0 0 {name=MNs1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p 2.5x n for equal edges} 2200 1756 0 0 0.2 0.2 {}
T {light, so the trk start comes
later} 2200 2148 0 0 0.2 0.2 {}
C {lab_wire.sym} 2060 1960 0 0 {name=l74 sig_type=std_logic lab=s0}
C {devices/capa.sym} 2110 1990 0 0 {name=Cw27 m=1 value=1f}
C {lab_pin.sym} 2110 2020 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2640 1840 0 0 {name=MPr1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2840 1840 0 0 {name=MPr2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 2020 0 0 {name=MNr1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 2110 0 0 {name=MNr2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1840 0 0 {name=l76 sig_type=std_logic lab=s1}
C {lab_wire.sym} 2720 2065 0 0 {name=l77 sig_type=std_logic lab=qs_s}
C {devices/capa.sym} 2780 2095 0 0 {name=Cw30 m=1 value=1f}
C {lab_pin.sym} 2780 2125 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 2020 2 0 {name=l79 sig_type=std_logic lab=vss}
T {resets qs once e_b falls} 2600 1756 0 0 0.2 0.2 {}
T {minimum pull-up, e_b resets qs
first} 2820 1740 0 0 0.2 0.2 {}
T {narrow series pair, delays
the trk start} 2830 2035 0 0 0.2 0.2 {}
T {narrow series pair, s1 starts trk} 2600 2148 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 1960 0 0 {name=l80 sig_type=std_logic lab=e_b}
C {lab_wire.sym} 2320 1960 0 0 {name=l81 sig_type=std_logic lab=s1}
C {devices/capa.sym} 2370 1990 0 0 {name=Cw28 m=1 value=1f}
C {lab_pin.sym} 2370 2020 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3080 1840 0 0 {name=MPs L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3080 2080 0 0 {name=MNsh L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {trk rise, holds trk up against
MNsc until the strobe} 3040 1740 0 0 0.2 0.2 {}
T {holds trk low between windows} 3040 2148 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 2080 0 0 {name=MNsc L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 2080 0 0 {name=l83 sig_type=std_logic lab=h}
T {cut device on h, ends trk with
pcap} 3260 2148 0 0 0.2 0.2 {}
C {lab_wire.sym} 2920 1960 0 0 {name=l84 sig_type=std_logic lab=qs}
C {devices/capa.sym} 2970 1990 0 0 {name=Cw29 m=1 value=1f}
C {lab_pin.sym} 2970 2020 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1780 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 2140 0 0 {name=l87 sig_type=std_logic lab=vss}
