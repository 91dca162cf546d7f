v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 20 40 0 0 {name=p1 lab=refc}
C {opin.sym} 20 80 0 0 {name=p2 lab=clk_ctrl}
C {iopin.sym} 20 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} 20 160 0 0 {name=p4 lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 200 200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 110 190 0 0 {name=l1 lab=refc}
C {lab_pin.sym} 110 210 0 0 {name=l2 lab=d_1}
C {lab_pin.sym} 290 190 0 0 {name=l3 lab=q_1}
T {johnson counter, all four states valid} 230 140 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 500 200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 190 0 0 {name=l4 lab=refc}
C {lab_pin.sym} 410 210 0 0 {name=l5 lab=q_1}
C {lab_pin.sym} 590 190 0 0 {name=l6 lab=q_2}
T {second johnson stage} 530 140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 200 0 0 {name=l7 lab=q_2}
C {lab_pin.sym} 840 200 0 0 {name=l8 lab=d_1}
T {johnson feedback} 830 140 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_4.sym} 1100 200 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1060 200 0 0 {name=l9 lab=q_1}
C {lab_pin.sym} 1140 200 0 0 {name=l10 lab=clk_ctrl}
T {drives 50 ff of logic clock} 1130 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 510 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 0 480 0 0 {name=lw1a lab=d_1}
C {lab_pin.sym} 0 540 0 0 {name=lw1b lab=vss}
C {devices/capa.sym} 120 510 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 120 480 0 0 {name=lw2a lab=q_1}
C {lab_pin.sym} 120 540 0 0 {name=lw2b lab=vss}
C {devices/capa.sym} 240 510 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 240 480 0 0 {name=lw3a lab=q_2}
C {lab_pin.sym} 240 540 0 0 {name=lw3b lab=vss}
T {estimated wire loads, 1 ff on each inner net} 0 420 0 0 0.2 0.2 {}
