# tank_tune: tuning network on a single routing channel
# devices below the channel, MIMs above; met2 and met4 drops, met3 tracks

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set stdcells $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
addpath $stdcells
drc off
load tank_tune -force
snap internal

proc i {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x-0.15}] [expr {$y-0.2}] [expr {$x+0.15}] [expr {$y+0.2}]
    rect metal2 [expr {$x-0.15}] [expr {$y-0.2}] [expr {$x+0.15}] [expr {$y+0.2}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc mcon {x y} {
    rect metal1 [expr {$x-0.15}] [expr {$y-0.2}] [expr {$x+0.15}] [expr {$y+0.2}]
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}

# pins: lower ones rise on met2, upper ones fall on met4
set pins {}
proc lopin {net x y} { lappend ::pins [list $net lo $x $y] }
proc hipin {net x y} { lappend ::pins [list $net hi $x $y] }

# place a generated device with its lower left corner at (x, y); returns its center and size
proc place {device name x y args} {
    set params [sky130::sky130_fd_pr__${device}_defaults]
    foreach {key value} $args { dict set params $key $value }
    box values [i $x] [i $y] [i $x] [i $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    select clear
    return [list [expr {($x0+$x1)/400.0}] [expr {($y0+$y1)/400.0}] \
                [expr {($x1-$x0)/200.0}] [expr {($y1-$y0)/200.0}]]
}

# lower row, top edge at y = -1
set cursor 0.0
set gap 0.8
proc lowplace {device name args} {
    global cursor gap
    set size [place $device $name 0 -100 {*}$args]
    lassign $size cx cy width height
    select cell $name
    box values {*}[select bbox]
    move to [i $cursor] [i [expr {-1.0 - $height}]]
    select clear
    set center [list [expr {$cursor + $width/2.0}] [expr {-1.0 - $height/2.0}]]
    set cursor [expr {$cursor + $width + $gap}]
    return $center
}

proc varactor {name gate well} {
    lassign [lowplace cap_var_lvt $name w 4.2 l 0.5 guard 0] x y
    rect nwell [expr {$x-0.915}] [expr {$y-2.75}] [expr {$x+0.915}] [expr {$y+2.75}]
    # the two varactors of a pair share one well, closer than the well spacing
    if {[info exists ::lastwell] && [lindex $::lastwell 0] eq $well && $x - [lindex $::lastwell 1] < 4.0} {
        rect nwell [lindex $::lastwell 1] [expr {$y-2.75}] $x [expr {$y+2.75}]
    }
    set ::lastwell [list $well $x]
    rect metal1 [expr {$x-0.15}] [expr {$y+2.25}] [expr {$x+0.15}] [expr {$y+2.65}]
    via1 $x [expr {$y+2.45}]
    lopin $gate $x [expr {$y+2.45}]
    via1 [expr {$x+0.5}] $y
    lopin $well [expr {$x+0.5}] $y
}

proc resistor {name top bottom length} {
    lassign [lowplace res_high_po_0p35 $name l $length] x y
    set end [expr {$length/2.0 + 1.0}]
    via1 $x [expr {$y+$end}]
    lopin $top $x [expr {$y+$end}]
    via1 $x [expr {$y-$end}]
    rect metal2 [expr {$x-0.15}] [expr {$y-$end-0.2}] [expr {$x+0.8}] [expr {$y-$end+0.2}]
    lopin $bottom [expr {$x+0.7}] [expr {$y-$end}]
}

proc transistor {name a gate b fingers} {
    global gap
    set ::cursor [expr {$::cursor + 0.6}]
    lassign [lowplace nfet_01v8 $name w 4 l 0.15 nf $fingers] x y
    set half [expr {$fingers*0.24}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$x + ($k - $fingers/2.0)*0.48}]
        set ys [expr {$y + (($k % 2) ? -0.6 : 0.6)}]
        via1 $xs $ys
        lopin [expr {($k % 2) ? $b : $a}] $xs $ys
    }
    rect metal1 [expr {$x-$half-0.9}] [expr {$y+2.16}] [expr {$x+$half-0.095}] [expr {$y+2.39}]
    rect metal1 [expr {$x-$half-0.9}] [expr {$y-2.39}] [expr {$x+$half-0.095}] [expr {$y-2.16}]
    rect metal1 [expr {$x-$half-0.5}] [expr {$y-2.39}] [expr {$x-$half-0.3}] [expr {$y+2.39}]
    rect metal1 [expr {$x-$half-0.9}] [expr {$y+2.1}] [expr {$x-$half-0.3}] [expr {$y+2.5}]
    via1 [expr {$x-$half-0.75}] [expr {$y+2.3}]
    lopin $gate [expr {$x-$half-0.75}] [expr {$y+2.3}]
}

# inverter pair with a tap on its left, rails at y = -4.5 and -1.78
proc drivers {band on off} {
    global cursor
    set y -4.5
    box values [i $cursor] [i $y] [i $cursor] [i $y]
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0
    set tap [expr {$cursor + 0.23}]
    set cursor [expr {$cursor + 0.46}]
    foreach {in out} [list $band $on $on $off] {
        set x $cursor
        box values [i $x] [i $y] [i $x] [i $y]
        getcell sky130_fd_sc_hd__inv_1 child 0 0
        mcon [expr {$x+0.485}] [expr {$y+1.19}]
        via1 [expr {$x+0.485}] [expr {$y+1.19}]
        lopin $in [expr {$x+0.485}] [expr {$y+1.19}]
        mcon [expr {$x+0.935}] [expr {$y+1.19}]
        via1 [expr {$x+0.935}] [expr {$y+1.19}]
        lopin $out [expr {$x+0.935}] [expr {$y+1.19}]
        set cursor [expr {$cursor + 1.38}]
    }
    return $tap
}

# offset ladder and varactor groups, p side
resistor Rref1 vhi2 vdd 5.14
resistor Rref2 vhi1 vhi2 36.01
foreach {group bias} {b2 vhi2 a2 vtune_n b1 vhi1 a1 vtune_n} {
    set wbias [dict get {b2 vtune_p a2 vlo2 b1 vtune_p a1 vlo1} $group]
    resistor R${group}w $wbias w$group 2.8
    resistor R${group}p $bias g${group}_p 6
    varactor C${group}p0 g${group}_p w$group
    varactor C${group}p1 g${group}_p w$group
}

# bank switches and their bias, p side
resistor R8 off2 sp2 12
resistor R6 off1 sp1 12
resistor R4 off0 sp0 12
set cursor [expr {$cursor + 1.0}]
transistor M3 sp2 on2 sn2 4
transistor M2 sp1 on1 sn1 2
transistor M1 sp0 on0 sn0 1
set cursor [expr {$cursor + 2.0}]

# drivers, then one closing tap
set taps {}
lappend taps [drivers band0 on0 off0]
lappend taps [drivers band1 on1 off1]
lappend taps [drivers band2 on2 off2]
box values [i $cursor] [i -4.5] [i $cursor] [i -4.5]
getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0
set cursor [expr {$cursor + 0.46 + 2.0}]
via1 [lindex $taps 0] -4.5
lopin vss [lindex $taps 0] -4.5
via1 [lindex $taps 1] -1.78
lopin vdd [lindex $taps 1] -1.78

# n side, mirrored
resistor R5 off0 sn0 12
resistor R7 off1 sn1 12
resistor R9 off2 sn2 12
foreach {group bias} {a1 vtune_n b1 vhi1 a2 vtune_n b2 vhi2} {
    varactor C${group}n1 g${group}_n w$group
    varactor C${group}n0 g${group}_n w$group
    resistor R${group}n $bias g${group}_n 6
}
resistor Rref3 vlo1 vhi1 10.29
resistor Rref4 vlo2 vlo1 36.01
resistor Rref5 vss vlo2 5.14
set lowright $cursor

# MIM row, bottom edge at y = 0 for now
set mims {}
set cursor 0.0
proc mim {name top bottom width length} {
    global cursor mims
    lassign [place cap_mim_m3_1 $name 0 100 w $width l $length] x y w h
    select cell $name
    box values {*}[select bbox]
    move to [i $cursor] 0
    select clear
    set x [expr {$cursor + $w/2.0}]
    set y [expr {$h/2.0}]
    hipin $top [expr {$x-0.73}] $y
    hipin $bottom [expr {$x+$width/2.0+0.68}] $y
    lappend mims $name
    set cursor [expr {$cursor + $w + 1.5}]
}
mim Cref1 vhi2 vss 16 16
mim Cref2 vhi1 vss 16 16
foreach group {b2 a2 b1 a1} { mim C${group}p tank_p g${group}_p 7 7 }
mim C10 tank_p sp2 9.6 2.46
mim C8 tank_p sp1 4.8 2.46
mim C6 tank_p sp0 2.4 2.46
mim C5 tank_p tank_n 2.18 2.18
mim C7 tank_n sn0 2.4 2.46
mim C9 tank_n sn1 4.8 2.46
mim C11 tank_n sn2 9.6 2.46
foreach group {a1 b1 a2 b2} { mim C${group}n tank_n g${group}_n 7 7 }
mim Cref3 vlo1 vss 16 16
mim Cref4 vlo2 vss 16 16

# centre the MIM row over the device row
set shift [expr {($lowright - $cursor)/2.0}]
set pins [lmap pin $pins {
    lassign $pin net side x y
    if {$side eq "hi"} { set x [expr {$x + $shift}] }
    list $net $side $x $y
}]

# tracks: left-edge packing of net spans
set spans {}
foreach pin $pins {
    lassign $pin net side x y
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] lo hi
        dict set spans $net [list [expr {min($lo,$x)}] [expr {max($hi,$x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}
set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
set ends {}
set track {}
foreach item $order {
    set net [lindex $item 0]
    lassign [dict get $spans $net] lo hi
    set slot -1
    for {set k 0} {$k < [llength $ends]} {incr k} {
        if {[lindex $ends $k] < $lo - 1.2} { set slot $k; break }
    }
    if {$slot < 0} { set slot [llength $ends]; lappend ends 0 }
    lset ends $slot $hi
    dict set track $net [expr {1.0 + $slot*1.0}]
}
set lift [expr {1.0 + [llength $ends]*1.0 + 1.5}]

foreach name $mims {
    select cell $name
    box values {*}[select bbox]
    move to [expr {[lindex [box values] 0] + [i $shift]}] [expr {[lindex [box values] 1] + [i $lift]}]
    select clear
}

dict for {net span} $spans {
    lassign $span lo hi
    set y [dict get $track $net]
    rect metal3 [expr {$lo-0.3}] [expr {$y-0.25}] [expr {$hi+0.3}] [expr {$y+0.25}]
}
foreach pin $pins {
    lassign $pin net side x y
    set t [dict get $track $net]
    if {$side eq "lo"} {
        rect metal2 [expr {$x-0.1}] $y [expr {$x+0.1}] $t
        rect metal2 [expr {$x-0.2}] [expr {$t-0.25}] [expr {$x+0.2}] [expr {$t+0.25}]
        rect metal3 [expr {$x-0.25}] [expr {$t-0.25}] [expr {$x+0.25}] [expr {$t+0.25}]
        rect via2 [expr {$x-0.14}] [expr {$t-0.14}] [expr {$x+0.14}] [expr {$t+0.14}]
    } else {
        set top [expr {$y + $lift}]
        rect metal4 [expr {$x-0.2}] $t [expr {$x+0.2}] $top
        rect metal4 [expr {$x-0.25}] [expr {$t-0.25}] [expr {$x+0.25}] [expr {$t+0.25}]
        rect metal3 [expr {$x-0.25}] [expr {$t-0.25}] [expr {$x+0.25}] [expr {$t+0.25}]
        rect via3 [expr {$x-0.16}] [expr {$t-0.16}] [expr {$x+0.16}] [expr {$t+0.16}]
    }
}

# port labels on the tracks
foreach net {tank_p tank_n vtune_p vtune_n band0 band1 band2 vdd vss} {
    set x [lindex [dict get $spans $net] 0]
    set y [dict get $track $net]
    box values [i [expr {$x-0.2}]] [i [expr {$y-0.2}]] [i [expr {$x+0.2}]] [i [expr {$y+0.2}]]
    label $net c metal3
    port make
}

select top cell
drc on
drc check
drc catchup
puts "magic drc: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC: $why [llength $boxes] [lrange $boxes 0 1]" }
gds write $out/tank_tune.gds
quit -noprompt
