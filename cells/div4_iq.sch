v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 20 40 0 0 {name=p1 lab=clk}
C {opin.sym} 20 80 0 0 {name=p2 lab=fb_i}
C {opin.sym} 20 120 0 0 {name=p3 lab=fb_q}
C {iopin.sym} 20 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} 20 200 0 0 {name=p5 lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 200 200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 110 190 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 110 210 0 0 {name=l2 lab=d_i}
C {lab_pin.sym} 290 190 0 0 {name=l3 lab=fb_i}
T {johnson counter, all four states valid} 230 140 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 500 200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 190 0 0 {name=l4 lab=clk}
C {lab_pin.sym} 410 210 0 0 {name=l5 lab=fb_i}
C {lab_pin.sym} 590 190 0 0 {name=l6 lab=fb_q}
T {fb_q one clk period after fb_i} 530 140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 200 0 0 {name=l7 lab=fb_q}
C {lab_pin.sym} 840 200 0 0 {name=l8 lab=d_i}
T {johnson feedback, one gate load} 830 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 510 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 0 480 0 0 {name=lw1a lab=d_i}
C {lab_pin.sym} 0 540 0 0 {name=lw1b lab=vss}
T {estimated wire loads, 1 ff on each inner net} 0 420 0 0 0.2 0.2 {}
