* differential coil, pi model: 2.5 nH between tank_p and tank_n, q 11 at 4 GHz, centre tap on tail
* a passive outside every drawn cell, so plain l, r and c are used

.subckt coil tank_p tank_n tail vss

* two coupled halves, 0.833 nH each with k 0.5 gives 2(l + m) = 2.5 nH differential
l1 tank_p mid_p 0.833n
l2 tail_n tank_n 0.833n
k12 l1 l2 0.5

* series loss, 5.24 ohm in all, so that with the substrate paths the coil's q is 11 at 4 GHz
r1 mid_p tail 2.62
r2 tail tail_n 2.62

* oxide to substrate at each end of a ~200 um octagon on the top metal, estimated
csub_p tank_p sub_p 25f
rsub_p sub_p vss 400
csub_n tank_n sub_n 25f
rsub_n sub_n vss 400

* turn-to-turn capacitance across the winding, estimated
cwind tank_p tank_n 5f

.ends coil
