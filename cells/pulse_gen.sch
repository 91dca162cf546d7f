v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=refc}
C {ipin.sym} -300 60 0 0 {name=p2 lab=inj_en}
C {opin.sym} -300 120 0 0 {name=p3 lab=inj_g}
C {opin.sym} -300 180 0 0 {name=p4 lab=trk}
C {opin.sym} -300 360 0 0 {name=p7 lab=pcap}
C {iopin.sym} -300 240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNch1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tap1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=refc}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {small load on refc} 30 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPch1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=refc}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=tap1}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {p 2.5x n for equal edges} 330 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNch2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=tap2}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=tap1}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {delay chain, tapered to the taps} 630 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPch2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=tap1}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=tap2}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {p 2.66667x n} 930 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNch3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=tap3}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=tap2}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {delay chain, tapered to the taps} 1230 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPch3 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=tap2}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=tap3}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {p 2.5x n for equal edges} 1530 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNch4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=tap4}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=tap3}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {delay chain, tapered to the taps} 1830 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPch4 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=tap3}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=tap4}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {p 2.5x n for equal edges} 2130 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNch5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=tap5}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=tap4}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {delay chain, tapered to the taps} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MPch5 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=tap4}
C {lab_pin.sym} 320 330 0 0 {name=l39 lab=tap5}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=vdd}
T {p 2.5x n for equal edges} 330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNch6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=tap6}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=tap5}
C {lab_pin.sym} 620 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=vss}
T {delay chain, tapered to the taps} 630 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MPch6 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=tap5}
C {lab_pin.sym} 920 330 0 0 {name=l47 lab=tap6}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=vdd}
T {p 2.5x n for equal edges} 930 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNch7 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=tap7}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=tap6}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=vss}
T {delay chain, tapered to the taps} 1230 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MPch7 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=tap6}
C {lab_pin.sym} 1520 330 0 0 {name=l55 lab=tap7}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=vdd}
T {p 2.5x n for equal edges} 1530 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MNch8 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l57 lab=tap8}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=tap7}
C {lab_pin.sym} 1820 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l60 lab=vss}
T {delay chain, tapered to the taps} 1830 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=MPch8 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=tap7}
C {lab_pin.sym} 2120 330 0 0 {name=l63 lab=tap8}
C {lab_pin.sym} 2120 300 0 0 {name=l64 lab=vdd}
T {p 2.5x n for equal edges} 2130 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNen L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=en_b}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=inj_en}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {static, minimum size} 30 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPen L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=inj_en}
C {lab_pin.sym} 320 630 0 0 {name=l71 lab=en_b}
C {lab_pin.sym} 320 600 0 0 {name=l72 lab=vdd}
T {static, minimum size} 330 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNa1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l73 lab=a}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=tap7}
C {lab_pin.sym} 620 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l76 lab=vss}
T {starts inj_g} 630 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPa1 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l78 lab=tap7}
C {lab_pin.sym} 920 630 0 0 {name=l79 lab=a}
C {lab_pin.sym} 920 600 0 0 {name=l80 lab=vdd}
T {p 2.5x n for equal edges} 930 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNc1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l81 lab=c1}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=tap8}
C {lab_pin.sym} 1220 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l84 lab=vss}
T {ends the pull-up pulse} 1230 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPc1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=tap8}
C {lab_pin.sym} 1520 630 0 0 {name=l87 lab=c1}
C {lab_pin.sym} 1520 600 0 0 {name=l88 lab=vdd}
T {p 2.5x n for equal edges} 1530 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNc2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l89 lab=c}
C {lab_pin.sym} 1780 600 0 0 {name=l90 lab=c1}
C {lab_pin.sym} 1820 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l92 lab=vss}
T {drives the next gate} 1830 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MPc2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2080 600 0 0 {name=l94 lab=c1}
C {lab_pin.sym} 2120 630 0 0 {name=l95 lab=c}
C {lab_pin.sym} 2120 600 0 0 {name=l96 lab=vdd}
T {p 2.5x n for equal edges} 2130 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNg1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=c_b}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=c}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
T {inj_en gates the pull-up pulse} 30 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MNg2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l101 lab=c_b}
C {lab_pin.sym} 280 900 0 0 {name=l102 lab=en_b}
C {lab_pin.sym} 320 930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l104 lab=vss}
T {parallel pull-down} 330 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MPg1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l105 lab=g_m}
C {lab_pin.sym} 580 900 0 0 {name=l106 lab=c}
C {lab_pin.sym} 620 930 0 0 {name=l107 lab=c_b}
C {lab_pin.sym} 620 900 0 0 {name=l108 lab=vdd}
T {series pair, twice the width} 630 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MPg2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 880 900 0 0 {name=l110 lab=en_b}
C {lab_pin.sym} 920 930 0 0 {name=l111 lab=g_m}
C {lab_pin.sym} 920 900 0 0 {name=l112 lab=vdd}
T {series pair, twice the width} 930 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNp1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l113 lab=pg}
C {lab_pin.sym} 1180 900 0 0 {name=l114 lab=c_b}
C {lab_pin.sym} 1220 930 0 0 {name=l115 lab=p_s}
C {lab_pin.sym} 1220 900 0 0 {name=l116 lab=vss}
T {pull-up pulse, wider than inj_g} 1230 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MNp2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l117 lab=p_s}
C {lab_pin.sym} 1480 900 0 0 {name=l118 lab=a}
C {lab_pin.sym} 1520 930 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l120 lab=vss}
T {series pair, twice the width} 1530 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MPp1 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1780 900 0 0 {name=l122 lab=c_b}
C {lab_pin.sym} 1820 930 0 0 {name=l123 lab=pg}
C {lab_pin.sym} 1820 900 0 0 {name=l124 lab=vdd}
T {parallel pull-up} 1830 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MPp2 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 2080 900 0 0 {name=l126 lab=a}
C {lab_pin.sym} 2120 930 0 0 {name=l127 lab=pg}
C {lab_pin.sym} 2120 900 0 0 {name=l128 lab=vdd}
T {parallel pull-up} 2130 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNb1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=b1}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=tap8}
C {lab_pin.sym} 20 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=vss}
T {sets the inj_g width} 30 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MPb1 L=0.15 W=12.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=l134 lab=tap8}
C {lab_pin.sym} 320 1230 0 0 {name=l135 lab=b1}
C {lab_pin.sym} 320 1200 0 0 {name=l136 lab=vdd}
T {p 2.5x n for equal edges} 330 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNb2 L=0.15 W=8.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l137 lab=b}
C {lab_pin.sym} 580 1200 0 0 {name=l138 lab=b1}
C {lab_pin.sym} 620 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l140 lab=vss}
T {drives the next gate} 630 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MPb2 L=0.15 W=21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l142 lab=b1}
C {lab_pin.sym} 920 1230 0 0 {name=l143 lab=b}
C {lab_pin.sym} 920 1200 0 0 {name=l144 lab=vdd}
T {p 2.47059x n} 930 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MPi L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l146 lab=pg}
C {lab_pin.sym} 1220 1230 0 0 {name=l147 lab=inj_g}
C {lab_pin.sym} 1220 1200 0 0 {name=l148 lab=vdd}
T {the cut device outruns the pull-up} 1230 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MNih L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l149 lab=inj_g}
C {lab_pin.sym} 1480 1200 0 0 {name=l150 lab=pg}
C {lab_pin.sym} 1520 1230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l152 lab=vss}
T {holds the output low between pulses} 1530 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MNic L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l153 lab=inj_g}
C {lab_pin.sym} 1780 1200 0 0 {name=l154 lab=b}
C {lab_pin.sym} 1820 1230 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l156 lab=vss}
T {cut device, outruns the pull-up} 1830 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MNe1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l157 lab=e_b1}
C {lab_pin.sym} 2080 1200 0 0 {name=l158 lab=tap8}
C {lab_pin.sym} 2120 1230 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2120 1200 0 0 {name=l160 lab=vss}
T {ends the trk pull-up pulse} 2130 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPe1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l162 lab=tap8}
C {lab_pin.sym} 20 1530 0 0 {name=l163 lab=e_b1}
C {lab_pin.sym} 20 1500 0 0 {name=l164 lab=vdd}
T {p 2.5x n for equal edges} 30 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MNe2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l165 lab=e_b2}
C {lab_pin.sym} 280 1500 0 0 {name=l166 lab=e_b1}
C {lab_pin.sym} 320 1530 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 320 1500 0 0 {name=l168 lab=vss}
T {taper stage} 330 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MPe2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 580 1500 0 0 {name=l170 lab=e_b1}
C {lab_pin.sym} 620 1530 0 0 {name=l171 lab=e_b2}
C {lab_pin.sym} 620 1500 0 0 {name=l172 lab=vdd}
T {p 2.5x n for equal edges} 630 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MNe3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l173 lab=e_b}
C {lab_pin.sym} 880 1500 0 0 {name=l174 lab=e_b2}
C {lab_pin.sym} 920 1530 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 920 1500 0 0 {name=l176 lab=vss}
T {drives the next gate} 930 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPe3 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1180 1500 0 0 {name=l178 lab=e_b2}
C {lab_pin.sym} 1220 1530 0 0 {name=l179 lab=e_b}
C {lab_pin.sym} 1220 1500 0 0 {name=l180 lab=vdd}
T {p 2.5x n for equal edges} 1230 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MNq1 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l181 lab=qg}
C {lab_pin.sym} 1480 1500 0 0 {name=l182 lab=e_b}
C {lab_pin.sym} 1520 1530 0 0 {name=l183 lab=q_s}
C {lab_pin.sym} 1520 1500 0 0 {name=l184 lab=vss}
T {pcap pull-up pulse} 1530 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MNq2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l185 lab=q_s}
C {lab_pin.sym} 1780 1500 0 0 {name=l186 lab=tap6}
C {lab_pin.sym} 1820 1530 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1820 1500 0 0 {name=l188 lab=vss}
T {series pair, twice the width} 1830 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1500 0 0 {name=MPq1 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 2080 1500 0 0 {name=l190 lab=e_b}
C {lab_pin.sym} 2120 1530 0 0 {name=l191 lab=qg}
C {lab_pin.sym} 2120 1500 0 0 {name=l192 lab=vdd}
T {parallel pull-up} 2130 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPq2 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l194 lab=tap6}
C {lab_pin.sym} 20 1830 0 0 {name=l195 lab=qg}
C {lab_pin.sym} 20 1800 0 0 {name=l196 lab=vdd}
T {parallel pull-up} 30 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=MNh1 L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l197 lab=h1}
C {lab_pin.sym} 280 1800 0 0 {name=l198 lab=tap7}
C {lab_pin.sym} 320 1830 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 320 1800 0 0 {name=l200 lab=vss}
T {trk and pcap fall about 30 ps after the inj_g centre} 330 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MPh1 L=0.15 W=4.80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 580 1800 0 0 {name=l202 lab=tap7}
C {lab_pin.sym} 620 1830 0 0 {name=l203 lab=h1}
C {lab_pin.sym} 620 1800 0 0 {name=l204 lab=vdd}
T {starved, trims the trk fall, 0.1 um moves the offset about 0.8 ps} 630 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MNh2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l205 lab=h2}
C {lab_pin.sym} 880 1800 0 0 {name=l206 lab=h1}
C {lab_pin.sym} 920 1830 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 920 1800 0 0 {name=l208 lab=vss}
T {taper stage} 930 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MPh2 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l210 lab=h1}
C {lab_pin.sym} 1220 1830 0 0 {name=l211 lab=h2}
C {lab_pin.sym} 1220 1800 0 0 {name=l212 lab=vdd}
T {p 2.5x n for equal edges} 1230 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=MNh3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l213 lab=h}
C {lab_pin.sym} 1480 1800 0 0 {name=l214 lab=h2}
C {lab_pin.sym} 1520 1830 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1520 1800 0 0 {name=l216 lab=vss}
T {drives the next gate} 1530 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1800 0 0 {name=MPh3 L=0.15 W=7.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1780 1800 0 0 {name=l218 lab=h2}
C {lab_pin.sym} 1820 1830 0 0 {name=l219 lab=h}
C {lab_pin.sym} 1820 1800 0 0 {name=l220 lab=vdd}
T {slow h rise, places the strobe for the small switch's lead} 1830 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1800 0 0 {name=MPt L=0.15 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 2080 1800 0 0 {name=l222 lab=qg}
C {lab_pin.sym} 2120 1830 0 0 {name=l223 lab=pcap}
C {lab_pin.sym} 2120 1800 0 0 {name=l224 lab=vdd}
T {pcap rise, fights MNtc so pcap ends with trk} 2130 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MNth L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l225 lab=pcap}
C {lab_pin.sym} -20 2100 0 0 {name=l226 lab=qg}
C {lab_pin.sym} 20 2130 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l228 lab=vss}
T {holds the output low between pulses} 30 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2100 0 0 {name=MNtc L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l229 lab=pcap}
C {lab_pin.sym} 280 2100 0 0 {name=l230 lab=h}
C {lab_pin.sym} 320 2130 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 320 2100 0 0 {name=l232 lab=vss}
T {cut device on h, sized so pcap ends with trk} 330 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=MNs0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=lMNs0d lab=s0}
C {lab_pin.sym} 580 2100 0 0 {name=lMNs0g lab=tap6}
C {lab_pin.sym} 620 2130 0 0 {name=lMNs0s lab=vss}
C {lab_pin.sym} 620 2100 0 0 {name=lMNs0b lab=vss}
T {trk start, light on tap6} 630 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2100 0 0 {name=MPs0 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=lMPs0d lab=vdd}
C {lab_pin.sym} 880 2100 0 0 {name=lMPs0g lab=tap6}
C {lab_pin.sym} 920 2130 0 0 {name=lMPs0s lab=s0}
C {lab_pin.sym} 920 2100 0 0 {name=lMPs0b lab=vdd}
T {p 2.5x n for equal edges} 930 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MNs1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=lMNs1d lab=s1}
C {lab_pin.sym} 1180 2100 0 0 {name=lMNs1g lab=s0}
C {lab_pin.sym} 1220 2130 0 0 {name=lMNs1s lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=lMNs1b lab=vss}
T {light, so the trk start comes later} 1230 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2100 0 0 {name=MPs1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 0 {name=lMPs1d lab=vdd}
C {lab_pin.sym} 1480 2100 0 0 {name=lMPs1g lab=s0}
C {lab_pin.sym} 1520 2130 0 0 {name=lMPs1s lab=s1}
C {lab_pin.sym} 1520 2100 0 0 {name=lMPs1b lab=vdd}
T {p 2.5x n for equal edges} 1530 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2100 0 0 {name=MNr1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 0 {name=lMNr1d lab=qs}
C {lab_pin.sym} 1780 2100 0 0 {name=lMNr1g lab=e_b}
C {lab_pin.sym} 1820 2130 0 0 {name=lMNr1s lab=qs_s}
C {lab_pin.sym} 1820 2100 0 0 {name=lMNr1b lab=vss}
T {narrow series pair, delays the trk start} 1830 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2100 0 0 {name=MNr2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2070 0 0 {name=lMNr2d lab=qs_s}
C {lab_pin.sym} 2080 2100 0 0 {name=lMNr2g lab=s1}
C {lab_pin.sym} 2120 2130 0 0 {name=lMNr2s lab=vss}
C {lab_pin.sym} 2120 2100 0 0 {name=lMNr2b lab=vss}
T {narrow series pair, s1 starts trk} 2130 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2250 0 0 {name=MPr1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2220 0 0 {name=lMPr1d lab=vdd}
C {lab_pin.sym} -20 2250 0 0 {name=lMPr1g lab=e_b}
C {lab_pin.sym} 20 2280 0 0 {name=lMPr1s lab=qs}
C {lab_pin.sym} 20 2250 0 0 {name=lMPr1b lab=vdd}
T {resets qs once e_b falls} 30 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2250 0 0 {name=MPr2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2220 0 0 {name=lMPr2d lab=vdd}
C {lab_pin.sym} 280 2250 0 0 {name=lMPr2g lab=s1}
C {lab_pin.sym} 320 2280 0 0 {name=lMPr2s lab=qs}
C {lab_pin.sym} 320 2250 0 0 {name=lMPr2b lab=vdd}
T {minimum pull-up, e_b resets qs first} 330 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2250 0 0 {name=MPs L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2220 0 0 {name=lMPsd lab=vdd}
C {lab_pin.sym} 580 2250 0 0 {name=lMPsg lab=qs}
C {lab_pin.sym} 620 2280 0 0 {name=lMPss lab=trk}
C {lab_pin.sym} 620 2250 0 0 {name=lMPsb lab=vdd}
T {trk rise, holds trk up against MNsc until the strobe} 630 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2250 0 0 {name=MNsh L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2220 0 0 {name=lMNshd lab=trk}
C {lab_pin.sym} 880 2250 0 0 {name=lMNshg lab=qs}
C {lab_pin.sym} 920 2280 0 0 {name=lMNshs lab=vss}
C {lab_pin.sym} 920 2250 0 0 {name=lMNshb lab=vss}
T {holds trk low between windows} 930 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2250 0 0 {name=MNsc L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2220 0 0 {name=lMNscd lab=trk}
C {lab_pin.sym} 1180 2250 0 0 {name=lMNscg lab=h}
C {lab_pin.sym} 1220 2280 0 0 {name=lMNscs lab=vss}
C {lab_pin.sym} 1220 2250 0 0 {name=lMNscb lab=vss}
T {cut device on h, ends trk with pcap} 1230 2190 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2430 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 0 2400 0 0 {name=lw1a lab=tap1}
C {lab_pin.sym} 0 2460 0 0 {name=lw1b lab=vss}
C {devices/capa.sym} 120 2430 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 120 2400 0 0 {name=lw2a lab=tap2}
C {lab_pin.sym} 120 2460 0 0 {name=lw2b lab=vss}
C {devices/capa.sym} 240 2430 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 240 2400 0 0 {name=lw3a lab=tap3}
C {lab_pin.sym} 240 2460 0 0 {name=lw3b lab=vss}
C {devices/capa.sym} 360 2430 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 360 2400 0 0 {name=lw4a lab=tap4}
C {lab_pin.sym} 360 2460 0 0 {name=lw4b lab=vss}
C {devices/capa.sym} 480 2430 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 480 2400 0 0 {name=lw5a lab=tap5}
C {lab_pin.sym} 480 2460 0 0 {name=lw5b lab=vss}
C {devices/capa.sym} 600 2430 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} 600 2400 0 0 {name=lw6a lab=tap6}
C {lab_pin.sym} 600 2460 0 0 {name=lw6b lab=vss}
C {devices/capa.sym} 720 2430 0 0 {name=Cw7 m=1 value=1f}
C {lab_pin.sym} 720 2400 0 0 {name=lw7a lab=tap7}
C {lab_pin.sym} 720 2460 0 0 {name=lw7b lab=vss}
C {devices/capa.sym} 840 2430 0 0 {name=Cw8 m=1 value=1f}
C {lab_pin.sym} 840 2400 0 0 {name=lw8a lab=tap8}
C {lab_pin.sym} 840 2460 0 0 {name=lw8b lab=vss}
C {devices/capa.sym} 960 2430 0 0 {name=Cw9 m=1 value=1f}
C {lab_pin.sym} 960 2400 0 0 {name=lw9a lab=en_b}
C {lab_pin.sym} 960 2460 0 0 {name=lw9b lab=vss}
C {devices/capa.sym} 1080 2430 0 0 {name=Cw10 m=1 value=1f}
C {lab_pin.sym} 1080 2400 0 0 {name=lw10a lab=a}
C {lab_pin.sym} 1080 2460 0 0 {name=lw10b lab=vss}
C {devices/capa.sym} 0 2580 0 0 {name=Cw11 m=1 value=1f}
C {lab_pin.sym} 0 2550 0 0 {name=lw11a lab=c1}
C {lab_pin.sym} 0 2610 0 0 {name=lw11b lab=vss}
C {devices/capa.sym} 120 2580 0 0 {name=Cw12 m=1 value=1f}
C {lab_pin.sym} 120 2550 0 0 {name=lw12a lab=c}
C {lab_pin.sym} 120 2610 0 0 {name=lw12b lab=vss}
C {devices/capa.sym} 240 2580 0 0 {name=Cw13 m=1 value=1f}
C {lab_pin.sym} 240 2550 0 0 {name=lw13a lab=c_b}
C {lab_pin.sym} 240 2610 0 0 {name=lw13b lab=vss}
C {devices/capa.sym} 360 2580 0 0 {name=Cw14 m=1 value=1f}
C {lab_pin.sym} 360 2550 0 0 {name=lw14a lab=g_m}
C {lab_pin.sym} 360 2610 0 0 {name=lw14b lab=vss}
C {devices/capa.sym} 480 2580 0 0 {name=Cw15 m=1 value=1f}
C {lab_pin.sym} 480 2550 0 0 {name=lw15a lab=pg}
C {lab_pin.sym} 480 2610 0 0 {name=lw15b lab=vss}
C {devices/capa.sym} 600 2580 0 0 {name=Cw16 m=1 value=1f}
C {lab_pin.sym} 600 2550 0 0 {name=lw16a lab=p_s}
C {lab_pin.sym} 600 2610 0 0 {name=lw16b lab=vss}
C {devices/capa.sym} 720 2580 0 0 {name=Cw17 m=1 value=1f}
C {lab_pin.sym} 720 2550 0 0 {name=lw17a lab=b1}
C {lab_pin.sym} 720 2610 0 0 {name=lw17b lab=vss}
C {devices/capa.sym} 840 2580 0 0 {name=Cw18 m=1 value=1f}
C {lab_pin.sym} 840 2550 0 0 {name=lw18a lab=b}
C {lab_pin.sym} 840 2610 0 0 {name=lw18b lab=vss}
C {devices/capa.sym} 960 2580 0 0 {name=Cw19 m=1 value=1f}
C {lab_pin.sym} 960 2550 0 0 {name=lw19a lab=e_b1}
C {lab_pin.sym} 960 2610 0 0 {name=lw19b lab=vss}
C {devices/capa.sym} 1080 2580 0 0 {name=Cw20 m=1 value=1f}
C {lab_pin.sym} 1080 2550 0 0 {name=lw20a lab=e_b2}
C {lab_pin.sym} 1080 2610 0 0 {name=lw20b lab=vss}
C {devices/capa.sym} 0 2730 0 0 {name=Cw21 m=1 value=1f}
C {lab_pin.sym} 0 2700 0 0 {name=lw21a lab=e_b}
C {lab_pin.sym} 0 2760 0 0 {name=lw21b lab=vss}
C {devices/capa.sym} 120 2730 0 0 {name=Cw22 m=1 value=1f}
C {lab_pin.sym} 120 2700 0 0 {name=lw22a lab=qg}
C {lab_pin.sym} 120 2760 0 0 {name=lw22b lab=vss}
C {devices/capa.sym} 240 2730 0 0 {name=Cw23 m=1 value=1f}
C {lab_pin.sym} 240 2700 0 0 {name=lw23a lab=q_s}
C {lab_pin.sym} 240 2760 0 0 {name=lw23b lab=vss}
C {devices/capa.sym} 360 2730 0 0 {name=Cw24 m=1 value=1f}
C {lab_pin.sym} 360 2700 0 0 {name=lw24a lab=h1}
C {lab_pin.sym} 360 2760 0 0 {name=lw24b lab=vss}
C {devices/capa.sym} 480 2730 0 0 {name=Cw25 m=1 value=1f}
C {lab_pin.sym} 480 2700 0 0 {name=lw25a lab=h2}
C {lab_pin.sym} 480 2760 0 0 {name=lw25b lab=vss}
C {devices/capa.sym} 600 2730 0 0 {name=Cw26 m=1 value=1f}
C {lab_pin.sym} 600 2700 0 0 {name=lw26a lab=h}
C {lab_pin.sym} 600 2760 0 0 {name=lw26b lab=vss}
T {estimated wire loads, 1 ff on each inner net} 0 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 2880 0 0 {name=Cw27 m=1 value=1f}
C {lab_pin.sym} 720 2850 0 0 {name=lwCw27a lab=s0}
C {lab_pin.sym} 720 2910 0 0 {name=lwCw27b lab=vss}
C {devices/capa.sym} 840 2880 0 0 {name=Cw28 m=1 value=1f}
C {lab_pin.sym} 840 2850 0 0 {name=lwCw28a lab=s1}
C {lab_pin.sym} 840 2910 0 0 {name=lwCw28b lab=vss}
C {devices/capa.sym} 960 2880 0 0 {name=Cw29 m=1 value=1f}
C {lab_pin.sym} 960 2850 0 0 {name=lwCw29a lab=qs}
C {lab_pin.sym} 960 2910 0 0 {name=lwCw29b lab=vss}
C {devices/capa.sym} 1080 2880 0 0 {name=Cw30 m=1 value=1f}
C {lab_pin.sym} 1080 2850 0 0 {name=lwCw30a lab=qs_s}
C {lab_pin.sym} 1080 2910 0 0 {name=lwCw30b lab=vss}
