input capacitance of ref_rx, pulse_gen and sampler

.param trkv=0 refv=0
vsup vdd 0 {vdd}
vtrk trk 0 {trkv}
vp tank_p 0 dc 0.6 ac 1
vn tank_n 0 dc 0.6
rck ck_n 0 1k
xsmp tank_p tank_n trk trk ck_n vs_p vs_n pol vdd 0 sampler
cvsp vs_p 0 5f
cvsn vs_n 0 5f

vrc refc 0 dc {refv} ac 1
ren vdd inj_en 1k
xpg refc inj_en inj_g trk_pg pcap_pg vdd 0 pulse_gen

vref ref 0 dc {refv} ac 1
xrx ref refc_rx vdd 0 ref_rx

.control
set num_threads=1
optran 1 1 1 0 1n 0
foreach level 0 1
  alterparam trkv = $level*1.8
  alterparam refv = $level*1.8
  reset
  ac lin 1 4e9 4e9
  let ctank = -imag(i(vp))/(2*pi*4e9)*1e15
  let crefc = -imag(i(vrc))/(2*pi*4e9)*1e15
  let cref = -imag(i(vref))/(2*pi*4e9)*1e15
  echo "level $level tank_ff $&ctank refc_ff $&crefc ref_ff $&cref"
end
.endc
.end
