# tank_tune in two mirrored halves about x = 0 (p half at x < 0), sized from the schematic netlist

set gdsdir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set netlist [expr {[info exists env(LAYOUT_NETLIST)] ? $env(LAYOUT_NETLIST) : "build/xschem/tank_tune.spice"}]
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
drc off
load tank_tune -force
snap internal

# netlist

proc read_netlist {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set devices {}
    foreach line $lines {
        if {![regexp -nocase {^x} $line]} { continue }
        regsub -all {'[^']*'} $line {0} line
        set words [regexp -all -inline {\S+} $line]
        set nodes {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        regsub {^sky130_fd_pr__} $model {} model
        dict set devices [string range [lindex $words 0] 1 end] [list $model $nodes $params]
    }
    return $devices
}

set devices [read_netlist $netlist]

proc devices_of {model} {
    set found {}
    dict for {name device} $::devices {
        if {[lindex $device 0] eq $model} { lappend found $name }
    }
    return $found
}
proc nodes {name} { lindex [dict get $::devices $name] 1 }
proc param {name key} { dict get [lindex [dict get $::devices $name] 2] $key }
proc resistors_on {net} {
    set found {}
    foreach name [devices_of res_high_po] {
        if {$net in [lrange [nodes $name] 0 1]} { lappend found $name }
    }
    return $found
}
proc other_end {name net} {
    lassign [nodes $name] a b
    expr {$a eq $net ? $b : $a}
}

# varactor groups
set groups {}
foreach name [devices_of cap_mim_m3_1] {
    lassign [nodes $name] top bottom
    if {![regexp {^g(.+)_([pn])$} $bottom -> group side]} { continue }
    set varactors {}
    foreach var [devices_of cap_var_lvt] {
        if {[lindex [nodes $var] 0] eq $bottom} { lappend varactors $var }
    }
    set well [lindex [nodes [lindex $varactors 0]] 1]
    set bias [lindex [resistors_on $bottom] 0]
    if {$group ni [dict keys $groups]} { dict set groups $group well $well }
    dict set groups $group $side [dict create mim $name gate $bottom varactors $varactors \
        bias $bias bias_net [other_end $bias $bottom]]
}
dict for {group info} $groups {
    set well [dict get $info well]
    set rw [lindex [resistors_on $well] 0]
    dict set groups $group well_res $rw
    dict set groups $group well_net [other_end $rw $well]
}

# bank bits, in the order of their switch node names
set bits {}
foreach name [devices_of nfet_01v8] {
    lassign [nodes $name] drain gate source
    set bit [dict create switch $name gate $gate]
    foreach node [list $drain $source] {
        foreach mim [devices_of cap_mim_m3_1] {
            lassign [nodes $mim] top bottom
            if {$bottom ne $node} { continue }
            set side [expr {$top eq "tank_p" ? "p" : "n"}]
            set res [lindex [resistors_on $node] 0]
            dict set bit $side [dict create mim $mim node $node res $res]
            dict set bit off [other_end $res $node]
        }
    }
    lappend bits [list [dict get $bit p node] $bit]
}
set bits [lmap item [lsort -dictionary -index 0 $bits] {lindex $item 1}]

set fixed ""
foreach name [devices_of cap_mim_m3_1] {
    if {[lsort [nodes $name]] eq {tank_n tank_p}} { set fixed $name }
}

# offset ladder from vdd down to vss, and its filter MIMs
set ladder {}
set net vdd
while {$net ne "vss"} {
    set next ""
    foreach name [resistors_on $net] {
        if {[string match Rref* $name] && $name ni $ladder} { set next $name; break }
    }
    if {$next eq ""} { error "offset ladder broken at $net" }
    lappend ladder $next
    set net [other_end $next $net]
}
set filters {}
foreach name [devices_of cap_mim_m3_1] {
    if {[lindex [nodes $name] 1] eq "vss"} { lappend filters $name }
}

# drawing primitives, in um

proc i {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box values [i [expr {min($x0,$x1)}]] [i [expr {min($y0,$y1)}]] \
               [i [expr {max($x0,$x1)}]] [i [expr {max($y0,$y1)}]]
    paint $layer
}

# u is the distance from the centre line; side -1 draws the p half, 1 the n half
proc side_rect {side layer u0 y0 u1 y1} {
    rect $layer [expr {$side*$u0}] $y0 [expr {$side*$u1}] $y1
}

# metals from level lo to hi over the area, and cut arrays between them
set metals {locali metal1 metal2 metal3 metal4}
set cuts {mcon via1 via2 via3}
proc stack {side lo hi u0 y0 u1 y1} {
    for {set k $lo} {$k <= $hi} {incr k} {
        side_rect $side [lindex $::metals $k] $u0 $y0 $u1 $y1
    }
    for {set k $lo} {$k < $hi} {incr k} {
        side_rect $side [lindex $::cuts $k] [expr {min($u0,$u1)+0.06}] [expr {$y0+0.06}] \
            [expr {max($u0,$u1)-0.06}] [expr {$y1-0.06}]
    }
}

proc via1 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.2}] [expr {$x+0.16}] [expr {$y+0.2}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.2}] [expr {$x+0.16}] [expr {$y+0.2}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-0.16}] [expr {$y-0.2}] [expr {$x+0.16}] [expr {$y+0.2}]
    rect metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc generate {device name params} {
    set defaults [sky130::sky130_fd_pr__${device}_defaults]
    foreach {key value} $params { dict set defaults $key $value }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$defaults
}

proc bbox {name} {
    select cell $name
    set corners [lmap v [select bbox] {expr {$v/200.0}}]
    select clear
    return $corners
}

proc size {name} {
    lassign [bbox $name] x0 y0 x1 y1
    list [expr {$x1-$x0}] [expr {$y1-$y0}]
}

proc moveto {name x y} {
    select cell $name
    box values {*}[select bbox]
    move to [i $x] [i $y]
    select clear
}

proc centre {name x y} {
    lassign [size $name] w h
    moveto $name [expr {$x - $w/2.0}] [expr {$y - $h/2.0}]
}

proc transform {name args} {
    select cell $name
    foreach op $args { eval $op }
    select clear
}

# MIM with its capacitor's inner edge at u, top edge at y; the bottom plate's via strip faces outward
proc mim {name side u top} {
    set w [param $name w]
    set l [param $name l]
    generate cap_mim_m3_1 $name [list w $w l $l]
    lassign [size $name] bw bh
    if {$side < 0} {
        transform $name sideways
        moveto $name [expr {-$u + 0.2 - $bw}] [expr {$top + 0.2 - $bh}]
    } else {
        moveto $name [expr {$u - 0.2}] [expr {$top + 0.2 - $bh}]
    }
    list $w $l
}

proc resistor_model {name} {
    return res_high_po_[string map {. p} [format %.2f [param $name w]]]
}

# horizontal resistor from u to u + its length, centred on y; returns the length
proc flat_resistor {name side u y} {
    generate [resistor_model $name] $name [list l [param $name l] guard 0]
    transform $name {rotate 90}
    lassign [size $name] length
    centre $name [expr {$side*($u + $length/2.0)}] $y
    return $length
}

set u0 1.0
set gap 1.45

# bus width, kept clear of the bottom plate's via strip on the narrowest MIM
set narrowest 30.0
dict for {group info} $groups {
    foreach side {p n} { set narrowest [expr {min($narrowest, [param [dict get $info $side mim] w])}] }
}
foreach bit $bits {
    foreach side {p n} { set narrowest [expr {min($narrowest, [param [dict get $bit $side mim] w])}] }
}
set bus [expr {min(3.0, $narrowest + 0.86)}]

set sides {p -1 n 1}
set head 0.35
set widest 0.0
foreach bit $bits {
    set name [dict get $bit switch]
    set widest [expr {max($widest, [param $name w]/[param $name nf])}]
}
set drivehalf [expr {([llength $bits]*(0.46 + 2*1.38) + 0.46)/2.0}]
set uon [expr {max($head + 3.2, $widest/2.0 + 1.45, $drivehalf + 0.5)}]

# drivers along the top edge, vdd rail outermost

set ydrive -2.96
set tracks {}
set ytrack [expr {$ydrive - 0.24 - 0.6}]
foreach bit $bits {
    foreach net [list [dict get $bit gate] [dict get $bit off]] {
        dict set tracks $net $ytrack
        set ytrack [expr {$ytrack - 0.7}]
    }
}
set spans {}
proc span {net x} {
    if {[dict exists $::spans $net]} {
        lassign [dict get $::spans $net] lo hi
        dict set ::spans $net [list [expr {min($lo,$x)}] [expr {max($hi,$x)}]]
    } else {
        dict set ::spans $net [list $x $x]
    }
}
proc to_track {net x y} {
    set t [dict get $::tracks $net]
    rect metal2 [expr {$x-0.15}] [expr {min($y,$t)-0.15}] [expr {$x+0.15}] [expr {max($y,$t)+0.15}]
    via2 $x $t
    span $net $x
}
proc place_cell {name x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $name child 0 0
}
proc pin {x y} {
    rect metal1 [expr {$x-0.15}] [expr {$y-0.2}] [expr {$x+0.15}] [expr {$y+0.2}]
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect metal2 [expr {$x-0.15}] [expr {$y-0.2}] [expr {$x+0.15}] [expr {$y+0.2}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

set x [expr {-$drivehalf}]
set inputs {}
foreach bit $bits {
    place_cell sky130_fd_sc_hd__tapvpwrvgnd_1 $x $ydrive
    set x [expr {$x + 0.46}]
    set on [dict get $bit gate]
    set band ""
    foreach inverter [devices_of sky130_fd_sc_hd__inv_1] {
        lassign [nodes $inverter] a - - - - output
        if {$output eq $on} { set band $a }
    }
    foreach {input output} [list $band $on $on [dict get $bit off]] {
        place_cell sky130_fd_sc_hd__inv_1 $x $ydrive
        set py [expr {$ydrive + 1.19}]
        pin [expr {$x + 0.485}] $py
        pin [expr {$x + 0.935}] $py
        if {$input eq $band} {
            lappend inputs $band [expr {$x + 0.485}] $py
        } else {
            to_track $input [expr {$x + 0.485}] $py
        }
        to_track $output [expr {$x + 0.935}] $py
        set x [expr {$x + 1.38}]
    }
}
place_cell sky130_fd_sc_hd__tapvpwrvgnd_1 $x $ydrive
set yvdd [expr {$ydrive + 2.72}]

# bank bits, each a MIM pair above its switch and bias resistors

set y [expr {$ytrack + 0.7 - 0.15 - 1.5}]
set offtaps {}
set onlines {}
set bankouter 0.0
set index 0
set bustop [expr {$y - 0.2}]
set bands {}
foreach bit $bits {
    set top [expr {$y - 0.2}]
    set lmax 0.0
    foreach {side s} $sides {
        set mim [dict get $bit $side mim]
        lassign [mim $mim $s $u0 $top] w l
        set lmax [expr {max($lmax, $l)}]
        set bankouter [expr {max($bankouter, $u0 + $w + 1.66)}]
    }
    set yext [expr {$top - $lmax - 1.36}]

    # fingers run along x; drain and source strips alternate up the device
    set name [dict get $bit switch]
    set nf [param $name nf]
    set wf [expr {[param $name w]/$nf}]
    generate nfet_01v8 $name [list w $wf l [param $name l] nf $nf guard 1]
    transform $name {rotate 90}
    if {$nf == 1} {
        set offsets {-0.22 0.22}
    } else {
        set offsets {}
        for {set k 0} {$k <= $nf} {incr k} { lappend offsets [expr {($k - $nf/2.0)*0.48}] }
    }
    set ymax [lindex $offsets end]
    set ysw [expr {$yext - 0.3 - $ymax}]
    centre $name 0 $ysw

    # each side's strips are joined by a comb on metal2 whose spine rises to the MIM plate
    set spine [expr {max($wf/2.0 + 0.55, $head + 2.3)}]
    set fingers {-1 {} 1 {}}
    set k 0
    foreach offset $offsets {
        set s [expr {$k % 2 ? 1 : -1}]
        set ys [expr {$ysw + $offset}]
        dict lappend fingers $s $ys
        side_rect $s metal1 0.25 [expr {$ys-0.14}] [expr {$wf/2.0-0.06}] [expr {$ys+0.14}]
        side_rect $s metal2 0.25 [expr {$ys-0.14}] [expr {$wf/2.0-0.06}] [expr {$ys+0.14}]
        side_rect $s via1 0.33 [expr {$ys-0.13}] [expr {$wf/2.0-0.14}] [expr {$ys+0.13}]
        incr k
    }

    # gate contacts at both ends, joined by a bar under the device
    set ybar [expr {$ysw - $ymax - 0.45}]
    foreach s {-1 1} {
        side_rect $s metal1 [expr {$wf/2.0+0.16}] [expr {$ybar-0.15}] [expr {$wf/2.0+0.42}] [expr {$ysw+$ymax}]
    }
    set uline [expr {$uon + 0.7*$index}]
    rect metal1 [expr {-$uline-0.15}] [expr {$ybar-0.15}] [expr {$wf/2.0+0.42}] [expr {$ybar+0.15}]
    via1 [expr {-$uline}] $ybar
    lappend onlines [list [dict get $bit gate] $uline $ybar]

    # bias resistors, inner end on the switch node
    set yr [expr {$ysw - $ymax - 1.4}]
    foreach {side s} $sides {
        set length [flat_resistor [dict get $bit $side res] $s $head $yr]
        side_rect $s metal1 [expr {$head+0.1}] [expr {$yr-0.15}] [expr {$head+2.06}] [expr {$yr+0.15}]
        side_rect $s metal2 [expr {$head+0.1}] [expr {$yr-0.15}] [expr {$head+2.06}] [expr {$yr+0.15}]
        side_rect $s via1 [expr {$head+0.15}] [expr {$yr-0.13}] [expr {$head+2.0}] [expr {$yr+0.13}]
        set w [param [dict get $bit $side mim] w]
        set l [param [dict get $bit $side mim] l]
        set plate [expr {$top - $l}]
        foreach yf [dict get $fingers $s] {
            side_rect $s metal2 0.25 [expr {$yf-0.14}] [expr {$spine+0.4}] [expr {$yf+0.14}]
        }
        side_rect $s metal2 [expr {$head+0.1}] [expr {$yr-0.15}] [expr {$spine+0.4}] [expr {$yr+0.15}]
        side_rect $s metal2 $spine [expr {$yr-0.15}] [expr {$spine+0.4}] [expr {$plate-0.4}]
        side_rect $s metal2 [expr {$spine-0.3}] [expr {$plate-1.3}] [expr {$spine+0.7}] [expr {$plate-0.4}]
        side_rect $s metal3 [expr {$spine-0.3}] [expr {$plate-1.3}] [expr {$spine+0.7}] [expr {$plate-0.1}]
        if {$spine < $u0 - 0.2 || $spine + 0.4 > $u0 + $w + 1.66} {
            side_rect $s metal3 [expr {min($spine, $u0)}] [expr {$plate-0.6}] \
                [expr {max($spine + 0.4, $u0 + 0.4)}] [expr {$plate-0.1}]
        }
        side_rect $s via2 [expr {$spine-0.24}] [expr {$plate-1.25}] [expr {$spine+0.64}] [expr {$plate-0.45}]
        lappend offtaps [list $s $index [expr {$head + $length - 1.0}] $yr]
        set bankouter [expr {max($bankouter, $head + $length)}]
    }
    set y [expr {$yr - 0.35 - $gap}]
    lappend bands [list $top [expr {$top - $lmax}] $spine]
    incr index
}

# control lines up to the channel
set uoff [expr {$bankouter + 0.6}]
foreach line $onlines {
    lassign $line net u ybar
    to_track $net [expr {-$u}] $ybar
}
foreach tap $offtaps {
    lassign $tap s index u yr
    set net [dict get [lindex $bits $index] off]
    set ur [expr {$uoff + 0.7*$index}]
    side_rect $s metal1 $u [expr {$yr-0.15}] [expr {$ur+0.15}] [expr {$yr+0.15}]
    via1 [expr {$s*$ur}] $yr
    to_track $net [expr {$s*$ur}] $yr
}
set uoffend [expr {$uoff + 0.7*([llength $bits]-1)}]
dict for {net span} $spans {
    lassign $span lo hi
    set t [dict get $tracks $net]
    rect metal3 [expr {$lo-0.15}] [expr {$t-0.15}] [expr {$hi+0.15}] [expr {$t+0.15}]
}

set firsttop ""

# fixed MIM across the tank, in the p column with its plate strip bridged to tank_n
if {$fixed ne ""} {
    if {[lindex [nodes $fixed] 0] ne "tank_p"} { error "$fixed expected with its top plate on tank_p" }
    set top [expr {$y - 0.2}]
    lassign [mim $fixed 1 [expr {-$u0 - [param $fixed w]}] $top] w l
    set firsttop $top
    rect metal4 [expr {-$u0 + 1.16}] [expr {$top - $l - 0.14}] [expr {$u0 + 0.3}] [expr {$top + 0.14}]

    # The fixed MIM's bottom plate loads tank_n alone. A tank_p plate under half of it, fed from
    # the bus across its top plate, evens out the load on the two tank nodes.
    set xl [expr {-$u0 - $w - 1.7}]
    set yl [expr {$top - $l/2.0}]
    rect metal4 [expr {$xl - 0.35}] [expr {$top - $l}] [expr {-$u0 - $bus}] $top
    rect metal2 [expr {$xl - 0.35}] [expr {$top - $l - 0.2}] [expr {-$u0 - $w/2.0}] [expr {$top + 0.2}]
    stack 1 2 4 [expr {$xl - 0.35}] [expr {$yl - 0.35}] [expr {$xl + 0.35}] [expr {$yl + 0.35}]
    set y [expr {$top - $l - 0.2 - $gap}]
}

# varactor groups

set rails {p {} n {}}
set taps {}
proc tap {side net u y} {
    lappend ::taps [list $side $net $u $y]
    if {$net ni [dict get $::rails $side]} { dict lappend ::rails $side $net }
}

set urail 0.0
set index 0
dict for {group info} $groups {
    set wellside [expr {$index % 2 ? "n" : "p"}]
    incr index

    # row height from the taller of the two MIMs and the varactors
    set half 0.0
    foreach side {p n} {
        set mim [dict get $info $side mim]
        set half [expr {max($half, [param $mim l]/2.0 + 0.2)}]
    }
    set var [lindex [dict get $info p varactors] 0]
    generate cap_var_lvt probe_$group [list w [param $var w] l [param $var l] guard 0]
    lassign [size probe_$group] vw vh
    select cell probe_$group
    delete
    set hx [expr {$vw/2.0}]
    set hy [expr {$vh/2.0}]
    set half [expr {max($half, $hy + 0.2)}]
    set yc [expr {$y - 0.2 - $half}]
    if {$firsttop eq ""} { set firsttop [expr {$yc + $half - 0.2}] }
    set gy [expr {$yc + $hy - 0.295}]
    set inner 1e9

    foreach {side s} $sides {
        set mim [dict get $info $side mim]
        lassign [mim $mim $s $u0 [expr {$yc + [param $mim l]/2.0}]] w l
        set vars [dict get $info $side varactors]

        # varactors under the outer part of the MIM, close to the plate's via stack
        set nv [llength $vars]
        set ufirst [expr {max($hx, $u0 + $w + 0.2 - (2*$nv - 1)*$hx)}]
        set ulast [expr {$ufirst + ($nv - 1)*2.0*$hx}]
        set k 0
        foreach var $vars {
            generate cap_var_lvt $var [list w [param $var w] l [param $var l] guard 0]
            centre $var [expr {$s*($ufirst + $k*2.0*$hx)}] $yc
            incr k
        }
        if {$nv > 1} {
            side_rect $s metal1 $ufirst [expr {$yc-0.5}] $ulast [expr {$yc+0.5}]
        }
        # The generator's well ends 15 nm past the gate poly and varac.5 asks for 150 nm, so the
        # well is drawn 0.2 um larger.
        side_rect $s nwell [expr {$ufirst - $hx}] [expr {$yc - $hy - 0.2}] [expr {$ulast + $hx}] [expr {$yc + $hy + 0.2}]
        set inner [expr {min($inner, $ufirst - $hx)}]

        # gate strip to a via stack just outside the capacitor
        set us [expr {max($u0 + $w + 0.32, $ulast + $hx + 0.1)}]
        side_rect $s metal1 [expr {$ufirst - 0.23}] $gy [expr {$us + 0.4}] [expr {$gy + 0.4}]
        stack $s 1 3 $us [expr {$gy - 0.6}] [expr {$us + 0.8}] [expr {$gy + 0.4}]
        side_rect $s metal3 [expr {$u0 + $w + 0.2}] [expr {min($gy - 0.6, $yc - $l/2.0 - 0.2)}] \
            [expr {$us + 0.8}] [expr {max($gy + 0.4, $yc + $l/2.0 + 0.2)}]

        # gate bias resistor along the top of the row
        set bias [dict get $info $side bias]
        set ur [expr {$us + 1.1}]
        set yr [expr {$gy - 0.2}]
        set length [flat_resistor $bias $s $ur $yr]
        set urail [expr {max($urail, $ur + 2.5)}]
        side_rect $s metal1 [expr {$us + 0.6}] [expr {$yr - 0.15}] [expr {$ur + 0.6}] [expr {$yr + 0.15}]
        tap $side [dict get $info $side bias_net] [expr {$ur + $length - 1.0}] $yr

        # well resistor on one side only, below the bias resistor
        if {$side eq $wellside} {
            set resistor [dict get $info well_res]
            set uw [expr {max($us, $ulast + $hx + 0.5)}]
            set yw [expr {$yc + 0.6}]
            set well_length [flat_resistor $resistor $s $uw $yw]
            side_rect $s metal1 [expr {$ulast + $hx - 0.3}] [expr {$yw - 0.15}] [expr {$uw + 0.6}] [expr {$yw + 0.15}]
            tap $side [dict get $info well_net] [expr {$uw + $well_length - 1.0}] $yw
        }
    }

    # one well per group: a neck of n-well and a metal1 strap join the two halves
    if {$inner > 0} {
        rect nwell [expr {-$inner - 0.05}] [expr {$yc - 0.45}] [expr {$inner + 0.05}] [expr {$yc + 0.45}]
    }
    rect metal1 [expr {-$inner - 0.4}] [expr {$yc - 0.15}] [expr {$inner + 0.4}] [expr {$yc + 0.15}]

    set busbottom [expr {$yc - $half + 0.2}]
    set y [expr {$yc - $half - $gap}]
}

# tank buses over the MIM columns. Between bank rows the bus steps out past the switch's comb and
# keeps clear of the plates' own metal4 strips.
set ytop $bustop
foreach band $bands next [concat [lrange $bands 1 end] [list [list $firsttop]]] {
    lassign $band top bottom spine
    set ujog [expr {max($spine + 0.7, $u0 + 0.5)}]
    set below [expr {[lindex $next 0] + 0.6}]
    foreach s {-1 1} {
        side_rect $s metal4 $u0 [expr {$bottom - 1.1}] [expr {$u0 + $bus}] $ytop
        side_rect $s metal4 $ujog $below [expr {$ujog + $bus}] [expr {$bottom - 0.6}]
        side_rect $s metal4 $u0 [expr {$bottom - 1.1}] [expr {$ujog + $bus}] [expr {$bottom - 0.6}]
        side_rect $s metal4 $u0 $below [expr {$ujog + $bus}] [expr {$below + 0.5}]
    }
    set ytop [expr {$below + 0.5}]
}
foreach s {-1 1} {
    side_rect $s metal4 $u0 $busbottom [expr {$u0 + $bus}] $ytop
}

# bias lines between the varactor rows and the filter MIMs: one per ladder or bias net
set linenets {}
set filters [lsort -dictionary $filters]
foreach name $filters { lappend linenets [lindex [nodes $name] 0] }
foreach resistor $ladder {
    foreach net [lrange [nodes $resistor] 0 1] {
        if {$net ni {vdd vss} && $net ni $linenets} { lappend linenets $net }
    }
}
foreach side {p n} {
    foreach net [dict get $rails $side] {
        if {$net ni $linenets} { lappend linenets $net }
    }
}
set lines {}
set ylines [expr {$y - 0.3}]
foreach net $linenets {
    dict set lines $net $ylines
    set ylines [expr {$ylines - 0.8}]
}
set spans {}

# rails over the bias resistors' bodies, down to their lines
set extent 0.0
foreach tap $taps { set extent [expr {max($extent, [lindex $tap 2] + 1.0)}] }
set uouter $urail
set taken {}
foreach {side s} $sides {
    set j 0
    foreach net [dict get $rails $side] {
        set ur [expr {$urail + 0.7*$j}]
        set uouter [expr {max($uouter, $ur)}]
        lappend taken [expr {$s*$ur}]
        set ytop -1e9
        foreach tap $taps {
            lassign $tap tside tnet u yt
            if {$tside ne $side || $tnet ne $net} { continue }
            set ytop [expr {max($ytop, $yt)}]
            side_rect $s metal1 $u [expr {$yt-0.15}] [expr {$ur+0.15}] [expr {$yt+0.15}]
            via1 [expr {$s*$ur}] $yt
        }
        set yl [dict get $lines $net]
        side_rect $s metal2 [expr {$ur-0.15}] [expr {$yl-0.2}] [expr {$ur+0.15}] [expr {$ytop+0.15}]
        via2 [expr {$s*$ur}] $yl
        span $net [expr {$s*$ur}]
        incr j
    }
}

# filter MIMs, 2 x 2 on one vss plate. The upper top plates rise straight to their lines and the
# lower ones through the gap between the columns.
set cw 0.0
set cl 0.0
foreach name $filters {
    set cw [expr {max($cw, [param $name w])}]
    set cl [expr {max($cl, [param $name l])}]
}
set uc0 0.8
set ctop [expr {$ylines + 0.8 - 0.2 - 1.4}]
set cmid [expr {$ctop - $cl - 0.42}]
set cbottom [expr {$ctop - 2*$cl - 0.84}]
set sheet [expr {$uc0 + $cw + 1.66}]
set corner 0
foreach name $filters {
    set net [lindex [nodes $name] 0]
    set s [expr {$corner % 2 ? 1 : -1}]
    set upper [expr {$corner < 2}]
    incr corner
    set top [expr {$upper ? $ctop : $ctop - $cl - 0.84}]
    lassign [mim $name $s $uc0 $top] w l
    set yl [dict get $lines $net]
    if {$upper} {
        set uc [expr {$uc0 + $w/2.0}]
        side_rect $s metal4 [expr {$uc-1.0}] [expr {$top-0.6}] [expr {$uc+1.0}] [expr {$yl+0.2}]
        side_rect $s via3 [expr {$uc-0.94}] [expr {$yl-0.16}] [expr {$uc+0.94}] [expr {$yl+0.16}]
    } else {
        set uc 0.35
        side_rect $s metal4 0.15 [expr {$top-1.5}] [expr {$uc0+0.3}] [expr {$top-0.5}]
        side_rect $s metal4 0.15 [expr {$top-1.5}] 0.55 [expr {$yl+0.2}]
        side_rect $s via3 0.19 [expr {$yl-0.16}] 0.51 [expr {$yl+0.16}]
    }
    span $net [expr {$s*$uc}]
}
rect metal3 [expr {-$sheet}] [expr {$cbottom-0.2}] $sheet [expr {$ctop+0.2}]

# ladder under the filter MIMs. Its vss end lies in the gap between the MIM rows because a via2
# array may not sit under a capacitor.
set usupply [expr {max($uouter, $extent, $uoffend, $sheet) + 0.8}]
set uplevel [expr {$ctop - 1.2}]
set lowlevel [expr {$cmid - 0.42 - 1.2}]
set shift -1.0
foreach resistor $ladder {
    lassign [nodes $resistor] a b
    if {$a in {vdd vss}} { lassign [list $b $a] a b }
    generate [resistor_model $resistor] $resistor [list l [param $resistor l] guard 0]
    transform $resistor {rotate 90}
    lassign [size $resistor] length
    if {$b eq "vdd"} {
        set yr $uplevel
        set uplevel [expr {$uplevel - 1.2}]
        set left [expr {$sheet - 0.5 - $length}]
    } elseif {$b eq "vss"} {
        set yr $cmid
        set left [expr {1.08 - $length}]
    } elseif {$uplevel - 1.2 > $cmid} {
        set yr $uplevel
        set uplevel [expr {$uplevel - 1.2}]
        set left [expr {$shift - $length/2.0}]
        set shift [expr {$shift + 0.5}]
    } else {
        set yr $lowlevel
        set lowlevel [expr {$lowlevel - 1.2}]
        set left [expr {$shift - $length/2.0}]
        set shift [expr {$shift + 0.5}]
    }
    centre $resistor [expr {$left + $length/2.0}] $yr
    set right [expr {$left + $length}]
    foreach {net x0} [list $a [expr {$left + 0.1}] $b [expr {$right - 2.06}]] {
        rect metal1 $x0 [expr {$yr-0.15}] [expr {$x0+1.96}] [expr {$yr+0.15}]
        if {$net eq "vdd"} {
            rect metal1 $x0 [expr {$yr-0.15}] $usupply [expr {$yr+0.15}]
            via1 $usupply $yr
            rect metal2 [expr {$usupply-0.15}] $yr [expr {$usupply+0.15}] $yvdd
        } elseif {$net eq "vss"} {
            rect metal2 $x0 [expr {$yr-0.15}] [expr {$x0+1.96}] [expr {$yr+0.15}]
            rect via1 [expr {$x0+0.05}] [expr {$yr-0.13}] [expr {$x0+1.91}] [expr {$yr+0.13}]
            rect via2 [expr {$x0+0.05}] [expr {$yr-0.14}] [expr {$x0+1.91}] [expr {$yr+0.14}]
        } else {
            # a jog keeps clear of the rails and of the other jogs
            set x [expr {$x0 < $left + 1.0 ? $x0 + 1.7 : $x0 + 0.3}]
            foreach candidate [list $x [expr {$x0+0.3}] [expr {$x0+0.75}] [expr {$x0+1.2}] [expr {$x0+1.7}]] {
                set clear 1
                foreach other $taken {
                    if {abs($candidate - $other) < 0.6} { set clear 0 }
                }
                if {$clear} { set x $candidate; break }
            }
            lappend taken $x
            set yl [dict get $lines $net]
            rect metal2 [expr {$x-0.15}] [expr {$yr-0.15}] [expr {$x+0.15}] [expr {$yl+0.15}]
            via1 $x $yr
            via2 $x $yl
            span $net $x
        }
    }
}
dict for {net span} $spans {
    lassign $span lo hi
    set yl [dict get $lines $net]
    rect metal3 [expr {$lo-0.2}] [expr {$yl-0.2}] [expr {$hi+0.2}] [expr {$yl+0.2}]
}

# supplies up the outer edges to the driver rails
rect metal1 [expr {$drivehalf - 0.3}] [expr {$yvdd-0.24}] [expr {$usupply+0.2}] [expr {$yvdd+0.24}]
via1 $usupply $yvdd
set yvss [expr {$ctop - 2.0}]
rect metal1 [expr {-$usupply-0.2}] [expr {$ydrive-0.24}] [expr {-$drivehalf + 0.3}] [expr {$ydrive+0.24}]
via1 [expr {-$usupply}] $ydrive
rect metal2 [expr {-$usupply-0.15}] $yvss [expr {-$usupply+0.15}] $ydrive
via2 [expr {-$usupply}] $yvss
rect metal3 [expr {-$usupply-0.17}] [expr {$yvss-0.2}] [expr {-$sheet+0.1}] [expr {$yvss+0.2}]

# ports labelled on metal in the top cell, the tank pair side by side between bank and varactors
proc terminal {net layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $net c $layer
    port make
}
set yport [expr {$firsttop - 0.5}]
terminal tank_p metal4 [expr {-$u0-$bus}] [expr {$yport-0.25}] [expr {-$u0}] [expr {$yport+0.25}]
terminal tank_n metal4 $u0 [expr {$yport-0.25}] [expr {$u0+$bus}] [expr {$yport+0.25}]
foreach net {vtune_p vtune_n} {
    set yl [dict get $lines $net]
    lassign [dict get $spans $net] lo
    terminal $net metal3 [expr {$lo-0.2}] [expr {$yl-0.2}] [expr {$lo+0.4}] [expr {$yl+0.2}]
}
foreach {net x py} $inputs {
    terminal $net metal2 [expr {$x-0.15}] [expr {$py-0.2}] [expr {$x+0.15}] [expr {$py+0.2}]
}
terminal vdd metal2 [expr {$usupply-0.15}] [expr {$ydrive-1.0}] [expr {$usupply+0.15}] [expr {$ydrive-0.4}]
terminal vss metal3 [expr {-$sheet}] [expr {$cbottom-0.2}] [expr {-$sheet+1.0}] [expr {$cbottom+0.8}]

select top cell
drc on
drc check
drc catchup
puts "magic drc: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC: $why [llength $boxes] [lrange $boxes 0 5]" }
gds write $gdsdir/tank_tune.gds
quit -noprompt
