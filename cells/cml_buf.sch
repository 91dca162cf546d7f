v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 20 40 0 0 {name=p1 lab=tank_p}
C {ipin.sym} 20 80 0 0 {name=p2 lab=tank_n}
C {opin.sym} 20 120 0 0 {name=p3 lab=out_p}
C {opin.sym} 20 160 0 0 {name=p4 lab=out_n}
C {ipin.sym} 20 200 0 0 {name=p5 lab=vbn}
C {ipin.sym} 20 240 0 0 {name=p6 lab=en}
C {iopin.sym} 20 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} 20 320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CP model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l1 lab=tank_p}
C {lab_pin.sym} 200 230 0 0 {name=l2 lab=g_p}
T {50 ff, 5x the pair gate} 230 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=CN model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l3 lab=tank_n}
C {lab_pin.sym} 500 230 0 0 {name=l4 lab=g_n}
T {same as cp} 530 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RP W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l5 lab=vb}
C {lab_pin.sym} 800 230 0 0 {name=l6 lab=g_p}
C {lab_pin.sym} 780 200 0 0 {name=l7 lab=vss}
T {bias feed, corner far below 4 ghz} 830 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 200 0 0 {name=RN W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 170 0 0 {name=l8 lab=vb}
C {lab_pin.sym} 1100 230 0 0 {name=l9 lab=g_n}
C {lab_pin.sym} 1080 200 0 0 {name=l10 lab=vss}
T {same as rp} 1130 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=RB1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1400 230 0 0 {name=l12 lab=vb}
C {lab_pin.sym} 1380 200 0 0 {name=l13 lab=vss}
T {input common mode near 1.1 v} 1430 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 200 0 0 {name=RB2 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 170 0 0 {name=l14 lab=vb}
C {lab_pin.sym} 1700 230 0 0 {name=l15 lab=vb_s}
C {lab_pin.sym} 1680 200 0 0 {name=l16 lab=vss}
T {lower leg, 18 ua in the divider} 1730 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=MB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l17 lab=vb_s}
C {lab_pin.sym} 180 450 0 0 {name=l18 lab=en}
C {lab_pin.sym} 220 480 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 220 450 0 0 {name=l20 lab=vss}
T {divider off when disabled} 230 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MR L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 420 0 0 {name=l21 lab=m_in}
C {lab_pin.sym} 480 450 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 520 480 0 0 {name=l23 lab=m_s}
C {lab_pin.sym} 520 450 0 0 {name=l24 lab=vss}
T {20 ua from the bias contract} 530 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MRE L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 420 0 0 {name=l25 lab=m_s}
C {lab_pin.sym} 780 450 0 0 {name=l26 lab=en}
C {lab_pin.sym} 820 480 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820 450 0 0 {name=l28 lab=vss}
T {enable switch, wide for little drop} 830 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 450 0 0 {name=MP1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 480 0 0 {name=l29 lab=m_in}
C {lab_pin.sym} 1080 450 0 0 {name=l30 lab=m_in}
C {lab_pin.sym} 1120 420 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1120 450 0 0 {name=l32 lab=vdd}
T {turns the reference current around} 1130 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 450 0 0 {name=MP2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 480 0 0 {name=l33 lab=vt}
C {lab_pin.sym} 1380 450 0 0 {name=l34 lab=m_in}
C {lab_pin.sym} 1420 420 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1420 450 0 0 {name=l36 lab=vdd}
T {1:1 with mp1} 1430 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 450 0 0 {name=MT0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 420 0 0 {name=l37 lab=vt}
C {lab_pin.sym} 1680 450 0 0 {name=l38 lab=vt}
C {lab_pin.sym} 1720 480 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1720 450 0 0 {name=l40 lab=vss}
T {20 ua diode at l 0.5 like the tails} 1730 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l41 lab=vt}
C {lab_pin.sym} 180 700 0 0 {name=l42 lab=en_b}
C {lab_pin.sym} 220 730 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l44 lab=vss}
T {tails off when disabled} 230 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 700 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 730 0 0 {name=l45 lab=en_b}
C {lab_pin.sym} 480 700 0 0 {name=l46 lab=en}
C {lab_pin.sym} 520 670 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 520 700 0 0 {name=l48 lab=vdd}
T {enable inverter, minimum} 530 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l49 lab=en_b}
C {lab_pin.sym} 780 700 0 0 {name=l50 lab=en}
C {lab_pin.sym} 820 730 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l52 lab=vss}
T {enable inverter, minimum} 830 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=M1P L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 670 0 0 {name=l53 lab=o1_n}
C {lab_pin.sym} 1080 700 0 0 {name=l54 lab=g_p}
C {lab_pin.sym} 1120 730 0 0 {name=l55 lab=t1}
C {lab_pin.sym} 1120 700 0 0 {name=l56 lab=vss}
T {switches 1 ma, 9 ff on the tank} 1130 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=M1N L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l57 lab=o1_p}
C {lab_pin.sym} 1380 700 0 0 {name=l58 lab=g_n}
C {lab_pin.sym} 1420 730 0 0 {name=l59 lab=t1}
C {lab_pin.sym} 1420 700 0 0 {name=l60 lab=vss}
T {same as m1p} 1430 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=MT1 L=0.5 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 670 0 0 {name=l61 lab=t1}
C {lab_pin.sym} 1680 700 0 0 {name=l62 lab=vt}
C {lab_pin.sym} 1720 730 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1720 700 0 0 {name=l64 lab=vss}
T {50x the local diode} 1730 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 950 0 0 {name=R1P W=2.85 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 920 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 200 980 0 0 {name=l66 lab=o1_n}
C {lab_pin.sym} 180 950 0 0 {name=l67 lab=vss}
T {600 ohm, 0.6 v swing at 1 ma} 230 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 950 0 0 {name=R1N W=2.85 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 920 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 500 980 0 0 {name=l69 lab=o1_p}
C {lab_pin.sym} 480 950 0 0 {name=l70 lab=vss}
T {same as r1p} 530 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 950 0 0 {name=M2P L=0.15 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 920 0 0 {name=l71 lab=out_n}
C {lab_pin.sym} 780 950 0 0 {name=l72 lab=o1_p}
C {lab_pin.sym} 820 980 0 0 {name=l73 lab=t2}
C {lab_pin.sym} 820 950 0 0 {name=l74 lab=vss}
T {switches 2.5 ma on 0.6 v of input} 830 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 950 0 0 {name=M2N L=0.15 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 920 0 0 {name=l75 lab=out_p}
C {lab_pin.sym} 1080 950 0 0 {name=l76 lab=o1_n}
C {lab_pin.sym} 1120 980 0 0 {name=l77 lab=t2}
C {lab_pin.sym} 1120 950 0 0 {name=l78 lab=vss}
T {same as m2p} 1130 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 950 0 0 {name=MT2 L=0.5 W=125 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 920 0 0 {name=l79 lab=t2}
C {lab_pin.sym} 1380 950 0 0 {name=l80 lab=vt}
C {lab_pin.sym} 1420 980 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1420 950 0 0 {name=l82 lab=vss}
T {125x the local diode} 1430 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 950 0 0 {name=R2P W=5.73 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 920 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1700 980 0 0 {name=l84 lab=out_n}
C {lab_pin.sym} 1680 950 0 0 {name=l85 lab=vss}
T {240 ohm, pole near 4 ghz with 150 ff} 1730 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=R2N W=5.73 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 200 1230 0 0 {name=l87 lab=out_p}
C {lab_pin.sym} 180 1200 0 0 {name=l88 lab=vss}
T {same as r2p} 230 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1530 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 0 1500 0 0 {name=lw1a lab=g_p}
C {lab_pin.sym} 0 1560 0 0 {name=lw1b lab=vss}
C {devices/capa.sym} 120 1530 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 120 1500 0 0 {name=lw2a lab=g_n}
C {lab_pin.sym} 120 1560 0 0 {name=lw2b lab=vss}
C {devices/capa.sym} 240 1530 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 240 1500 0 0 {name=lw3a lab=vb}
C {lab_pin.sym} 240 1560 0 0 {name=lw3b lab=vss}
C {devices/capa.sym} 360 1530 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 360 1500 0 0 {name=lw4a lab=vb_s}
C {lab_pin.sym} 360 1560 0 0 {name=lw4b lab=vss}
C {devices/capa.sym} 480 1530 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 480 1500 0 0 {name=lw5a lab=m_in}
C {lab_pin.sym} 480 1560 0 0 {name=lw5b lab=vss}
C {devices/capa.sym} 600 1530 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} 600 1500 0 0 {name=lw6a lab=m_s}
C {lab_pin.sym} 600 1560 0 0 {name=lw6b lab=vss}
C {devices/capa.sym} 720 1530 0 0 {name=Cw7 m=1 value=1f}
C {lab_pin.sym} 720 1500 0 0 {name=lw7a lab=vt}
C {lab_pin.sym} 720 1560 0 0 {name=lw7b lab=vss}
C {devices/capa.sym} 840 1530 0 0 {name=Cw8 m=1 value=1f}
C {lab_pin.sym} 840 1500 0 0 {name=lw8a lab=en_b}
C {lab_pin.sym} 840 1560 0 0 {name=lw8b lab=vss}
C {devices/capa.sym} 960 1530 0 0 {name=Cw9 m=1 value=1f}
C {lab_pin.sym} 960 1500 0 0 {name=lw9a lab=o1_n}
C {lab_pin.sym} 960 1560 0 0 {name=lw9b lab=vss}
C {devices/capa.sym} 1080 1530 0 0 {name=Cw10 m=1 value=1f}
C {lab_pin.sym} 1080 1500 0 0 {name=lw10a lab=t1}
C {lab_pin.sym} 1080 1560 0 0 {name=lw10b lab=vss}
C {devices/capa.sym} 0 1680 0 0 {name=Cw11 m=1 value=1f}
C {lab_pin.sym} 0 1650 0 0 {name=lw11a lab=o1_p}
C {lab_pin.sym} 0 1710 0 0 {name=lw11b lab=vss}
C {devices/capa.sym} 120 1680 0 0 {name=Cw12 m=1 value=1f}
C {lab_pin.sym} 120 1650 0 0 {name=lw12a lab=t2}
C {lab_pin.sym} 120 1710 0 0 {name=lw12b lab=vss}
T {estimated wire loads, 1 ff on each inner net} 0 1440 0 0 0.2 0.2 {}
