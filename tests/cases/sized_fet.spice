* a transistor in the kit's form, with its bins inside and a resistor that is not one
.subckt nfet d g s b mult=1
+
.param l = 1 w = 1 nf = 1 ad = 0 nrd = {0.14/w}
+ swx_vth = {sw_vth0_nfet+sw_mm_vth0_nfet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ swx_nrds = {89.1*nf/w+443.5}

Mnfet d g s b nmodel l = {l} w = {w} ad = {ad} nrd = {nrd} nf = {nf}
* + a comment inside the element
+ delvto = {swx_vth*(0.008*8/l+0.992)}

.model nmodel.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7 wmax = 1E-6
* a comment inside the card
+ version = 4.5 rsh = {swx_nrds} vth0 = 0.5
+ wint = {2.1859E-8+sw_vth0_nfet}
.model nmodel.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6 wmax = 3E-6
+ version = 4.5 rsh = {swx_nrds} vth0 = 0.6
+ wint = 0
.ends nfet

.subckt res r0 r1 mult=1
.param w = 1 l = 1
r0 r0 r1 {100*l/w}
.ends res
