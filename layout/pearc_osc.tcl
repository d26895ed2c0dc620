# trim array, in um
# Each bit has a unit of cap_w by cap_l on each source node, two on keepers of length keeper_l
# to rest and two off keepers of length off_keeper_l to the source nodes.
set off_keeper_l 0.5
set fixed_cap 6.42
set bits {
    0 {cap_w 3.04 cap_l 3.04  switch_w 0.6 switch_nf 1 keeper_w 0.42 keeper_l 10.0}
    1 {cap_w 4.14 cap_l 4.14  switch_w 1.2 switch_nf 1 keeper_w 0.42 keeper_l 5.0}
    2 {cap_w 5.83 cap_l 5.83  switch_w 2.4 switch_nf 1 keeper_w 0.42 keeper_l 2.5}
    3 {cap_w 8.22 cap_l 8.22  switch_w 4.8 switch_nf 2 keeper_w 0.42 keeper_l 1.25}
    4 {cap_w 11.18 cap_l 12.54 switch_w 9.6 switch_nf 4 keeper_w 0.42 keeper_l 0.62}
}

# loads and load shunt DAC, in um
# Each load is two strips of width load_w from vdd to its tap and two from the tap to its drain. A leg of the DAC
# is an upper half from vdd, a PMOS switch and a lower half to the tap, each half of unit strips of width leg_w.
set load_w 1.41
set load_a_l 3.7
set load_b_l 6.62
set leg_w 0.35
set legs {
    4 {strips 4 series 0 l 7.73 switch_w 28   switch_nf 8}
    3 {strips 2 series 0 l 7.73 switch_w 14   switch_nf 4}
    2 {strips 1 series 0 l 7.73 switch_w 7    switch_nf 2}
    1 {strips 2 series 1 l 7.73 switch_w 3.5  switch_nf 1}
    0 {strips 4 series 1 l 7.73 switch_w 1.75 switch_nf 1}
}
set leg_dummy_l 7.73
set inverter_n_w 0.42
set inverter_p_w 0.84
# Contacts cover only this length in the middle of each switch strip, which keeps its local interconnect short
# against the neighbouring strips and gates.
set switch_contact 1.0

# other devices, in um
set pair_w 60
set pair_nf 12
set tail_units 20
set diode_units 2
set unit_w 2
set unit_l 1
set tail_switch_w 12
set tail_switch_nf 4
set pullup_w 1
set rest_switch_l 0.5
set rest_w 4
set rest_nf 2

set port_order {vdd vss ibias en_core trim4 trim3 trim2 trim1 trim0 ssc4 ssc3 ssc2 ssc1 ssc0 drn_p drn_n}

# leg groups from the left
# Bits 0 and 1, whose switches are narrower than their strips, sit between bits 4, 3 and 2, whose switches are
# wider, so that every switch stays near its strips and each series bit's outer strips meet their own side's.
set leg_order {4 0 3 1 2}

file mkdir build/pearc_osc
cd build/pearc_osc
drc off
snap internal
cellname rename (UNNAMED) pearc_osc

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
# Strips at the 0.48 um pitch of short fingers leave no room for square via1 pads,
# so a via1 on a strip takes its pads along the strip (dir v for a vertical strip, h for a horizontal one).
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
        via4 {
            square m4 $x $y 1.6
            square m5 $x $y 1.6
            square via4 $x $y 1.18
        }
    }
}

# via stack, li is 0
proc stack {x y a b} {
    set names {mcon via1 via2 via3 via4}
    for {set i $a} {$i < $b} {incr i} {
        via [lindex $names $i] $x $y
    }
}

proc tap {diff cont x y} {
    square $diff $x $y 0.41
    square $cont $x $y 0.17
    pad li $x $y 0.17 0.33
}

# tap strip, substrate unless told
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

# device placement
proc transform {orient x y} {
    switch $orient {
        0   { return [list $x $y] }
        h   { return [list [expr {-$x}] $y] }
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

# cell bounding box in um
proc cellbox {def} {
    getcell $def child 0 0 parent 0 0
    identify probe
    select cell probe
    set b [box values]
    delete
    select clear
    return [lmap v $b {expr {$v * 0.005}}]
}

# half diffusion length
# With nf > 1 the generator spaces fingers under 0.185 um as if they were 0.185 um long,
# and it rounds the half-finger offset to its 5 nm grid.
proc mos_half {l nf} {
    set he [expr {($nf > 1 && $l < 0.185) ? 0.0925 : $l / 2.0}]
    return [expr {$nf * ([grid $he] + 0.145) + 0.145}]
}

# MOS centred on its diffusion
# The generator takes w per finger, and with a gate contact on one side only it centres
# its bounding box rather than the diffusion, so the origin is moved by that offset.
proc mos {name type w l nf orient x y args} {
    global dev
    set x [grid $x]
    set y [grid $y]
    set opts [dict merge {topc 1 botc 1} $args]
    set wf [expr {double($w) / $nf}]
    set def [generate sky130_fd_pr__${type}_01v8 w $wf l $l nf $nf guard 0 {*}$opts]
    set gpc [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set top [expr {[dict get $opts topc] ? $wf / 2.0 + $gpc + 0.165 : $wf / 2.0 + 0.13}]
    set bottom [expr {[dict get $opts botc] ? $wf / 2.0 + $gpc + 0.165 : $wf / 2.0 + 0.13}]
    if {$nf > 1 && $l < 0.26} { set bottom $top }
    lassign [transform $orient 0 [grid [expr {($bottom - $top) / 2.0}]]] ox oy
    place $name $def $orient [expr {$x - $ox}] [expr {$y - $oy}]
    set dx [expr {2 * ([mos_half $l $nf] - 0.145) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lassign [transform $orient [expr {($k - $nf / 2.0) * $dx}] 0] sx sy
        lappend strips [list [expr {$x + $sx}] [expr {$y + $sy}]]
    }
    set dev($name,strips) $strips
    set dev($name,dx) $dx
    set dev($name,half) [mos_half $l $nf]
    set dev($name,gate) [expr {$wf / 2.0 + $gpc}]
}

proc strip {name k} {
    global dev
    return [lindex $dev($name,strips) $k]
}

# floorplan
# x = 0 is the axis of the pair. Distances in col are from the axis, rows are heights.
proc plan {} {
    global bits fixed_cap off_keeper_l rows col tail_switch_w tail_switch_nf unit_w pair_w pair_nf
    set half 0
    set width 0
    foreach bit [dict keys $bits] {
        set b [dict get $bits $bit]
        set nf [dict get $b switch_nf]
        set wf [expr {[dict get $b switch_w] / double($nf)}]
        if {$nf > 1 && $wf < 1.05} {
            error "bit $bit: switch fingers of $wf um leave no room for two plate tracks"
        }
        if {min([dict get $b keeper_l], $off_keeper_l) < 0.45} {
            error "bit $bit: keepers under 0.45 um leave no room for the trim line between their strips"
        }
        set h [mos_half 0.15 $nf]
        set rows($bit,jog) [expr {$h + 0.35}]
        set half [expr {max($half, $h)}]
        lassign [cellbox [generate sky130_fd_pr__cap_mim_m3_1 w [dict get $b cap_w] l [dict get $b cap_l]]] x1 y1 x2 y2
        set width [expr {max($width, $x2 - $x1)}]
    }
    lassign [cellbox [generate sky130_fd_pr__cap_mim_m3_1 w $fixed_cap l $fixed_cap]] x1 y1 x2 y2
    set width [expr {max($width, $x2 - $x1)}]
    if {$pair_w / $pair_nf < 4.2} {
        error "pair fingers under 4.2 um leave no room for four tracks"
    }

    # array columns
    set col(plate_via) [expr {$half + 0.95}]
    set col(cap_inner) [expr {$half + 1.45}]
    set col(nkeeper) [expr {$col(cap_inner) + $width + 1.0}]
    set col(rest) [expr {$col(nkeeper) + 0.5}]
    set col(vtap) [expr {$col(nkeeper) + 1.1}]
    set col(nwell_inner) [expr {$col(vtap) + 0.6}]
    set col(pkeeper) [expr {$col(nwell_inner) + 1.0}]
    set col(ntap) [expr {$col(pkeeper) + 0.9}]
    set col(nwell_outer) [expr {$col(ntap) + 0.5}]
    set col(edge) [expr {$col(nwell_outer) + 0.3}]
    set col(bus) $col(pkeeper)
    set col(bus_width) 1.0

    # array rows
    set y 0
    foreach bit [dict keys $bits] {
        set b [dict get $bits $bit]
        set c [dict get $b cap_l]
        set wf [expr {[dict get $b switch_w] / double([dict get $b switch_nf])}]
        set gate [expr {$wf / 2.0 + 0.475}]
        set below [expr {max($c / 2.0 + 0.2, [dict get $b keeper_l] + 0.8, $gate)}]
        set above [expr {max($c / 2.0 + 0.2, $gate + 1.0)}]
        set rows($bit) [grid [expr {$y + $below}]]
        set track [expr {[dict get $b switch_nf] > 1 ? 0.35 : 0}]
        set rows($bit,plate_p) [expr {$rows($bit) + $track}]
        set rows($bit,plate_n) [expr {$rows($bit) - $track}]
        set y [expr {$rows($bit) + $above + 1.2}]
    }
    set extent [expr {max($fixed_cap / 2.0 + 0.2, 2.5)}]
    set rows(fixed) [grid [expr {$y + $extent}]]
    set rows(top) [expr {$rows(fixed) + $extent}]

    # below the array
    set rows(vss) -1.5
    set rows(pullup) -2.5
    set rows(well) -3.9
    set rows(switch) [grid [expr {$rows(well) - 0.9 - $tail_switch_w / double($tail_switch_nf) / 2.0}]]
    set rows(en_core) [expr {$rows(switch) - $tail_switch_w / double($tail_switch_nf) / 2.0 - 0.275}]
    set rows(tail) [grid [expr {$rows(en_core) - 0.735 - $unit_w / 2.0 - 0.275}]]
    set rows(rest_top) $rows(pullup)

    # above the array
    set rows(pair) [grid [expr {$rows(top) + 4.3}]]
}

# one half of the array
# s is -1 for the s_p half on the left and 1 for the s_n half on the right.
proc array_half {s} {
    global bits fixed_cap off_keeper_l rows col dev
    set side [expr {$s < 0 ? "p" : "n"}]
    set node [expr {$s < 0 ? "s_p" : "s_n"}]
    set mirror [expr {$s < 0 ? 0 : "h"}]
    foreach bit [dict keys $bits] {
        set b [dict get $bits $bit]
        set yc $rows($bit)
        set c [dict get $b cap_l]

        # unit, bottom plate inward
        set def [generate sky130_fd_pr__cap_mim_m3_1 w [dict get $b cap_w] l $c]
        lassign [cellbox $def] bx1 by1 bx2 by2
        place xct$bit$side $def $mirror [expr {$s * ($col(cap_inner) + $bx2)}] $yc
        set xouter [expr {$s * ($col(cap_inner) + $bx2 - $bx1)}]
        set xtop [expr {$s * ($col(cap_inner) + $bx2 - $bx1 - 0.395)}]

        # inner plate to the switch
        rect m3 [expr {$s * ($col(cap_inner) + 0.1)}] [expr {$yc - 0.55}] \
            [expr {$s * ($col(plate_via) - 0.2)}] [expr {$yc + 0.55}]
        via via2 [expr {$s * $col(plate_via)}] $rows($bit,plate_$side)

        # inner plate to the keepers
        rect m3 [expr {$xouter - $s * 0.1}] [expr {$yc - 0.25}] \
            [expr {$s * ($col(pkeeper) + 0.2)}] [expr {$yc + 0.25}]

        # top plate to bus
        set strap [expr {min(2.0, $c - 0.6) / 2.0}]
        rect m4 [expr {$xtop - $s * 0.6}] [expr {$yc - $strap}] [expr {$s * $col(bus)}] [expr {$yc + $strap}]

        # keepers, plate on top strip
        # The pfet keeper returns the plate to its own source node rather than vdd,
        # which keeps an off plate inside the rails.
        # The off keeper is shorter and shares the on keeper's gate line, so its plate strip is taken up to the plate on metal3.
        set length [dict get $b keeper_l]
        set ykeeper [expr {$yc - $length / 2.0 - 0.145}]
        foreach type {nfet pfet} x [list $col(nkeeper) $col(pkeeper)] name [list xmk$bit$side xmh$bit$side] \
                l [list $length $off_keeper_l] {
            mos $name $type [dict get $b keeper_w] $l 1 [expr {$s < 0 ? 90 : 270}] [expr {$s * $x}] $ykeeper topc 1 botc 0
            lassign [lsort -real -index 1 $dev($name,strips)] bottom top
            via via1 {*}$top h
            via via2 {*}$top
            lassign $top xt yt
            if {$yt < $yc} {
                wire m3 0.34 $xt [expr {$yt - 0.17}] $xt $yc
            }

            # sources, the on keeper's to the rest column and the off keeper's down to the bus
            lassign $bottom xb yb
            via via1 $xb $yb h
            if {$type eq "nfet"} {
                wire m2 0.26 $xb $yb [expr {$s * $col(rest)}] $yb
                set rows(rest_top) [expr {max($rows(rest_top), $yb)}]
            } else {
                wire m2 0.37 $xb $yb $xb [expr {$yb - 0.4}]
                stack $xb [expr {$yb - 0.4}] 2 4
            }
        }

        # supply taps below keepers
        stack [expr {$s * $col(vtap)}] [expr {$yb - 0.4}] 0 2
        stack [expr {$s * $col(ntap)}] [expr {$yb - 0.4}] 0 2

        # trim line and pin
        set xend [expr {$s < 0 ? $col(edge) : $col(pkeeper) + 0.8}]
        wire m1 0.2 [expr {$s * $rows($bit,jog)}] $ykeeper [expr {$s * $xend}] $ykeeper
        set rows($bit,trim) $ykeeper
        if {$s < 0} {
            label_port trim$bit m1 [expr {0.1 - $col(edge)}] $ykeeper
        }
    }

    # fixed timing capacitor
    # xc1 has its top plate on s_p and sits on the left, xc2 the reverse.
    set yc $rows(fixed)
    set c $fixed_cap
    set def [generate sky130_fd_pr__cap_mim_m3_1 w $c l $c]
    lassign [cellbox $def] bx1 by1 bx2 by2
    place [expr {$s < 0 ? "xc1" : "xc2"}] $def $mirror [expr {$s * ($col(cap_inner) + $bx2)}] $yc
    set xtop [expr {$s * ($col(cap_inner) + $bx2 - $bx1 - 0.395)}]
    set strap [expr {min(2.0, $c - 0.6) / 2.0}]
    rect m4 [expr {$xtop - $s * 0.6}] [expr {$yc - $strap}] [expr {$s * $col(bus)}] [expr {$yc + $strap}]

    # bottom plate across on metal5
    set ys [expr {$yc - $s * 1.7}]
    set xv [expr {$s * ($col(cap_inner) - 0.3)}]
    rect m4 [expr {$s * ($col(cap_inner) + 0.5)}] [expr {$ys - 0.8}] \
        [expr {$s * ($col(cap_inner) - 1.1)}] [expr {$ys + 0.8}]
    via via4 $xv $ys
    via via4 [expr {-$s * $col(bus)}] $ys
    wire m5 1.6 $xv $ys [expr {-$s * $col(bus)}] $ys
}

# trim switches on the axis
proc array_switches {} {
    global bits rows col dev
    foreach bit [dict keys $bits] {
        set b [dict get $bits $bit]
        set yc $rows($bit)
        set nf [dict get $b switch_nf]
        mos xmt$bit nfet [dict get $b switch_w] 0.15 $nf 0 0 $yc
        set yg $dev(xmt$bit,gate)
        set xring $rows($bit,jog)

        # gate ring
        foreach y [list $yg [expr {-$yg}]] {
            wire m1 0.23 [expr {-$xring - 0.1}] [expr {$yc + $y}] [expr {$xring + 0.1}] [expr {$yc + $y}]
        }
        set ylow [expr {min($rows($bit,trim) - 0.1, $yc - $yg - 0.115)}]
        foreach x [list [expr {-$xring}] $xring] {
            wire m1 0.2 $x $ylow $x [expr {$yc + $yg + 0.115}]
        }

        # substrate tap
        set yt [expr {$yc + $yg + 0.7}]
        tap psd psc 0 $yt
        stack 0 $yt 0 3

        # plate tracks
        # With one finger the strips are the two plates, with more the outer strips are plate_n.
        set xp {}
        set xn {}
        for {set k 0} {$k <= $nf} {incr k} {
            set x [lindex [strip xmt$bit $k] 0]
            if {($k + $nf) % 2} { lappend xp $x } else { lappend xn $x }
        }
        foreach x $xp { via via1 $x $rows($bit,plate_p) v }
        foreach x $xn { via via1 $x $rows($bit,plate_n) v }
        wire m2 0.26 [expr {-$col(plate_via)}] $rows($bit,plate_p) [expr {[lindex $xp end] + 0.13}] $rows($bit,plate_p)
        wire m2 0.26 [expr {[lindex $xn 0] - 0.13}] $rows($bit,plate_n) $col(plate_via) $rows($bit,plate_n)
    }
}

# wells, taps, rails, buses
proc array_frame {} {
    global rows col
    set y2 [expr {$rows(top) + 0.5}]
    foreach s {-1 1} {
        rect nwell [expr {$s * $col(nwell_inner)}] $rows(well) [expr {$s * $col(nwell_outer)}] [expr {$y2 + 0.3}]
        foreach x [list $col(vtap) $col(ntap)] diff {psd nsd} cont {psc nsc} y1 [list -0.5 [expr {$rows(well) + 0.3}]] {
            set x [expr {$s * $x}]
            rect $diff [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
            rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
            rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
        }
        set x [expr {$s * $col(vtap)}]
        wire m2 0.4 $x [expr {$rows(vss) - 0.2}] $x $y2
        via via2 $x $rows(vss)
        set x [expr {$s * $col(ntap)}]
        wire m2 0.4 $x [expr {$rows(pullup) - 0.2}] $x $y2
        set x [expr {$s * $col(bus)}]
        wire m4 $col(bus_width) $x [expr {$rows(switch) - 0.2}] $x $y2

        # rest column beside the on keepers
        set x [expr {$s * $col(rest)}]
        wire m2 0.26 $x [expr {$rows(pullup) - 0.13}] $x [expr {$rows(rest_top) + 0.13}]
    }
    wire m3 0.5 [expr {-$col(vtap)}] $rows(vss) $col(vtap) $rows(vss)

    # vss line on the axis
    wire m3 0.5 0 [expr {$rows(tail) - 1.6}] 0 [expr {$rows(pair) + 3.6}]
    stack 0 [expr {$rows(tail) - 1.6}] 1 3
}

# pull-ups and tail switches
proc bottom {} {
    global rows col dev tail_switch_w tail_switch_nf pullup_w rest_switch_l rest_w rest_nf
    set ypu $rows(pullup)
    set ysw $rows(switch)
    foreach s {-1 1} {
        set x [expr {$s * $col(bus)}]

        # tail switch
        set name [expr {$s < 0 ? "xmsp" : "xmsn"}]
        mos $name nfet $tail_switch_w 0.15 $tail_switch_nf 0 $x $ysw
        set yg $dev($name,gate)
        set xring [expr {$dev($name,half) + 0.35}]
        foreach y [list $yg [expr {-$yg}]] {
            wire m1 0.23 [expr {$x - $xring - 0.1}] [expr {$ysw + $y}] [expr {$x + $xring + 0.1}] [expr {$ysw + $y}]
        }
        foreach xx [list [expr {$x - $xring}] [expr {$x + $xring}]] {
            wire m1 0.2 $xx [expr {$ysw - $yg - 0.115}] $xx [expr {$ysw + $yg + 0.115}]
        }
        set tails {}
        for {set k 0} {$k <= $tail_switch_nf} {incr k} {
            set sx [lindex [strip $name $k] 0]
            if {$k % 2} {
                via via1 $sx [expr {$ysw + 0.6}] v
                stack $sx [expr {$ysw + 0.6}] 2 4
            } else {
                via via1 $sx [expr {$ysw - 0.6}] v
                lappend tails $sx
            }
        }
        wire m2 0.26 [lindex $tails 0] [expr {$ysw - 0.6}] [lindex $tails end] [expr {$ysw - 0.6}]

        # tail down on metal3
        set yt [expr {$rows(tail) - $s * 0.35}]
        via via2 $x [expr {$ysw - 0.6}]
        wire m3 0.4 $x [expr {$ysw - 0.6}] $x $yt
        via via2 $x $yt

        # start-state pull-up on s_p, rest switch on s_n
        # xmup joins s_p on its inner strip and vdd on its outer one, xmun joins s_n on its outer strip and rest on its inner one.
        # The longer xmun sits 0.2 um inward, so that its diffusion keeps its distance from the vdd tap.
        set name [expr {$s < 0 ? "xmup" : "xmun"}]
        set xc [expr {$s < 0 ? $x : $x - 0.2}]
        mos $name pfet $pullup_w [expr {$s < 0 ? 0.15 : $rest_switch_l}] 1 0 $xc $ypu topc 0 botc 1
        lassign [strip $name [expr {$s < 0 ? 1 : 0}]] xi yi
        lassign [strip $name [expr {$s < 0 ? 0 : 1}]] xo yo
        via via1 $xi $yi v
        via via1 $xo $yo v
        if {$s < 0} {
            wire m2 0.26 $xi $yi $xi [expr {$ypu + 0.7}]
            stack $xi [expr {$ypu + 0.7}] 2 4
            wire m2 0.26 $xo $yo [expr {$s * $col(ntap)}] $yo
        } else {
            wire m2 0.26 $xo $yo $xo [expr {$ypu + 0.7}]
            stack $xo [expr {$ypu + 0.7}] 2 4
            set xrest $xi
        }
        set switch [expr {$s < 0 ? "xmsp" : "xmsn"}]
        wire m1 0.23 $xc [expr {$ypu - $dev($name,gate)}] $xc [expr {$ysw + $dev($switch,gate)}]
    }

    # en_core along the switches
    wire m1 0.23 [expr {-$col(bus)}] $rows(en_core) $col(bus) $rows(en_core)
    label_port en_core m1 0 $rows(en_core)

    # rest pull-down on the axis, its lower gate row on en_core
    # The middle strip is rest and the outer strips are vss, taken to the vss line on the axis.
    set wf [expr {$rest_w / double($rest_nf)}]
    set yr [expr {$rows(en_core) + $wf / 2.0 + 0.275}]
    mos xmrest nfet $rest_w 0.15 $rest_nf 0 0 $yr
    set yg $dev(xmrest,gate)
    set xring [expr {$dev(xmrest,half) + 0.35}]
    foreach y [list $yg [expr {-$yg}]] {
        wire m1 0.23 [expr {-$xring - 0.1}] [expr {$yr + $y}] [expr {$xring + 0.1}] [expr {$yr + $y}]
    }
    foreach x [list [expr {-$xring}] $xring] {
        wire m1 0.2 $x [expr {$yr - $yg - 0.115}] $x [expr {$yr + $yg + 0.115}]
    }
    set sources {}
    for {set k 0} {$k <= $rest_nf} {incr k} {
        set sx [lindex [strip xmrest $k] 0]
        if {$k % 2} {
            via via1 $sx [expr {$yr + 0.6}] v
            wire m2 0.26 $sx [expr {$yr + 0.6}] $sx $ypu
        } else {
            via via1 $sx [expr {$yr - 0.6}] v
            lappend sources $sx
        }
    }
    wire m2 0.26 [lindex $sources 0] [expr {$yr - 0.6}] [lindex $sources end] [expr {$yr - 0.6}]
    via via2 0 [expr {$yr - 0.6}]

    # rest across, from the left keeper column to xmun
    wire m2 0.26 [expr {-$col(rest)}] $ypu $xrest $ypu
}

# tail row
# Two fingers share each drain strip, so the units come in pairs. Drain strip d runs from 0 to 22
# with dummies at the ends, the diode at 11, and tail_p and tail_n alternating out from it in mirror.
proc tail_row {} {
    global rows col dev tail_units diode_units unit_w unit_l
    set pairs [expr {($tail_units * 2 + $diode_units) / 2 + 2}]
    set nf [expr {$pairs * 2}]
    set y $rows(tail)
    mos xmtail nfet [expr {$unit_w * $nf}] $unit_l $nf 0 0 $y topc 1 botc 0
    set xs [lmap p $dev(xmtail,strips) {lindex $p 0}]
    set mid [expr {$pairs / 2}]
    set ybar [expr {$y - 1.6}]
    set ygate [expr {$y + $dev(xmtail,gate)}]
    set edge [expr {$unit_w / 2.0 - 0.1}]

    # drains
    for {set d 0} {$d < $pairs} {incr d} {
        set x [lindex $xs [expr {2 * $d + 1}]]
        set m [expr {abs($d - $mid)}]
        if {$d == 0 || $d == $pairs - 1} {
            wire m1 0.23 $x $ybar $x [expr {$y - $edge}]
        } elseif {$m == 0} {
            wire m1 0.23 $x [expr {$y + $edge}] $x $ygate
        } else {
            via via1 $x [expr {$y + ($m % 2 ? -0.35 : 0.35)}] v
        }
    }
    wire m2 0.4 [lindex $xs 1] [expr {$y + 0.35}] [lindex $xs end-1] [expr {$y + 0.35}]
    wire m2 0.4 [lindex $xs 1] [expr {$y - 0.35}] [lindex $xs end-1] [expr {$y - 0.35}]

    # sources to the vss bar
    for {set k 0} {$k <= $nf} {incr k 2} {
        set x [lindex $xs $k]
        wire m1 0.23 $x $ybar $x [expr {$y - $edge}]
    }
    tap_strip [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $ybar
    set col(cell) [expr {[lindex $xs end] + 0.3}]
    label_port vss m1 1.0 $ybar

    # unit and dummy gates
    set f [expr {[lindex $xs 1] - [lindex $xs 0]}]
    set pad [expr {($unit_l - 0.16) / 2.0 + 0.06}]
    wire m1 0.23 [expr {[lindex $xs 2] + $f / 2.0 - $pad}] $ygate [expr {[lindex $xs end-2] - $f / 2.0 + $pad}] $ygate
    label_port ibias m1 0 $ygate
    foreach k {0 end} dir {1 -1} {
        set x [lindex $xs $k]
        wire m1 0.23 $x [expr {$y + $edge}] $x $ygate
        wire m1 0.23 [expr {$x - $dir * 0.115}] $ygate [expr {$x + $dir * (1.5 * $f + $pad)}] $ygate
    }
}

# pair
# The row is dummy, M1, M2, M2, M1, dummy, each device in two units of half its fingers.
# Four metal2 tracks run along it, and metal3 over each unit joins its gate to the other device's drain.
proc pair_row {} {
    global rows col dev pair_w pair_nf
    set y $rows(pair)
    set nf [expr {$pair_nf / 2}]
    set w [expr {$pair_w / 2.0}]
    set half [mos_half 0.15 $nf]
    set dhalf [mos_half 0.15 2]
    set inner [expr {0.9 + 3 * $half}]
    set track [dict create s_p 1.8 drn_p 0.6 drn_n -0.6 s_n -1.8]
    set units [list \
        [list xm1a [expr {-$inner}] s_p drn_p drn_n] \
        [list xm2a [expr {-(0.3 + $half)}] s_n drn_n drn_p] \
        [list xm2b [expr {0.3 + $half}] s_n drn_n drn_p] \
        [list xm1b $inner s_p drn_p drn_n]]
    set ends {}
    foreach u $units {
        lassign $u name x source drain gate

        # Strips stay on li without the metal1 of the generator, which halves the drain to source coupling.
        mos $name nfet $w 0.15 $nf 0 $x $y viasrc 0 viadrn 0
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [lindex [strip $name $k] 0]
            set net [expr {$k % 2 ? $drain : $source}]
            via mcon $sx [expr {$y + [dict get $track $net]}]
            via via1 $sx [expr {$y + [dict get $track $net]}] v
            dict lappend ends $net $sx
        }

        # cross-coupled gates
        set yg $dev($name,gate)
        set xg [expr {($nf - 1) / 2.0 * $dev($name,dx) + 0.145}]
        foreach sy {1 -1} {
            wire m1 0.23 [expr {$x - $xg}] [expr {$y + $sy * $yg}] [expr {$x + $xg}] [expr {$y + $sy * $yg}]
            via via1 $x [expr {$y + $sy * ($yg + 0.05)}] h
            via via2 $x [expr {$y + $sy * ($yg + 0.05)}]
        }
        wire m3 0.4 $x [expr {$y - $yg - 0.05}] $x [expr {$y + $yg + 0.05}]
        via via2 $x [expr {$y + [dict get $track $gate]}]
    }

    # tracks and source buses
    foreach net {s_p drn_p drn_n s_n} {
        set xs [lsort -real [dict get $ends $net]]
        set x1 [expr {$net eq "s_p" ? -$col(bus) : min([lindex $xs 0] - 0.13, -$inner)}]
        set x2 [expr {$net eq "s_n" ? $col(bus) : max([lindex $xs end] + 0.13, $inner)}]
        wire m2 0.5 $x1 [expr {$y + [dict get $track $net]}] $x2 [expr {$y + [dict get $track $net]}]
    }
    foreach s {-1 1} net {s_p s_n} {
        set yt [expr {$y + [dict get $track $net]}]
        stack [expr {$s * $col(bus)}] $yt 2 4
        wire m4 $col(bus_width) [expr {$s * $col(bus)}] $rows(top) [expr {$s * $col(bus)}] [expr {$yt + 0.5}]
    }

    # dummies, all on vss
    set xd [expr {1.5 + 4 * $half + $dhalf}]
    foreach s {-1 1} name {xmpda xmpdb} {
        mos $name nfet [expr {2 * $w / $nf}] 0.15 2 0 [expr {$s * $xd}] $y
        rect m1 [expr {$s * $xd - $dhalf}] [expr {$y - 3.75}] [expr {$s * $xd + $dhalf}] [expr {$y + 3.75}]
    }

    # substrate taps
    set xt [expr {$xd + $dhalf + 0.3}]
    foreach sy {1 -1} {
        tap_strip [expr {-$xt}] $xt [expr {$y + $sy * 3.6}]
        stack 0 [expr {$y + $sy * 3.6}] 1 3
    }
}

# res_high_po generator of a strip width
proc res_device {w} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
}

# head pad from the middle of a strip
proc res_pad {l} {
    return [expr {([grid $l] - 0.16) / 2.0 + 1.08}]
}

# substrate ring through the middles of its sides, open on one side if told
# The contact stops short of the corners, as in the generators' own rings.
proc ring {x1 y1 x2 y2 {open ""}} {
    set sides [dict create bottom [list $x1 $y1 $x2 $y1] top [list $x1 $y2 $x2 $y2] \
        left [list $x1 $y1 $x1 $y2] right [list $x2 $y1 $x2 $y2]]
    dict for {side s} $sides {
        if {$side eq $open} {
            continue
        }
        lassign $s a b c d
        foreach layer {psd li} {
            rect $layer [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        }
        if {$a == $c} {
            rect psc [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$a + 0.085}] [expr {$d - 0.4}]
        } else {
            rect psc [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$b + 0.085}]
        }
    }
}

# leg columns from the left, the same in both rows
# A bit of parallel strips has its p strips, a dummy and its n strips, so that no p strip's end faces an n strip's.
# A series bit has its n and p strips mirrored about its middle, strip 0 of each side innermost.
proc leg_columns {} {
    global legs leg_order
    set columns [list dummy]
    foreach bit $leg_order {
        set c [dict get $legs $bit strips]
        if {[dict get $legs $bit series]} {
            for {set i [expr {$c - 1}]} {$i >= 0} {incr i -1} {
                lappend columns [list $bit n $i]
            }
            for {set i 0} {$i < $c} {incr i} {
                lappend columns [list $bit p $i]
            }
        } else {
            for {set i 0} {$i < $c} {incr i} {
                lappend columns [list $bit p $i]
            }
            lappend columns dummy
            for {set i 0} {$i < $c} {incr i} {
                lappend columns [list $bit n $i]
            }
        }
    }
    lappend columns dummy
    return $columns
}

# net at one end of a leg strip
# The near end faces the switches. A series half starts and ends there, its mid on strip 0 and its vdd or tap end
# on its outer strip, and joint j joins strips j and j + 1, at the far end when j is even.
proc leg_end {half bit side i end} {
    global legs
    set c [dict get $legs $bit strips]
    set outer [expr {$half eq "u" ? "vdd" : "tap $side"}]
    if {![dict get $legs $bit series]} {
        return [expr {$end eq "near" ? "mid $side $bit" : $outer}]
    }
    if {$c % 2} {
        error "bit $bit: a series half of $c strips would end at its far end"
    }
    if {$end eq "near"} {
        if {$i == 0} {
            return "mid $side $bit"
        }
        if {$i == $c - 1} {
            return $outer
        }
        return "joint $side $bit [expr {$i % 2 ? $i : $i - 1}]"
    }
    return "joint $side $bit [expr {$i % 2 ? $i - 1 : $i}]"
}

proc column_x {k} {
    global geo
    return [expr {$geo(leg,x0) + $k * $geo(leg,dx)}]
}

proc column_l {k} {
    global geo legs leg_dummy_l
    set column [lindex $geo(columns) $k]
    return [expr {$column eq "dummy" ? $leg_dummy_l : [dict get $legs [lindex $column 0] l]}]
}

# head of a strip, its middle or its tip
# Strips start at the near tip of their row, so that a longer strip reaches further from the switches.
proc head {half k end {at middle}} {
    global geo
    set sign [expr {$half eq "u" ? 1 : -1}]
    set l [column_l $k]
    set y [expr {$geo($half,near) + $sign * ($end eq "near" ? 1.08 : 2 * [res_pad $l] + 1.08)}]
    if {$at eq "tip"} {
        set y [expr {$y + ($end eq "near" ? -1 : 1) * $sign * 1.08}]
    }
    return $y
}

# switch strips of one net
# A switch of one finger has mid_b on its strip nearer the middle of its bit, clear of the gate bar between the
# pair; others have mid_b on the even strips and mid_a on the odd ones.
proc switch_strips {bit side net} {
    global geo dev
    set xs [lmap p $dev(xsw$side$bit,strips) {lindex $p 0}]
    if {[llength $xs] == 2} {
        lassign $xs x1 x2
        set near_first [expr {abs($x1 - $geo(centre$bit)) < abs($x2 - $geo(centre$bit))}]
        set inner [expr {$near_first ? $x1 : $x2}]
        set outer [expr {$near_first ? $x2 : $x1}]
        return [expr {$net eq "a" ? $outer : $inner}]
    }
    set picked {}
    for {set k [expr {$net eq "a" ? 1 : 0}]} {$k < [llength $xs]} {incr k 2} {
        lappend picked [lindex $xs $k]
    }
    return $picked
}

# floorplan above the pair
# The loads sit on the pair, then the lower halves of the legs, a band of switches between the strips' near ends,
# and the upper halves. The legs take the left of the width, and the right is kept free for a fine-trim DAC of four
# legs a side on a part of each load of its own.
proc plan_top {} {
    global rows col geo legs leg_order leg_w load_w load_a_l load_b_l leg_dummy_l
    set y $rows(pair)

    # loads, R_b on the axis and R_a on its left
    foreach part {a b} l [list $load_a_l $load_b_l] {
        set def [generate [res_device $load_w] l $l nx 6 guard 1]
        lassign [cellbox $def] bx1 by1 bx2 by2
        set geo(load_$part) $def
        set geo(load_$part,yring) [expr {$by2 - 0.265}]
        set geo(load_$part,pad) [res_pad $l]
        set geo(load,xring) [expr {$bx2 - 0.265}]
    }
    set geo(load,dx) [expr {$load_w + 0.48}]
    set geo(load_b,x) 0
    set geo(load_b,y) [expr {$y + 4.3 + $geo(load_b,yring)}]
    set geo(load,top) [expr {$geo(load_b,y) + $geo(load_b,yring)}]
    set geo(load_a,x) [expr {-2 * $geo(load,xring) - 0.6}]
    set geo(load_a,y) [expr {$geo(load,top) - $geo(load_a,yring)}]
    set geo(load,tap) [expr {$geo(load_b,y) + $geo(load_b,pad)}]

    # leg columns and groups
    set geo(leg,dx) [expr {$leg_w + 0.48}]
    set geo(leg,x0) [expr {-$col(ntap) + 1.2}]
    set geo(columns) [leg_columns]
    set geo(leg,x1) [column_x [expr {[llength $geo(columns)] - 1}]]
    set geo(leg,ring) [expr {$leg_w / 2.0 + 0.565}]
    set lmax $leg_dummy_l
    foreach bit $leg_order {
        set geo(group$bit) [lsearch -index 0 $geo(columns) $bit]
        set lmax [expr {max($lmax, [dict get $legs $bit l])}]
    }
    set span [expr {[grid $lmax] + 4.16}]

    # rows and band, from the loads up
    # The near tips keep 0.48 um from the switches' gate contacts.
    set geo(l,ring) [expr {$geo(load,top) + 1.6}]
    set geo(l,near) [expr {$geo(l,ring) + 1.0 + $span}]
    set geo(switch) [expr {$geo(l,near) + 2.75}]
    set geo(u,near) [expr {$geo(switch) + 2.75}]
    set geo(u,ring) [expr {$geo(u,near) + $span + 1.6}]
    set geo(mid,dy) 2.45
    set geo(vdd) [expr {$geo(u,near) + $span + 1.0}]
    foreach side {p n} y [list [expr {$geo(load,top) + 0.8}] [expr {$geo(load,tap) - 2.6}]] {
        set geo(tapbar,$side) $y
        set geo(drops,$side) {}
    }
    set geo(ndrops) {}

    # switch pairs
    # A pair sits on the middle of its bit and spreads where its switches are wider than their strips. The inner
    # strips of a parallel bit keep room for the gate strap between them.
    # Gate lines fall from left to right, so that each line rises to its bit's upper gate bar clear of the others.
    set k 0
    foreach bit $leg_order {
        set b [dict get $legs $bit]
        set c [dict get $b strips]
        set nf [dict get $b switch_nf]
        set h [mos_half 0.15 $nf]
        set g $geo(group$bit)
        if {[dict get $b series]} {
            set centre [column_x [expr {$g + $c - 0.5}]]
            set sep [expr {max($geo(leg,dx) / 2.0, $h + 0.135)}]
            set geo(pair$bit,p) [expr {$centre + $sep}]
            set geo(pair$bit,n) [expr {$centre - $sep}]
        } else {
            set centre [column_x [expr {$g + $c}]]
            set sep [expr {max(($c + 1) / 2.0 * $geo(leg,dx), $h - 0.145 + 0.42)}]
            set geo(pair$bit,p) [expr {$centre - $sep}]
            set geo(pair$bit,n) [expr {$centre + $sep}]
        }
        set geo(centre$bit) $centre
        set geo(pair$bit,x1) [expr {$centre - $sep - $h}]
        set geo(pair$bit,x2) [expr {$centre + $sep + $h}]
        set geo(line$bit) [expr {$geo(switch) + 1.4 - 0.7 * $k}]
        incr k
    }

    # A parallel bit's pair moves away from a series bit's small switches, to keep 0.8 um between them.
    foreach a [lrange $leg_order 0 end-1] b [lrange $leg_order 1 end] {
        set short [expr {0.8 - ($geo(pair$b,x1) - $geo(pair$a,x2))}]
        if {$short > 0 && [dict get $legs $a series] != [dict get $legs $b series]} {
            set move [expr {[dict get $legs $a series] ? $b : $a}]
            set d [expr {$move eq $a ? -$short : $short}]
            foreach key {pair$move,p pair$move,n pair$move,x1 pair$move,x2 centre$move} {
                set geo([subst $key]) [expr {$geo([subst $key]) + $d}]
            }
        }
    }
    set last {}
    foreach bit $leg_order {
        if {$last ne "" && $geo(pair$bit,x1) - $geo(pair$last,x2) < 0.3} {
            error "switches of bits $last and $bit are too close"
        }
        set last $bit
    }
    set geo(switch,x1) [expr {$geo(pair$last,x2) + 0.3}]
}

# loads
# R_b is dummy, p, n, n, p, dummy and R_a the reverse, dummy, n, p, p, n, dummy, so that each tap has two strips
# beside a dummy. R_a has vdd at its lower end, so that both rows have their taps along the top.
proc loads {} {
    global rows geo col
    set y $rows(pair)
    set dx $geo(load,dx)
    foreach part {a b} {
        place xrload$part $geo(load_$part) 0 $geo(load_$part,x) $geo(load_$part,y)
    }
    foreach x {-2.0 2.0} {
        via mcon $x [expr {$y + 4.3}]
        wire m1 0.23 $x [expr {$y + 3.6}] $x [expr {$y + 4.3}]
    }
    rect li [expr {$geo(load_a,x) + $geo(load,xring)}] [expr {$geo(load,top) - 0.085}] \
        [expr {-$geo(load,xring)}] [expr {$geo(load,top) + 0.085}]

    # dummies to the rings
    foreach part {a b} {
        set xc $geo(load_$part,x)
        set yc $geo(load_$part,y)
        set pad $geo(load_$part,pad)
        foreach s {-1 1} {
            set x [expr {$xc + $s * 2.5 * $dx}]
            set xr [expr {$xc + $s * $geo(load,xring)}]
            foreach sy {1 -1} {
                rect m1 $x [expr {$yc + $sy * $pad - 0.3}] [expr {$xr + $s * 0.115}] [expr {$yc + $sy * $pad + 0.3}]
                via mcon $xr [expr {$yc + $sy * $pad}]
            }
        }
    }

    # drains, down to the pair's tracks
    # The down-leads keep clear of the vss line on the axis whatever the width of the strips.
    set yd [expr {$geo(load_b,y) - $geo(load_b,pad)}]
    set xd [expr {max(0.5 * $dx, 0.945)}]
    foreach net {drn_p drn_n} dy {0.6 -0.6} ks {{1 4} {2 3}} x [list [expr {-$xd}] $xd] {
        set yb [expr {$yd + $dy}]
        wire m2 0.37 [expr {-1.5 * $dx - 0.185}] $yb [expr {1.5 * $dx + 0.185}] $yb
        foreach k $ks {
            via via1 [expr {($k - 2.5) * $dx}] $yb v
        }
        via via2 $x $yb
        via via2 $x [expr {$y + $dy}]
        wire m3 0.4 $x [expr {$y + $dy}] $x $yb
        label_port $net m3 $x [expr {$y + 3.0}]
    }

    # vdd along the foot of R_a, out to the left rail
    set yv [expr {$geo(load_a,y) - $geo(load_a,pad)}]
    wire m2 0.4 [expr {-$col(ntap)}] $yv [expr {$geo(load_a,x) + 1.5 * $dx + 0.13}] $yv
    foreach k {1 2 3 4} {
        via via1 [expr {$geo(load_a,x) + ($k - 2.5) * $dx}] $yv v
    }
}

# metal path through its corners, each leg reaching half a width past its ends
proc path {layer width points} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# tap column, the vertical form of tap_strip
proc tap_column {x y1 y2 {diff psd} {cont psc}} {
    rect $diff [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    wire m1 0.3 $x $y1 $x $y2
}

# column of a run nearest to one of the places given
proc nearest_column {run xs} {
    set best {}
    foreach k $run {
        foreach x $xs {
            set d [expr {abs([column_x $k] - $x)}]
            if {$best eq "" || $d < [lindex $best 1]} {
                set best [list $k $d]
            }
        }
    }
    return [lindex $best 0]
}

# leg rows
# The strips' heads carry no metal of their own, which would double the coupling between neighbouring heads, and
# each connection takes a contact only where it needs one. Joints are local interconnect across the two heads' tips.
# A vdd or tap end of a series half at the near end is taken over the strips to the far end of the next strip but
# one of the same net outside its bit, so that the line passes no joint's head. Lines of tap_p keep to metal3 and
# lines of tap_n to metal4, since the extraction couples lines on one metal however far apart they run.
proc leg_rows {} {
    global geo legs leg_w
    set columns $geo(columns)
    set last [expr {[llength $columns] - 1}]
    set defs [dict create]
    foreach half {u l} {
        set sign [expr {$half eq "u" ? 1 : -1}]
        set near $geo($half,near)

        # strips
        for {set k 0} {$k <= $last} {incr k} {
            set l [column_l $k]
            if {![dict exists $defs $l]} {
                dict set defs $l [generate [res_device $leg_w] l $l nx 1 guard 0 vias 0]
            }
            place xleg$half$k [dict get $defs $l] 0 [column_x $k] [expr {$near + $sign * ([res_pad $l] + 1.08)}]
        }

        # ring, open towards the switches
        set xr1 [expr {$geo(leg,x0) - $geo(leg,ring)}]
        set xr2 [expr {$geo(leg,x1) + $geo(leg,ring)}]
        ring $xr1 [expr {min($near, $geo($half,ring))}] $xr2 [expr {max($near, $geo($half,ring))}] \
            [expr {$half eq "u" ? "bottom" : "top"}]

        # dummies
        # The end dummies tie to the ring's sides. The dummies between a bit's p and n strips tie to the far side,
        # and their near heads follow on metal3.
        for {set k 0} {$k <= $last} {incr k} {
            if {[lindex $columns $k] ne "dummy"} {
                continue
            }
            set x [column_x $k]
            if {$k == 0 || $k == $last} {
                set xr [expr {$k == 0 ? $xr1 : $xr2}]
                foreach end {near far} {
                    set yh [head $half $k $end]
                    rect li $x [expr {$yh - 0.085}] $xr [expr {$yh + 0.085}]
                }
                continue
            }
            set yt [head $half $k far tip]
            rect li [expr {$x - 0.085}] [expr {$yt - $sign * 0.2}] [expr {$x + 0.085}] $geo($half,ring)
            set y1 [expr {[head $half $k near] + $sign * 0.6}]
            set y2 [expr {[head $half $k far] - $sign * 0.6}]
            stack $x $y1 0 3
            stack $x $y2 0 3
            wire m3 0.3 $x $y1 $x $y2

            # Below the lower row the line goes on down to the loads on metal3 and metal4, a wall between the
            # tap_p line on metal3 and the tap_n line on metal4 beside it.
            if {$half eq "l"} {
                set y3 [expr {$geo(load,top) + 1.2}]
                wire m3 0.3 $x $y2 $x $y3
                wire m4 0.3 $x $y2 $x $y3
                via via3 $x $y2
                via via3 $x $y3
            }
        }

        # nets at both ends
        set ends [dict create]
        for {set k 1} {$k < $last} {incr k} {
            set column [lindex $columns $k]
            if {$column ne "dummy"} {
                foreach end {near far} {
                    dict lappend ends [list $end {*}[leg_end $half {*}$column $end]] $k
                }
            }
        }

        # joints
        dict for {key ks} $ends {
            if {[lindex $key 1] ne "joint"} {
                continue
            }
            lassign $ks k1 k2
            if {abs($k2 - $k1) != 1} {
                error "joint $key joins strips that are not neighbours"
            }
            set yt [head $half $k1 [lindex $key 0] tip]
            set inward [expr {[lindex $key 0] eq "near" ? $sign : -$sign}]
            rect li [column_x [expr {min($k1, $k2)}]] $yt [column_x [expr {max($k1, $k2)}]] \
                [expr {$yt + $inward * 0.17}]
        }

        # crossings from the near vdd and tap ends
        set targets [dict create]
        dict for {key ks} $ends {
            lassign $key end kind side
            if {$end ne "near" || $kind ni {vdd tap}} {
                continue
            }
            set net [lrange $key 1 end]
            foreach k $ks {
                set target {}
                foreach step {2 1} {
                    foreach t [list [expr {$k - $step}] [expr {$k + $step}]] {
                        if {$target eq "" && [lsearch -exact [dict get $ends [list far {*}$net]] $t] >= 0} {
                            set target $t
                        }
                    }
                }
                if {$target eq ""} {
                    error "the near end of strip $half$k has no strip of its net beside its bit"
                }
                dict set targets $target $net
                set x [column_x $k]
                set xt [column_x $target]
                set y1 [expr {[head $half $k near] + $sign * 0.6}]
                set yj [expr {$near + $sign * 2.66}]
                set y2 [expr {$half eq "u" ? $geo(vdd) : [head $half $target far]}]
                set top [expr {$side eq "n" ? 4 : 3}]
                stack $x $y1 0 $top
                path [expr {$side eq "n" ? "m4" : "m3"}] 0.3 [list $x $y1 $x $yj $xt $yj $xt $y2]
                if {$half eq "u"} {
                    via via2 $xt $y2
                }
            }
        }

        # far ends
        # Each run of vdd or tap heads is joined along its tips, and one of its heads is taken on: a crossing's if it
        # has one, else for tap the one nearest a load head of its net or a dummy's. vdd goes up to the bar on
        # metal1, tap_p down to its bar above the loads on metal3, and tap_n on metal4 across the tap_p bar.
        set clear [load_heads]
        dict for {key ks} $ends {
            lassign $key end kind side
            if {$end ne "far" || $kind ni {vdd tap}} {
                continue
            }
            set runs {}
            foreach k [lsort -integer $ks] {
                if {[llength $runs] && [lindex $runs end end] == $k - 1} {
                    lset runs end [concat [lindex $runs end] $k]
                } else {
                    lappend runs [list $k]
                }
            }
            foreach run $runs {
                set yt [head $half [lindex $run 0] far tip]
                if {[llength $run] > 1} {
                    rect li [expr {[column_x [lindex $run 0]] - 0.175}] $yt \
                        [expr {[column_x [lindex $run end]] + 0.175}] [expr {$yt - $sign * 0.17}]
                }
                set drop {}
                foreach k $run {
                    if {[dict exists $targets $k]} {
                        set drop $k
                    }
                }
                if {$drop eq "" && $kind eq "vdd"} {
                    set drop [lindex $run [expr {[llength $run] / 2}]]
                } elseif {$drop eq ""} {
                    set drop [nearest_column $run [concat [dict get $clear $side] [dict get $clear dummy]]]
                }
                set x [column_x $drop]
                set yh [head $half $drop far]
                if {$kind eq "vdd"} {
                    if {[dict exists $targets $drop]} {
                        stack $x $yh 0 3
                    } else {
                        set yt [expr {$yt - 0.2}]
                        via mcon $x $yt
                        wire m1 0.23 $x $yt $x $geo(vdd)
                        via via1 $x $geo(vdd)
                    }
                    continue
                }
                if {$side eq "p"} {
                    lappend geo(drops,p) $x
                    stack $x $yh 0 3
                    wire m3 0.3 $x $yh $x $geo(tapbar,p)
                    via via2 $x $geo(tapbar,p)
                    continue
                }
                stack $x $yh 0 4
                lappend geo(ndrops) [list $x $yh]
            }
        }

        # mid ends, for the switches
        dict for {key ks} $ends {
            lassign $key end kind side bit
            if {$kind eq "mid"} {
                set geo(mid,$half,$side,$bit) $ks
            }
        }
    }

    # rings joined on local interconnect, to each other across the switches' band and down to the loads' ring
    set xr [expr {$geo(leg,x1) + $geo(leg,ring)}]
    rect li [expr {$xr - 0.085}] $geo(l,near) [expr {$xr + 0.085}] $geo(u,near)
    foreach x [list [expr {$geo(load_a,x) - 0.5}] $geo(leg,x1)] {
        rect li [expr {$x - 0.085}] [expr {$geo(load,top) - 0.085}] [expr {$x + 0.085}] [expr {$geo(l,ring) + 0.085}]
    }
}

# shunt switches
# Each pair sits between the near ends of its strips, its strips on local interconnect. Its gate bars are local
# interconnect above and below it, joined between the two switches, and the bit's gate line comes down to the upper
# bar there. Drains and sources leave across the bars on metal1, mid_a up and mid_b down, to a metal1 bar beside the
# tips of their strips.
proc shunt_switches {} {
    global geo legs leg_order dev switch_contact
    set y $geo(switch)
    foreach bit $leg_order {
        set b [dict get $legs $bit]
        set nf [dict get $b switch_nf]
        set wf [expr {double([dict get $b switch_w]) / $nf}]
        set contacts [expr {$nf > 1 ? {topc 1 botc 1} : {topc 1 botc 0}}]
        set cover [expr {min(100, round(100 * $switch_contact / $wf))}]
        set reach [expr {min($switch_contact, $wf) / 2.0 - 0.05}]
        foreach side {p n} {
            set orient [expr {$side eq "n" && ![dict get $b series] ? "h" : 0}]
            mos xsw$side$bit pfet [dict get $b switch_w] 0.15 $nf $orient $geo(pair$bit,$side) $y \
                viasrc 0 viadrn 0 viagate 0 diffcov $cover {*}$contacts
        }

        # gate bars and the gate line's drop
        set span [expr {($nf - 1) / 2.0 * $dev(xswp$bit,dx) + 0.165}]
        set x1 [expr {min($geo(pair$bit,p), $geo(pair$bit,n)) - $span}]
        set x2 [expr {max($geo(pair$bit,p), $geo(pair$bit,n)) + $span}]
        set bars [list [expr {$y + $wf / 2.0 + 0.32}]]
        if {$nf > 1} {
            lappend bars [expr {$y - $wf / 2.0 - 0.32}]
        }
        foreach yb $bars {
            rect li $x1 [expr {$yb - 0.085}] $x2 [expr {$yb + 0.085}]
        }
        set xc $geo(centre$bit)
        rect li [expr {$xc - 0.085}] [lindex $bars 0] [expr {$xc + 0.085}] [lindex $bars end]
        stack $xc [lindex $bars 0] 0 4
        path m4 0.34 [list $xc [lindex $bars 0] $xc $geo(line$bit)]

        # drains and sources to the heads
        foreach side {p n} {
            foreach net {a b} half {u l} sign {1 -1} {
                set ym [expr {$y + $sign * $reach}]
                set ybar [expr {$y + $sign * $geo(mid,dy)}]
                set xs [switch_strips $bit $side $net]
                foreach x $xs {
                    via mcon $x $ym
                    wire m1 0.23 $x $ym $x $ybar
                }
                set yh [expr {$geo($half,near) + $sign * 0.2}]
                foreach k $geo(mid,$half,$side,$bit) {
                    set x [column_x $k]
                    via mcon $x $yh
                    wire m1 0.23 $x $yh $x $ybar
                    lappend xs $x
                }
                wire m1 0.23 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] $ybar \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] $ybar
            }
        }
    }

    # well, with a tap at its right end taken up to the vdd bar
    set x1 [expr {$geo(pair[lindex $leg_order 0],x1) - 0.3}]
    set xt [expr {max($geo(switch,x1) + 0.5, $geo(leg,x1) + $geo(leg,ring) + 0.6)}]
    set geo(well,x1) $x1
    rect nwell $x1 [expr {$y - 2.25}] [expr {$xt + 0.5}] [expr {$y + 2.25}]
    tap_column $xt [expr {$y - 1.0}] [expr {$y + 1.0}] nsd nsc
    via via1 $xt $y
    wire m2 0.3 $xt $y $xt $geo(vdd)
}

# loads' tap heads by net, and their dummies' heads
proc load_heads {} {
    global geo
    set heads [dict create p {} n {} dummy {}]
    foreach part {a b} {
        foreach k {0 1 2 3 4 5} {
            set x [expr {$geo(load_$part,x) + ($k - 2.5) * $geo(load,dx)}]
            if {$k in {0 5}} {
                dict lappend heads dummy $x
            } else {
                dict lappend heads [expr {($k in {1 4}) == ($part eq "b") ? "p" : "n"}] $x
            }
        }
    }
    return $heads
}

# tap bars over the loads
# The p bar runs above the loads' heads and the n bar below them, over their bodies, so that neither passes a head
# of the other net. Each head reaches its bar on metal2 along its own length. A metal1 vss line between each p and
# n head halves their coupling, and a metal2 one between the bars keeps them from seeing each other.
# A tap_n line from the legs crosses the p bar on metal4 and lands on the nearest n head, or passes beside the
# p bar's end down to the n bar.
proc tap_bars {} {
    global geo
    set heads [load_heads]

    # vss lines between the p and n heads, tied to the ring
    set p [dict get $heads p]
    set n [dict get $heads n]
    foreach a $p {
        foreach b $n {
            if {abs(abs($b - $a) - $geo(load,dx)) < 0.01} {
                set x [expr {($a + $b) / 2.0}]
                wire m1 0.17 $x [expr {$geo(load,tap) - 1.15}] $x $geo(load,top)
                via mcon $x $geo(load,top)
            }
        }
    }

    # bars and the heads' leads
    set ends {}
    foreach side {p n} sign {1 -1} {
        set yb $geo(tapbar,$side)
        set yv [expr {$geo(load,tap) + $sign * 0.75}]
        set xs [concat [dict get $heads $side] $geo(drops,$side)]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.185}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.185}]
        wire m2 0.37 $x1 $yb $x2 $yb
        foreach x [dict get $heads $side] {
            via via1 $x $yv v
            wire m2 0.26 $x $yv $x $yb
        }
        set geo(tapbar,$side,x1) $x1
        set geo(tapbar,$side,x2) $x2
        lappend ends $x1 $x2
    }

    # tap_n lines from the legs
    set yj [expr {$geo(l,ring) + 0.45}]
    set yh [expr {$geo(load,tap) + 0.75}]
    foreach drop $geo(ndrops) {
        lassign $drop x y
        if {$x > $geo(tapbar,p,x1) - 0.5 && $x < $geo(tapbar,p,x2) + 0.5} {
            set xh [lindex $n 0]
            foreach h $n {
                if {abs($h - $x) < abs($xh - $x)} {
                    set xh $h
                }
            }
            path m4 0.3 [list $x $y $x $yj $xh $yj $xh $yh]
            stack $xh $yh 1 4
        } else {
            wire m4 0.3 $x $y $x $geo(tapbar,n)
            stack $x $geo(tapbar,n) 2 4
            lappend ends [expr {$x - 0.185}] [expr {$x + 0.185}]
            if {$x > $geo(tapbar,n,x2)} {
                wire m2 0.37 $geo(tapbar,n,x2) $geo(tapbar,n) [expr {$x + 0.185}] $geo(tapbar,n)
            } elseif {$x < $geo(tapbar,n,x1)} {
                wire m2 0.37 [expr {$x - 0.185}] $geo(tapbar,n) $geo(tapbar,n,x1) $geo(tapbar,n)
            }
        }
    }

    # vss line between the bars, tied to the dummies' heads
    set x1 [tcl::mathfunc::min {*}$ends]
    set x2 [tcl::mathfunc::max {*}$ends]
    wire m2 0.26 $x1 $geo(load,tap) $x2 $geo(load,tap)
    foreach x [dict get $heads dummy] {
        if {$x > $x1 && $x < $x2} {
            via via1 $x $geo(load,tap) v
        }
    }
}

# shunt code inverters, left of the legs
# Each column is a pfet over an nfet. The input comes in on metal3 below the inverters and rises on metal2 to the
# metal1 line beside the column, and the output goes out on metal4 to its bit's gate line.
proc shunt_inverters {} {
    global geo dev col inverter_n_w inverter_p_w
    set y $geo(switch)
    set yn [expr {$y - 1.45}]
    set yp [expr {$yn + 1.9}]
    set pitch 1.4
    set x0 [expr {-$col(ntap) - 1.3 - 4 * $pitch}]
    foreach bit {4 3 2 1 0} j {0 1 2 3 4} {
        set x [expr {$x0 + $j * $pitch}]
        mos xinvn$bit nfet $inverter_n_w 0.15 1 0 $x $yn topc 1 botc 0
        mos xinvp$bit pfet $inverter_p_w 0.15 1 0 $x $yp topc 0 botc 1

        # sources to the taps
        set xs [lindex [strip xinvp$bit 0] 0]
        wire m1 0.23 $xs $yp $xs [expr {$y + 1.5}]
        set xs [lindex [strip xinvn$bit 0] 0]
        wire m1 0.23 $xs $yn $xs [expr {$y - 2.15}]

        # output
        set xd [lindex [strip xinvp$bit 1] 0]
        set yl $geo(line$bit)
        via via1 $xd $yp v
        via via1 $xd $yn v
        wire m2 0.26 $xd [expr {min($yn, $yl)}] $xd [expr {max($yp, $yl)}]
        stack $xd $yl 2 4
        path m4 0.34 [list $xd $yl $geo(centre$bit) $yl]

        # input
        set yg1 [expr {$yn + $dev(xinvn$bit,gate)}]
        set yg2 [expr {$yp - $dev(xinvp$bit,gate)}]
        set xi [expr {$x - 0.65}]
        set ym [expr {($yg1 + $yg2) / 2.0}]
        wire m1 0.29 $x $yg1 $x $yg2
        wire m1 0.23 $xi $ym $x $ym
        wire m1 0.23 $xi [expr {$y - 1.86}] $xi [expr {$y + 1.02}]
        set yi [expr {$y - 2.75 - 0.65 * $j}]
        via via1 $xi [expr {$y - 1.7}]
        wire m2 0.26 $xi [expr {$y - 1.7}] $xi $yi
        via via2 $xi $yi
        wire m3 0.3 [expr {-$col(cell)}] $yi $xi $yi
        label_port ssc$bit m3 [expr {0.1 - $col(cell)}] $yi
    }
    set x4 [expr {$x0 + 4 * $pitch}]

    # taps and well, the well running on to the switches'
    tap_strip [expr {$x0 - 0.6}] [expr {$x4 + 0.45}] [expr {$y - 2.15}]
    tap_strip [expr {$x0 - 0.6}] [expr {-$col(ntap)}] [expr {$y + 1.5}] nsd nsc
    via via1 [expr {-$col(ntap)}] [expr {$y + 1.5}]
    rect nwell [expr {$x0 - 0.9}] [expr {$y - 0.6}] $geo(well,x1) [expr {$y + 1.95}]

    # substrate tap out to the lower leg row's ring, on local interconnect
    set xr [expr {$geo(leg,x0) - $geo(leg,ring)}]
    rect li [expr {$x4 + 0.4}] [expr {$y - 2.235}] [expr {$xr + 0.085}] [expr {$y - 2.065}]
    rect li [expr {$xr - 0.085}] $geo(l,near) [expr {$xr + 0.085}] [expr {$y - 2.065}]
}

# vdd bar and rails
# The bar runs along the upper legs' vdd end. The right rail steps out to the cell's edge above the pair, which
# keeps the room beside the legs clear.
proc supply {} {
    global rows col geo
    set yv $geo(vdd)
    set xe [expr {$col(cell) - 0.5}]
    set yj [expr {$rows(pair) + 4.6}]
    wire m2 0.5 [expr {-$col(ntap) - 0.2}] $yv [expr {$xe + 0.2}] $yv
    label_port vdd m2 0 $yv
    wire m2 0.4 [expr {-$col(ntap)}] $rows(top) [expr {-$col(ntap)}] [expr {$yv + 0.25}]
    wire m2 0.4 $col(ntap) $rows(top) $col(ntap) [expr {$yj + 0.2}]
    wire m2 0.4 [expr {$col(ntap) - 0.2}] $yj [expr {$xe + 0.2}] $yj
    wire m2 0.4 $xe [expr {$yj - 0.2}] $xe [expr {$yv + 0.25}]
}

plan
plan_top
array_half -1
array_half 1
array_switches
array_frame
bottom
tail_row
pair_row
loads
leg_rows
tap_bars
shunt_switches
shunt_inverters
supply

select top cell
writeall force
gds write pearc_osc.gds
