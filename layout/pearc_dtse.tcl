# devices of spice/pearc_dtse.spice, in um, w over all fingers
# xtail stands for each of the units xtail0 to xtail19.
set devices {
    xinv_p       {w 0.42 l 0.15 nf 1}
    xinv_n       {w 0.42 l 0.15 nf 1}
    xpair_p      {w 8    l 0.3  nf 2}
    xpair_n      {w 8    l 0.3  nf 2}
    xload_a      {w 8    l 0.15 nf 2}
    xload_b      {w 8    l 0.15 nf 2}
    xup          {w 24   l 0.15 nf 6}
    xturn        {w 24   l 0.15 nf 6}
    xturn_diode  {w 8    l 0.3  nf 2}
    xdown        {w 8    l 0.3  nf 2}
    xtail_switch {w 4    l 0.15 nf 1}
    xtail        {w 2    l 1    nf 1}
    xhold_a      {w 0.42 l 0.15 nf 1}
    xhold_b      {w 0.42 l 0.15 nf 1}
    xhold_out    {w 0.42 l 0.15 nf 1}
}
set tail_units 20
set tail_dummies 2

# load block
# Each row is two islands of four fingers, listed from left to right. The lower row is the upper one
# with sides a and b exchanged, so every device has its centroid at the middle of the block.
set load_row {xload_a xup xup xturn xup xturn xturn xload_b}
set load_nets {xload_a {side_a side_a} xup {out side_a} xload_b {side_b side_b} xturn {turn side_b}}
set exchange {xload_a xload_b xload_b xload_a xup xturn xturn xup side_a side_b side_b side_a out turn turn out vdd vdd}

# in_p and in_n are as far apart as drn_p and drn_n of pearc_osc.
set input_x 0.945

set port_order {vdd vss nbias en_core in_p in_n out}

file mkdir build/pearc_dtse
cd build/pearc_dtse
drc off
snap internal
cellname rename (UNNAMED) pearc_dtse

# drawing helpers
proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc um {v} {
    return "[grid $v]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# wire between two points
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    }
}

# centred pad
proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# via pads
# A via1 on a strip takes its pads along the strip (dir v for a vertical strip, h for a horizontal one).
proc via {name x y {dir ""}} {
    switch $name {
        mcon {
            square li $x $y 0.17
            pad m1 $x $y 0.23 0.29
            square mcon $x $y 0.17
        }
        via1 {
            switch $dir {
                v { pad m1 $x $y 0.26 0.32; pad m2 $x $y 0.26 0.32 }
                h { pad m1 $x $y 0.32 0.26; pad m2 $x $y 0.32 0.26 }
                default { square m1 $x $y 0.32; square m2 $x $y 0.32 }
            }
            square via1 $x $y 0.26
        }
        via2 {
            square m2 $x $y 0.37
            square m3 $x $y 0.34
            square via2 $x $y 0.28
        }
        via3 {
            square m3 $x $y 0.5
            square m4 $x $y 0.34
            square via3 $x $y 0.32
        }
    }
}

# via stack, li is 0
proc stack {x y a b} {
    set names {mcon via1 via2 via3}
    for {set i $a} {$i < $b} {incr i} {
        via [lindex $names $i] $x $y
    }
}

# tap strip, substrate (psd psc) or well (nsd nsc)
proc tap_strip {x1 x2 y {diff psd} {cont psc}} {
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    wire m1 0.3 $x1 $y $x2 $y
}

proc label_port {name layer x y} {
    global port_order
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
}

# device sizes
proc size {name key} {
    global devices
    return [dict get $devices $name $key]
}

proc finger {name} {
    return [expr {[size $name w] / double([size $name nf])}]
}

# device placement
proc transform {orient x y} {
    switch $orient {
        0   { return [list $x $y] }
        h   { return [list [expr {-$x}] $y] }
        v   { return [list $x [expr {-$y}]] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        90  { return [list $y [expr {-$x}]] }
        270 { return [list [expr {-$y}] $x] }
    }
}

proc place {name def orient x y} {
    getcell $def $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

proc generate {device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device probe {*}$args
    set def [instance list celldef probe]
    select cell probe
    delete
    select clear
    return $def
}

# half diffusion length
# With nf > 1 the generator spaces fingers under 0.185 um as if they were 0.185 um long,
# and it rounds the half-finger offset to its 5 nm grid.
proc mos_half {l nf} {
    set he [expr {($nf > 1 && $l < 0.185) ? 0.0925 : $l / 2.0}]
    return [expr {$nf * ([grid $he] + 0.145) + 0.145}]
}

# gate contact, from the diffusion centre
proc gate_offset {type w} {
    return [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}]
}

# MOS centred on its diffusion
# The generator takes w per finger, and with a gate contact on one side only it centres
# its bounding box rather than the diffusion, so the origin is moved by that offset.
# Below 0.26 um the generator puts the gate contacts of multi-finger devices on alternate sides,
# odd fingers on top. dev(name,contacts) holds each finger's contact from left to right as placed.
proc mos {name type w l nf orient x y args} {
    global dev
    set x [grid $x]
    set y [grid $y]
    set opts [dict merge {topc 1 botc 1} $args]
    set wf [expr {double($w) / $nf}]
    set def [generate sky130_fd_pr__${type}_01v8 w $wf l $l nf $nf guard 0 {*}$opts]
    set gate [gate_offset $type $wf]
    set top [expr {[dict get $opts topc] ? $gate + 0.165 : $wf / 2.0 + 0.13}]
    set bottom [expr {[dict get $opts botc] ? $gate + 0.165 : $wf / 2.0 + 0.13}]
    if {$nf > 1 && $l < 0.26} { set bottom $top }
    lassign [transform $orient 0 [grid [expr {($bottom - $top) / 2.0}]]] ox oy
    place $name $def $orient [expr {$x - $ox}] [expr {$y - $oy}]
    set dx [expr {2 * ([mos_half $l $nf] - 0.145) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lassign [transform $orient [expr {($k - $nf / 2.0) * $dx}] 0] sx sy
        lappend strips [list [expr {$x + $sx}] [expr {$y + $sy}]]
    }
    set contacts {}
    for {set k 0} {$k < $nf} {incr k} {
        if {$nf > 1 && $l < 0.26} {
            set side [expr {$k % 2 ? 1 : -1}]
        } else {
            set side [expr {[dict get $opts topc] ? 1 : -1}]
        }
        lassign [transform $orient [expr {($k + 0.5 - $nf / 2.0) * $dx}] [expr {$side * $gate}]] cx cy
        lappend contacts [list [expr {$x + $cx}] [expr {$y + $cy}]]
    }
    set dev($name,strips) [lsort -real -index 0 $strips]
    set dev($name,contacts) [lsort -real -index 0 $contacts]
    set dev($name,dx) $dx
    set dev($name,half) [mos_half $l $nf]
    set dev($name,gate) $gate
}

proc strip {name k} {
    global dev
    return [lindex $dev($name,strips) $k]
}

proc contact {name k} {
    global dev
    return [lindex $dev($name,contacts) $k]
}

# dummy with strips and gate under one plate of metal1
proc dummy {name type w l x y y1 y2 args} {
    global dev
    mos $name $type $w $l 1 0 $x $y {*}$args
    set h $dev($name,half)
    rect m1 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# load fingers
# For each finger of a row from left to right: device, x of the strips on its left and right, and its gate contact.
proc load_fingers {which row orients y} {
    global col dev
    set fingers {}
    foreach side {left right} orient $orients half {0 1} {
        set name load_${which}_$side
        set x [expr {($half ? 1 : -1) * $col(island)}]
        set wf [finger xload_a]
        mos $name pfet [expr {4 * $wf}] [size xload_a l] 4 $orient $x $y viasrc 0 viadrn 0
        for {set j 0} {$j < 4} {incr j} {
            lappend fingers [list [lindex $row [expr {4 * $half + $j}]] [lindex [strip $name $j] 0] \
                [lindex [strip $name [expr {$j + 1}]] 0] {*}[contact $name $j]]
        }
    }
    return $fingers
}

# gate tracks for one contact row
# Side a rises on the left and side b on the right. Where their contacts interleave they take two
# tracks, and the net of the first contact takes the nearer one.
proc gate_levels {contacts} {
    set a {}
    set b {}
    foreach c $contacts {
        lassign $c net x
        if {$net eq "side_a"} { lappend a $x } else { lappend b $x }
    }
    if {[tcl::mathfunc::max {*}$a] + 1.0 < [tcl::mathfunc::min {*}$b]} {
        return [dict create side_a 0 side_b 0 count 1]
    }
    set first [lindex [lsort -real -index 1 $contacts] 0 0]
    set other [expr {$first eq "side_a" ? "side_b" : "side_a"}]
    return [dict create $first 0 $other 1 count 2]
}

# contact rows of a load row
# Returns the contacts above and below the row, each as net and x.
proc contact_rows {row orients} {
    global load_nets col
    set dx [expr {([mos_half [size xload_a l] 4] - 0.145) / 2.0}]
    set above {}
    set below {}
    foreach half {0 1} orient $orients side {-1 1} {
        for {set k 0} {$k < 4} {incr k} {
            lassign [transform $orient [expr {($k - 1.5) * $dx}] [expr {$k % 2 ? 1 : -1}]] cx cy
            set x [expr {$side * $col(island) + $cx}]
            set j [expr {$orient in {h 180} ? 3 - $k : $k}]
            set net [lindex [dict get $load_nets [lindex $row [expr {4 * $half + $j}]]] 1]
            if {$cy > 0} { lappend above [list $net $x] } else { lappend below [list $net $x] }
        }
    }
    return [list $above $below]
}

# floorplan
# x = 0 is the axis of the pair and of the load block, and the upper load row is at y = 0.
# Distances in col are from the axis, rows are heights.
proc plan {} {
    global rows col levels devices load_row exchange tail_units tail_dummies
    foreach d {xup xload_b xturn} {
        if {[finger $d] != [finger xload_a] || [size $d l] != [size xload_a l]} {
            error "$d: the load block needs equal fingers in all its devices"
        }
    }
    foreach d {xload_a xload_b xup xturn} {
        set n [llength [lsearch -all $load_row $d]]
        if {2 * $n != [size $d nf]} {
            error "$d: load_row holds $n of its [size $d nf] fingers, the lower row the rest"
        }
    }
    foreach half {0 4} {
        if {[lindex $load_row [expr {$half + 1}]] ne [lindex $load_row [expr {$half + 2}]]} {
            error "load_row: the middle fingers of an island share a drain"
        }
    }
    if {[lindex $load_row 0] ne "xload_a" || [lindex $load_row 7] ne "xload_b"} {
        error "load_row: the diodes sit at the outer ends, where their drains meet their gates"
    }
    if {[size xpair_p nf] != 2 || [size xpair_n nf] != 2} {
        error "the pair is drawn as ABBA of two fingers each"
    }
    if {[size xturn_diode nf] != 2 || [size xdown nf] != 2 || [finger xturn_diode] != [finger xdown]} {
        error "the turn mirror is drawn as ABBA of two equal fingers each"
    }
    if {$tail_dummies % 2} {
        error "tail dummies come in pairs that share a drain"
    }

    # load columns
    set col(island) [expr {[mos_half [size xload_a l] 4] + 0.245}]
    set col(load_dummy) [expr {$col(island) + [mos_half [size xload_a l] 4] + 0.38 + [mos_half [size xload_a l] 1]}]
    set col(riser) [expr {$col(load_dummy) + [mos_half [size xload_a l] 1] + 0.435}]
    set col(out) -0.5
    set col(turn) 0.5

    # load rows
    set gate [gate_offset pfet [finger xload_a]]
    lassign [contact_rows $load_row {0 h}] above below
    set upper_outer [gate_levels $above]
    set upper_inner [gate_levels $below]
    set lower_row [lmap d $load_row {dict get $exchange $d}]
    lassign [contact_rows $lower_row {v 180}] above below
    set lower_inner [gate_levels $above]
    set lower_outer [gate_levels $below]
    # Gate tracks are 0.85 um apart, which keeps the coupling of side a and side b down where they run together.
    set pitch 0.85
    set rows(upper) 0.0
    set levels(upper_outer) {}
    foreach net {side_a side_b} {
        dict set levels(upper_outer) $net [expr {$gate + 0.55 + $pitch * [dict get $upper_outer $net]}]
    }
    set levels(upper_inner) {}
    foreach net {side_a side_b} {
        dict set levels(upper_inner) $net [expr {-$gate - 0.55 - $pitch * [dict get $upper_inner $net]}]
    }
    set base [expr {-$gate - 0.55 - $pitch * [dict get $upper_inner count]}]
    set n [dict get $lower_inner count]
    set levels(lower_inner) {}
    foreach net {side_a side_b} {
        dict set levels(lower_inner) $net [expr {$base - $pitch * ($n - 1 - [dict get $lower_inner $net])}]
    }
    set rows(lower) [expr {$base - $pitch * ($n - 1) - 0.55 - $gate}]
    set levels(lower_outer) {}
    foreach net {side_a side_b} {
        dict set levels(lower_outer) $net [expr {$rows(lower) - $gate - 0.55 - $pitch * [dict get $lower_outer $net]}]
    }
    set rows(ntap_top) [expr {$gate + 0.55 + $pitch * ([dict get $upper_outer count] - 1) + 0.63}]
    set rows(ntap_bottom) [expr {$rows(lower) - $gate - 0.55 - $pitch * ([dict get $lower_outer count] - 1) - 0.63}]
    set rows(en_core) [expr {$rows(lower) - [gate_offset pfet [size xhold_a w]]}]

    # pair and its inputs below the block
    set col(pair) [expr {[mos_half [size xpair_p l] 2] + 0.165}]
    set col(pair_dummy) [expr {$col(pair) + [mos_half [size xpair_p l] 2] + 0.425 + [mos_half [size xpair_p l] 1]}]
    set wf [finger xpair_p]
    set rows(pair) [grid [expr {$rows(ntap_bottom) - 0.385 - 0.34 - $wf / 2.0 - 0.1}]]
    set rows(in_p) [expr {$rows(pair) - [gate_offset nfet $wf] - 0.55}]
    set rows(in_n) [expr {$rows(in_p) - 0.8}]
    set rows(bottom) [expr {$rows(in_n) - 1.0}]
    set rows(edge_bottom) [expr {$rows(bottom) - 0.33}]

    # tail row above the block
    set rows(tail) [expr {$rows(ntap_top) + 1.9}]
    set rows(vss) [expr {$rows(tail) + [finger xtail] / 2.0 + 0.6}]
    set nf [expr {$tail_units + 2 * $tail_dummies}]
    set col(edge) [expr {[mos_half [size xtail l] $nf] + 0.155}]
    set col(strap) [expr {$col(edge) - 0.35}]

    # Tap implants reach 0.125 um past the strips, and pins run out to that boundary.
    set col(boundary) [expr {$col(edge) + 0.125}]

    # small devices and the turn mirror
    set col(hold) [expr {$col(riser) + 1.7}]
    set col(switch) [expr {-$col(hold)}]
    set col(tail_units) [expr {$col(switch) - 0.8}]
    set col(inverter) [expr {$col(hold) + 2 * [mos_half 0.15 1] + 0.42}]
    set col(nwell_left) [expr {$col(hold) + [mos_half [size xhold_a l] 1] + 0.235}]
    set col(nwell_right) [expr {$col(inverter) + 0.64}]
    set l [size xdown l]
    set col(mirror_dummy) [expr {[mos_half $l 4] + 0.64 + [mos_half $l 1]}]
    set col(mirror) [expr {$col(inverter) + 1.135 + [mos_half $l 1] + $col(mirror_dummy)}]
    set col(out_column) [expr {$col(mirror) + $col(mirror_dummy) + 0.9}]
    set rows(small) $rows(lower)
    set rows(small_tap) [expr {$rows(small) + 1.2}]
    set rows(mirror) [expr {$rows(small) + 1.725 + [gate_offset nfet [finger xdown]]}]
    set rows(turn) [expr {$rows(mirror) + [gate_offset nfet [finger xdown]] + 0.45}]
    set rows(out) [expr {$rows(mirror) - 1.0}]
}

# tail row
# Two fingers share each drain strip, so the units come in pairs, with tail_dummies fingers at each end on vss.
proc tail_row {} {
    global rows col dev tail_units tail_dummies
    set nf [expr {$tail_units + 2 * $tail_dummies}]
    set y $rows(tail)
    set wf [finger xtail]
    mos tail nfet [expr {$wf * $nf}] [size xtail l] $nf 0 0 $y topc 0 botc 1
    set xs [lmap p $dev(tail,strips) {lindex $p 0}]
    set edge [expr {$wf / 2.0 - 0.1}]
    set ygate [expr {$y - $dev(tail,gate)}]

    # sources and dummy drains up to the vss bar, unit drains to tail_units
    set first [expr {$tail_dummies + 1}]
    set last [expr {$nf - $tail_dummies - 1}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [lindex $xs $k]
        if {$k % 2 == 0 || $k < $first || $k > $last} {
            wire m1 0.23 $x [expr {$y + $edge}] $x $rows(vss)
        } else {
            via via1 $x $y v
        }
    }
    wire m2 0.4 [lindex $xs $first] $y [lindex $xs $last] $y
    tap_strip [expr {-$col(edge)}] $col(edge) $rows(vss)
    label_port vss m1 0 [expr {$rows(vss) + 0.12}]

    # unit and dummy gates
    set f [expr {[lindex $xs 1] - [lindex $xs 0]}]
    set pad [expr {([size xtail l] - 0.16) / 2.0 + 0.06}]
    set x1 [expr {[lindex $xs $tail_dummies] + $f / 2.0}]
    set x2 [expr {[lindex $xs end-$tail_dummies] - $f / 2.0}]
    wire m1 0.23 [expr {$x1 - $pad}] $ygate [expr {$x2 + $pad}] $ygate
    foreach k {0 end} dir {1 -1} {
        set x [lindex $xs $k]
        wire m1 0.23 $x [expr {$y - $edge}] $x $ygate
        wire m1 0.23 [expr {$x - $dir * 0.115}] $ygate [expr {$x + $dir * (($tail_dummies - 0.5) * $f + $pad)}] $ygate
    }

    # nbias out to the left edge over the dummy gates
    via via1 $x1 $ygate
    wire m2 0.26 [expr {-$col(boundary)}] $ygate $x1 $ygate
    label_port nbias m2 [expr {0.1 - $col(boundary)}] $ygate

    # tail_units down to the switch
    set x $col(tail_units)
    via via2 $x $y
    set rows(tail_units) $y
}

# input pair
# The row is dummy, A B, B A, dummy in two islands that each share their tail strip,
# so side a and side b each drain through two outer strips. Gates are contacted below only.
proc pair {} {
    global rows col dev input_x
    set y $rows(pair)
    set wf [finger xpair_p]
    set l [size xpair_p l]
    set track [dict create side_b 1.55 side_a 0.35 tail -1.4]
    set ends {}
    foreach s {-1 1} name {pair_left pair_right} nets {{side_a tail side_b} {side_b tail side_a}} \
            inputs {{in_p in_n} {in_n in_p}} {
        mos $name nfet [expr {2 * $wf}] $l 2 [expr {$s < 0 ? 0 : "h"}] [expr {$s * $col(pair)}] $y \
            topc 0 botc 1 viasrc 0 viadrn 0
        foreach k {0 1 2} net $nets {
            set x [lindex [strip $name $k] 0]
            via mcon $x [expr {$y + [dict get $track $net]}]
            via via1 $x [expr {$y + [dict get $track $net]}] v
            dict lappend ends $net $x
        }

        # gates down to the input tracks
        foreach k {0 1} net $inputs {
            lassign [contact $name $k] x yc
            wire m1 0.23 $x $yc $x $rows($net)
            via via1 $x $rows($net)
        }
    }

    # tracks of equal length for the two sides
    set reach [expr {[lindex [lsort -real [dict get $ends side_a]] end] + 0.13}]
    foreach net {side_a side_b} s {-1 1} {
        set rows(pair_$net) [expr {$y + [dict get $track $net]}]
        wire m2 0.3 [expr {$s * $col(riser)}] $rows(pair_$net) [expr {-$s * $reach}] $rows(pair_$net)
        via via2 [expr {$s * $col(riser)}] $rows(pair_$net)
    }
    set rows(pair_tail) [expr {$y + [dict get $track tail]}]
    set xt [lsort -real [dict get $ends tail]]
    wire m2 0.3 $col(switch) $rows(pair_tail) [expr {[lindex $xt end] + 0.13}] $rows(pair_tail)

    # input tracks and pins
    set reach [expr {$col(pair) + $dev(pair_left,dx) / 2.0 + 0.2}]
    foreach net {in_p in_n} s {-1 1} {
        wire m2 0.3 [expr {-$reach}] $rows($net) $reach $rows($net)
        via via2 [expr {$s * $input_x}] $rows($net)
        wire m3 0.3 [expr {$s * $input_x}] $rows(edge_bottom) [expr {$s * $input_x}] $rows($net)
        label_port $net m3 [expr {$s * $input_x}] [expr {$rows(edge_bottom) + 0.15}]
    }

    # dummies to the substrate strip below
    foreach s {-1 1} name {pair_dummy_left pair_dummy_right} {
        dummy $name nfet $wf $l [expr {$s * $col(pair_dummy)}] $y $rows(bottom) [expr {$y + $wf / 2.0}] topc 0 botc 1
    }
}

# tail switch, left of the pair, its gate up to en_core
proc tail_switch {} {
    global rows col dev
    set y $rows(pair)
    set x $col(switch)
    mos xtail_switch nfet [size xtail_switch w] [size xtail_switch l] 1 0 $x $y topc 1 botc 0
    lassign [strip xtail_switch 0] xu
    lassign [strip xtail_switch 1] xt
    via via1 $xt $rows(pair_tail) v
    via via1 $xu [expr {$y + 1.2}] v
    wire m2 0.26 $col(tail_units) [expr {$y + 1.2}] $xu [expr {$y + 1.2}]
    via via2 $col(tail_units) [expr {$y + 1.2}]
    wire m3 0.4 $col(tail_units) [expr {$y + 1.2}] $col(tail_units) $rows(tail_units)

    lassign [contact xtail_switch 0] xg yg
    via via1 $xg $yg h
    via via2 $xg $yg
    wire m3 0.3 $xg $yg $xg $rows(en_core)
}

# load block
# Inside each row run tracks for vdd, out and turn, and a diode's outer drain strip meets its own gate contact.
# Gate tracks run above and below each row to the risers of side a on the left and side b on the right.
proc loads {} {
    global rows col dev levels load_row load_nets exchange
    set lower_row [lmap d $load_row {dict get $exchange $d}]
    set upper_tracks [dict create turn 1.2 out 0.0 vdd -1.2]
    set wf [finger xload_a]
    set l [size xload_a l]
    set g [gate_offset pfet $wf]
    foreach row [list $load_row $lower_row] orients {{0 h} {v 180}} which {upper lower} {
        set y $rows($which)
        set fingers [load_fingers $which $row $orients $y]

        # tracks of the lower row are those of the upper one mirrored, with their nets exchanged
        set tracks {}
        dict for {net dy} $upper_tracks {
            if {$which eq "upper"} {
                dict set tracks $net [expr {$y + $dy}]
            } else {
                dict set tracks [dict get $exchange $net] [expr {$y - $dy}]
            }
        }

        # strips
        set ends {}
        foreach island {0 1} {
            set f [lrange $fingers [expr {4 * $island}] [expr {4 * $island + 3}]]
            set drains [lmap one $f {lindex [dict get $load_nets [lindex $one 0]] 0}]
            set xs [concat [lmap one $f {lindex $one 1}] [list [lindex $f 3 2]]]
            set nets [list [lindex $drains 0] vdd [lindex $drains 1] vdd [lindex $drains 3]]
            foreach x $xs net $nets k {0 1 2 3 4} {
                if {[dict exists $tracks $net]} {
                    via mcon $x [dict get $tracks $net]
                    via via1 $x [dict get $tracks $net] v
                    dict lappend ends $net $x
                } else {
                    lassign [lindex $f [expr {$k == 0 ? 0 : 3}]] d xl xr xc yc
                    wire li 0.17 $x $y $x $yc
                    rect li [expr {min($x, $xc) - 0.085}] [expr {$yc - 0.085}] [expr {max($x, $xc) + 0.085}] [expr {$yc + 0.085}]
                }
            }
        }
        foreach net {out turn} {
            set ty [dict get $tracks $net]
            set xs [lsort -real [concat [dict get $ends $net] $col($net)]]
            wire m2 0.3 [expr {[lindex $xs 0] - 0.13}] $ty [expr {[lindex $xs end] + 0.13}] $ty
            via via2 $col($net) $ty
            set rows($which,$net) $ty
        }
        set yv [dict get $tracks vdd]
        wire m2 0.4 [expr {-$col(load_dummy)}] $yv $col(load_dummy) $yv
        set rows($which,vdd) $yv

        # dummies on vdd
        foreach s {-1 1} side {left right} {
            set x [expr {$s * $col(load_dummy)}]
            dummy load_${which}_dummy_$side pfet $wf $l $x $y [expr {$y - $g - 0.145}] [expr {$y + $g + 0.145}]
            via via1 $x $yv
        }

        # gates to their tracks
        set gates {}
        foreach one $fingers {
            lassign $one d xl xr xc yc
            set net [lindex [dict get $load_nets $d] 1]
            if {$yc > $y} {
                set key [expr {$which eq "upper" ? "upper_outer" : "lower_inner"}]
            } else {
                set key [expr {$which eq "upper" ? "upper_inner" : "lower_outer"}]
            }
            set ty [dict get $levels($key) $net]
            wire m1 0.23 $xc $yc $xc $ty
            via via1 $xc $ty
            dict lappend gates [list $key $net] $xc
        }
        dict for {k xs} $gates {
            lassign $k key net
            set ty [dict get $levels($key) $net]
            if {$net eq "side_a"} {
                wire m2 0.23 [expr {-$col(riser)}] $ty [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $ty
                via via2 [expr {-$col(riser)}] $ty
            } else {
                wire m2 0.23 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] $ty $col(riser) $ty
                via via2 $col(riser) $ty
            }
        }
    }

    # risers of side a and side b
    foreach s {-1 1} net {side_a side_b} {
        set x [expr {$s * $col(riser)}]
        wire m3 0.4 $x $rows(pair_$net) $x [dict get $levels(upper_outer) $net]
    }

    # out and turn columns between the rows
    foreach net {out turn} {
        wire m3 0.3 $col($net) $rows(lower,$net) $col($net) $rows(upper,$net)
    }
}

# turn mirror, right of the load block
# xturn_diode has the outer fingers and xdown the inner ones, on one gate. A ring of metal1 joins
# the gate contacts and the diode's drains, and the strips inside it leave on metal2.
proc mirror {} {
    global rows col dev
    set x $col(mirror)
    set y $rows(mirror)
    set wf [finger xdown]
    set l [size xdown l]
    mos mirror nfet [expr {4 * $wf}] $l 4 0 $x $y
    set g $dev(mirror,gate)
    set xs [lmap p $dev(mirror,strips) {lindex $p 0}]

    # ring
    foreach sy {1 -1} {
        wire m1 0.23 [expr {[lindex $xs 0] - 0.115}] [expr {$y + $sy * $g}] [expr {[lindex $xs end] + 0.115}] [expr {$y + $sy * $g}]
    }
    foreach k {0 4} {
        wire m1 0.23 [lindex $xs $k] [expr {$y - $g}] [lindex $xs $k] [expr {$y + $g}]
    }

    # sources and the drain of xdown
    foreach k {1 3} {
        via via1 [lindex $xs $k] [expr {$y - 0.45}] v
    }
    via via1 [lindex $xs 2] [expr {$y + 0.45}] v
    wire m2 0.3 [expr {$x - $col(mirror_dummy)}] [expr {$y - 0.45}] [expr {$x + $col(mirror_dummy)}] [expr {$y - 0.45}]
    wire m2 0.3 [lindex $xs 2] [expr {$y + 0.45}] $col(out_column) [expr {$y + 0.45}]
    via via2 $col(out_column) [expr {$y + 0.45}]

    # dummies down to the substrate strip
    foreach s {-1 1} side {left right} {
        set xd [expr {$x + $s * $col(mirror_dummy)}]
        dummy mirror_dummy_$side nfet $wf $l $xd $y $rows(small_tap) [expr {$y + $g + 0.145}]
        via via1 $xd [expr {$y - 0.45}]
    }

    # turn from the load block on metal4
    wire m1 0.23 $x [expr {$y + $g}] $x $rows(turn)
    stack $x $rows(turn) 1 4
    wire m4 0.4 $col(turn) $rows(turn) $x $rows(turn)
    via via3 $col(turn) $rows(turn)
}

# holds, enable inverter and out
proc enable {} {
    global rows col dev
    set y $rows(small)

    # holds, drains to the risers and sources up to the lower vdd track
    foreach s {-1 1} name {xhold_a xhold_b} {
        set x [expr {$s * $col(hold)}]
        mos $name pfet [size $name w] [size $name l] 1 0 $x $y topc 0 botc 1
        set xd [lindex [strip $name [expr {$s < 0 ? 1 : 0}]] 0]
        set xs [lindex [strip $name [expr {$s < 0 ? 0 : 1}]] 0]
        via via1 $xd $y v
        wire m2 0.26 $xd $y [expr {$s * $col(riser)}] $y
        via via2 [expr {$s * $col(riser)}] $y
        wire m1 0.23 $xs $y $xs $rows(lower,vdd)
        via via1 $xs $rows(lower,vdd)
        lassign [contact $name 0] xg yg
        stack $xg $yg 1 4
    }

    # inverter and out hold in a row
    set x $col(inverter)
    set step 1.45
    mos xinv_p pfet [size xinv_p w] [size xinv_p l] 1 0 $x $y topc 0 botc 1
    mos xinv_n nfet [size xinv_n w] [size xinv_n l] 1 0 [expr {$x + $step}] $y topc 0 botc 1
    mos xhold_out nfet [size xhold_out w] [size xhold_out l] 1 0 [expr {$x + 2 * $step}] $y topc 0 botc 1
    lassign [strip xinv_p 0] xvdd
    lassign [strip xinv_p 1] xp
    lassign [strip xinv_n 0] xn
    lassign [strip xinv_n 1] xvss
    lassign [strip xhold_out 0] xhvss
    lassign [strip xhold_out 1] xout
    wire m1 0.23 $xvdd $y $xvdd $rows(lower,vdd)
    via via1 $xvdd $rows(lower,vdd)
    wire m2 0.4 [expr {[lindex [strip xhold_a 0] 0] - 0.16}] $rows(lower,vdd) [expr {-$col(load_dummy)}] $rows(lower,vdd)
    wire m2 0.4 $col(load_dummy) $rows(lower,vdd) [expr {$xvdd + 0.16}] $rows(lower,vdd)
    foreach xs [list $xvss $xhvss] {
        wire m1 0.23 $xs $y $xs $rows(small_tap)
    }

    # en_core on metal1 along the right gates, on metal4 across the cell
    lassign [contact xinv_n 0] xg yg
    set ye [expr {($yg + [lindex [contact xinv_p 0] 1]) / 2.0}]
    wire m1 0.23 $col(hold) $ye [expr {$xg + 0.145}] $ye
    wire m4 0.4 [expr {-$col(boundary)}] $rows(en_core) $col(hold) $rows(en_core)
    label_port en_core m4 [expr {0.2 - $col(boundary)}] $rows(en_core)

    # disable
    lassign [contact xhold_out 0] xg yg
    via via1 $xp $y v
    via via1 $xn $y v
    set xj [expr {$xg - 0.6}]
    wire m2 0.26 $xp $y $xj $y
    wire m2 0.26 $xj $y $xj $yg
    wire m2 0.26 $xj $yg $xg $yg
    via via1 $xg $yg h

    # out to its column and the right edge
    via via1 $xout $y v
    wire m2 0.26 $xout $y $col(out_column) $y
    via via2 $col(out_column) $y
    wire m3 0.4 $col(out_column) $y $col(out_column) [expr {$rows(mirror) + 0.45}]
    via via3 $col(out_column) $rows(out)
    via via3 $col(out) $rows(out)
    wire m4 0.4 $col(out) $rows(out) $col(boundary) $rows(out)
    label_port out m4 [expr {$col(boundary) - 0.2}] $rows(out)
}

# wells, taps, rails
proc supplies {} {
    global rows col
    set x1 [expr {-$col(nwell_left)}]
    set x2 $col(nwell_right)
    rect nwell $x1 [expr {$rows(ntap_bottom) - 0.385}] $x2 [expr {$rows(ntap_top) + 0.385}]
    foreach y [list $rows(ntap_top) $rows(ntap_bottom)] {
        tap_strip [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $y nsd nsc
    }

    # vdd bars through the load dummies, under the gate tracks
    foreach s {-1 1} {
        set x [expr {$s * $col(load_dummy)}]
        wire m1 0.4 $x $rows(ntap_bottom) $x $rows(ntap_top)
    }
    set x [expr {$x1 + 0.5}]
    via via1 $x $rows(ntap_top)
    wire m2 0.4 [expr {-$col(boundary)}] $rows(ntap_top) $x $rows(ntap_top)
    label_port vdd m2 [expr {0.2 - $col(boundary)}] $rows(ntap_top)

    # substrate strips and vss straps at the edges
    tap_strip [expr {-$col(edge)}] $col(edge) $rows(bottom)
    tap_strip [expr {$col(inverter) + 1.2}] $col(edge) $rows(small_tap)
    foreach s {-1 1} {
        set x [expr {$s * $col(strap)}]
        wire m3 0.4 $x $rows(bottom) $x $rows(vss)
        stack $x $rows(bottom) 1 3
        stack $x $rows(vss) 1 3
    }
    stack $col(strap) $rows(small_tap) 1 3
}

plan
tail_row
pair
tail_switch
loads
mirror
enable
supplies

select top cell
writeall force
gds write pearc_dtse.gds
