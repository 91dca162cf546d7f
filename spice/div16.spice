.subckt div16 ck fb_i fb_q vdd vss
x1 ck ck2 vdd vss tspc_div2
x2 ck2 ck4 vdd vss tspc_div2
x3 ck4 fb_i fb_q vdd vss div4_iq

* estimated wire loads
cw1 ck vss 2f
cw2 ck2 vss 1.5f
cw3 ck4 vss 2f
cw4 fb_i vss 3f
cw5 fb_q vss 3f
.ends
