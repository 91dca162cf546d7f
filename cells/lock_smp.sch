v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 20 40 0 0 {name=p1 lab=refc}
C {ipin.sym} 20 80 0 0 {name=p2 lab=fb_q}
C {opin.sym} 20 120 0 0 {name=p3 lab=lock_smp}
C {iopin.sym} 20 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} 20 200 0 0 {name=p5 lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 200 200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 110 190 0 0 {name=l1 lab=refc}
C {lab_pin.sym} 110 210 0 0 {name=l2 lab=fb_q}
C {lab_pin.sym} 290 190 0 0 {name=l3 lab=lock_smp}
T {smallest kit flip-flop, feeds a synchroniser} 230 140 0 0 0.2 0.2 {}
