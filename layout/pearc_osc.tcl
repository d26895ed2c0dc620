# trim array, in um
# Each bit has a square unit of side cap on each source node, two on keepers of length keeper_l
# to rest and two off keepers of length off_keeper_l to the source nodes.
set off_keeper_l 0.5
set fixed_cap 5.92
set bits {
    0 {cap 2.86  switch_w 0.6 switch_nf 1 keeper_w 0.42 keeper_l 10.0}
    1 {cap 3.90  switch_w 1.2 switch_nf 1 keeper_w 0.42 keeper_l 5.0}
    2 {cap 5.50  switch_w 2.4 switch_nf 1 keeper_w 0.42 keeper_l 2.5}
    3 {cap 7.76  switch_w 4.8 switch_nf 2 keeper_w 0.42 keeper_l 1.25}
    4 {cap 11.18 switch_w 9.6 switch_nf 4 keeper_w 0.42 keeper_l 0.62}
}

# other devices, in um
set load_l 4.9
set pair_w 100
set pair_nf 20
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

set port_order {vdd vss ibias en_core trim4 trim3 trim2 trim1 trim0 drn_p drn_n}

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

# substrate tap strip
proc tap_strip {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect psc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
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
        set c [dict get $b cap]
        lassign [cellbox [generate sky130_fd_pr__cap_mim_m3_1 w $c l $c]] x1 y1 x2 y2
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
        set c [dict get $b cap]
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
        set c [dict get $b cap]

        # unit, bottom plate inward
        set def [generate sky130_fd_pr__cap_mim_m3_1 w $c l $c]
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
    global rows dev tail_units diode_units unit_w unit_l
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

# pair and loads
# The row is dummy, M1, M2, M2, M1, dummy, each device in two units of half its fingers.
# Four metal2 tracks run along it, and metal3 over each unit joins its gate to the other device's drain.
proc top {} {
    global rows col dev pair_w pair_nf load_l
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

    # loads between dummy strips
    set def [generate sky130_fd_pr__res_high_po_1p41 l $load_l nx 4 guard 1]
    lassign [cellbox $def] bx1 by1 bx2 by2
    set xring [expr {$bx2 - 0.265}]
    set yring [expr {$by2 - 0.265}]
    set yl [expr {$y + 4.3 + $yring}]
    place xrloads $def 0 0 $yl
    set dx [expr {1.41 + 0.48}]
    set ypad [expr {($load_l - 0.16) / 2.0 + 1.08}]
    foreach x {-2.0 2.0} {
        via mcon $x [expr {$y + 4.3}]
        wire m1 0.23 $x [expr {$y + 3.6}] $x [expr {$y + 4.3}]
    }
    foreach s {-1 1} {
        set x [expr {$s * 1.5 * $dx}]
        foreach sy {1 -1} {
            rect m1 $x [expr {$yl + $sy * $ypad - 0.3}] [expr {$s * ($xring + 0.115)}] [expr {$yl + $sy * $ypad + 0.3}]
            via mcon [expr {$s * $xring}] [expr {$yl + $sy * $ypad}]
        }
    }
    foreach x [list [expr {-0.5 * $dx}] [expr {0.5 * $dx}]] net {drn_p drn_n} {
        stack $x [expr {$yl - $ypad}] 1 3
        via via2 $x [expr {$y + [dict get $track $net]}]
        wire m3 0.4 $x [expr {$y + [dict get $track $net]}] $x [expr {$yl - $ypad}]
        label_port $net m3 $x [expr {$y + 3.0}]
        via via1 $x [expr {$yl + $ypad}]
    }

    # vdd bar and rails
    set yv [expr {$yl + $ypad}]
    wire m2 0.6 [expr {-$col(ntap)}] $yv $col(ntap) $yv
    label_port vdd m2 0 $yv
    foreach s {-1 1} {
        wire m2 0.4 [expr {$s * $col(ntap)}] $rows(top) [expr {$s * $col(ntap)}] [expr {$yv + 0.3}]
    }
}

plan
array_half -1
array_half 1
array_switches
array_frame
bottom
tail_row
top

select top cell
writeall force
gds write pearc_osc.gds
