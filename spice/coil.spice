* differential coil, pi model: 7.5 nH between tank_p and tank_n, q 11 at 4 GHz, centre tap on tail
* a passive outside every drawn cell, so plain l, r and c are used

.subckt coil tank_p tank_n tail vss

* two coupled halves, 2.5 nH each with k 0.5 gives 2(l + m) = 7.5 nH differential
l1 tank_p mid_p 2.5n
l2 tail_n tank_n 2.5n
k12 l1 l2 0.5

* series loss, 9.63 ohm in all, solved so that the differential impedance of this model,
* substrate and winding capacitance included, has im/re = 11 at 4 GHz
r1 mid_p tail 4.815
r2 tail tail_n 4.815

* oxide to substrate at each end, estimated for three turns of about 230 um mean diameter
* and 10 um width on the top metal: about twice the metal area of the former two-turn
* 2.5 nH octagon, so twice its 25 ff less some fringe, over half its substrate resistance
csub_p tank_p sub_p 45f
rsub_p sub_p vss 220
csub_n tank_n sub_n 45f
rsub_n sub_n vss 220

* turn-to-turn capacitance across the winding, estimated from two gaps along the mean
* perimeter against one for the former coil
cwind tank_p tank_n 13f

.ends coil
