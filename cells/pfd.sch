v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 20 40 0 0 {name=p1 lab=ref}
C {ipin.sym} 20 80 0 0 {name=p2 lab=fb}
C {opin.sym} 20 120 0 0 {name=p3 lab=up}
C {opin.sym} 20 160 0 0 {name=p4 lab=upb}
C {opin.sym} 20 200 0 0 {name=p5 lab=dn}
C {opin.sym} 20 240 0 0 {name=p6 lab=dnb}
C {iopin.sym} 20 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} 20 320 0 0 {name=p8 lab=vss}
C {sky130_stdcells/dfrtp_1.sym} 200 200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 110 180 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 110 200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 110 220 0 0 {name=l3 lab=rst_b}
C {lab_pin.sym} 290 180 0 0 {name=l4 lab=q_up}
T {up flip-flop} 230 140 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 500 200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 180 0 0 {name=l5 lab=fb}
C {lab_pin.sym} 410 200 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 410 220 0 0 {name=l7 lab=rst_b}
C {lab_pin.sym} 590 180 0 0 {name=l8 lab=q_dn}
T {down flip-flop} 530 140 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 800 200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 740 180 0 0 {name=l9 lab=q_up}
C {lab_pin.sym} 740 220 0 0 {name=l10 lab=q_dn}
C {lab_pin.sym} 860 200 0 0 {name=l11 lab=both_b}
T {light load on q} 830 140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 200 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1060 200 0 0 {name=l12 lab=both_b}
C {lab_pin.sym} 1140 200 0 0 {name=l13 lab=delay}
T {four stages hold rst_b low past the flip-flop minimum pulse} 1130 140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1400 200 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 200 0 0 {name=l14 lab=delay}
C {lab_pin.sym} 1440 200 0 0 {name=l15 lab=delay_b}
T {reset delay stage} 1430 140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1700 200 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1660 200 0 0 {name=l16 lab=delay_b}
C {lab_pin.sym} 1740 200 0 0 {name=l17 lab=delay_c}
T {reset delay stage} 1730 140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 450 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 450 0 0 {name=l18 lab=delay_c}
C {lab_pin.sym} 240 450 0 0 {name=l19 lab=rst_b}
T {drives both reset_b pins} 230 390 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 500 450 0 0 {name=xup1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 450 0 0 {name=l20 lab=q_up}
C {lab_pin.sym} 540 450 0 0 {name=l21 lab=up_a}
T {small, light load on q} 530 390 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 800 450 0 0 {name=xup2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 450 0 0 {name=l22 lab=up_a}
C {lab_pin.sym} 840 450 0 0 {name=l23 lab=up}
T {drives two pump switch gates} 830 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=Mup1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 420 0 0 {name=l24 lab=up_c}
C {lab_pin.sym} 1080 450 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1120 480 0 0 {name=l26 lab=q_up}
C {lab_pin.sym} 1120 450 0 0 {name=l27 lab=vss}
T {always-on gate stands in for one inverter delay} 1130 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 450 0 0 {name=Mup2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 480 0 0 {name=l28 lab=up_c}
C {lab_pin.sym} 1380 450 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1420 420 0 0 {name=l30 lab=q_up}
C {lab_pin.sym} 1420 450 0 0 {name=l31 lab=vdd}
T {pmos half of the pass gate} 1430 390 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1700 450 0 0 {name=xup3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1660 450 0 0 {name=l32 lab=up_c}
C {lab_pin.sym} 1740 450 0 0 {name=l33 lab=upb}
T {same drive as the true output} 1730 390 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 700 0 0 {name=xdn1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 700 0 0 {name=l34 lab=q_dn}
C {lab_pin.sym} 240 700 0 0 {name=l35 lab=dn_a}
T {small, light load on q} 230 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 500 700 0 0 {name=xdn2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 700 0 0 {name=l36 lab=dn_a}
C {lab_pin.sym} 540 700 0 0 {name=l37 lab=dn}
T {drives two pump switch gates} 530 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=Mdn1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l38 lab=dn_c}
C {lab_pin.sym} 780 700 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 820 730 0 0 {name=l40 lab=q_dn}
C {lab_pin.sym} 820 700 0 0 {name=l41 lab=vss}
T {always-on gate stands in for one inverter delay} 830 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=Mdn2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 730 0 0 {name=l42 lab=dn_c}
C {lab_pin.sym} 1080 700 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1120 670 0 0 {name=l44 lab=q_dn}
C {lab_pin.sym} 1120 700 0 0 {name=l45 lab=vdd}
T {pmos half of the pass gate} 1130 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1400 700 0 0 {name=xdn3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 700 0 0 {name=l46 lab=dn_c}
C {lab_pin.sym} 1440 700 0 0 {name=l47 lab=dnb}
T {same drive as the true output} 1430 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1030 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 0 1000 0 0 {name=lw1a lab=rst_b}
C {lab_pin.sym} 0 1060 0 0 {name=lw1b lab=vss}
C {devices/capa.sym} 120 1030 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 120 1000 0 0 {name=lw2a lab=q_up}
C {lab_pin.sym} 120 1060 0 0 {name=lw2b lab=vss}
C {devices/capa.sym} 240 1030 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 240 1000 0 0 {name=lw3a lab=q_dn}
C {lab_pin.sym} 240 1060 0 0 {name=lw3b lab=vss}
C {devices/capa.sym} 360 1030 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 360 1000 0 0 {name=lw4a lab=both_b}
C {lab_pin.sym} 360 1060 0 0 {name=lw4b lab=vss}
C {devices/capa.sym} 480 1030 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 480 1000 0 0 {name=lw5a lab=delay}
C {lab_pin.sym} 480 1060 0 0 {name=lw5b lab=vss}
C {devices/capa.sym} 600 1030 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} 600 1000 0 0 {name=lw6a lab=delay_b}
C {lab_pin.sym} 600 1060 0 0 {name=lw6b lab=vss}
C {devices/capa.sym} 720 1030 0 0 {name=Cw7 m=1 value=1f}
C {lab_pin.sym} 720 1000 0 0 {name=lw7a lab=delay_c}
C {lab_pin.sym} 720 1060 0 0 {name=lw7b lab=vss}
C {devices/capa.sym} 840 1030 0 0 {name=Cw8 m=1 value=1f}
C {lab_pin.sym} 840 1000 0 0 {name=lw8a lab=up_a}
C {lab_pin.sym} 840 1060 0 0 {name=lw8b lab=vss}
C {devices/capa.sym} 960 1030 0 0 {name=Cw9 m=1 value=1f}
C {lab_pin.sym} 960 1000 0 0 {name=lw9a lab=up_c}
C {lab_pin.sym} 960 1060 0 0 {name=lw9b lab=vss}
C {devices/capa.sym} 1080 1030 0 0 {name=Cw10 m=1 value=1f}
C {lab_pin.sym} 1080 1000 0 0 {name=lw10a lab=dn_a}
C {lab_pin.sym} 1080 1060 0 0 {name=lw10b lab=vss}
C {devices/capa.sym} 0 1180 0 0 {name=Cw11 m=1 value=1f}
C {lab_pin.sym} 0 1150 0 0 {name=lw11a lab=dn_c}
C {lab_pin.sym} 0 1210 0 0 {name=lw11b lab=vss}
T {estimated wire loads, 1 ff on each inner net} 0 940 0 0 0.2 0.2 {}
