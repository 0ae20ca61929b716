# vref_core_mos: mirror, error amplifier, bias, Cc and trim switches of vref_core

# Every S/D and gate terminal rises on its own Metal2 stub to a horizontal
# Metal3 track of its net, and vertical Metal2 trunks in the side margins join
# the tracks of one net across rows. Coordinates are in um.

# painting helpers
proc mos_box {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc mos_via {via lower upper x y {w 0.2} {h 0.2}} {
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    mos_box $lower [expr {$x - $hw - 0.06}] [expr {$y - $hh - 0.06}] [expr {$x + $hw + 0.06}] [expr {$y + $hh + 0.06}]
    mos_box $upper [expr {$x - $hw - 0.06}] [expr {$y - $hh - 0.06}] [expr {$x + $hw + 0.06}] [expr {$y + $hh + 0.06}]
    mos_box $via [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc mos_label {net layer x1 y1 x2 y2} {
    mos_box $layer $x1 $y1 $x2 $y2
    label $net c $layer
    select area label
    port make
    select clear
}

# terminals and tracks
proc mos_term {net x ylo yhi} {
    if {$net ne "-"} {lappend ::mos_terms [list $net $x $ylo $yhi]}
}

proc mos_span {net y x} {
    set key "$net $y"
    if {[dict exists $::mos_spans $key]} {
        lassign [dict get $::mos_spans $key] x1 x2
        dict set ::mos_spans $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set ::mos_spans $key [list $x $x]
    }
}

# Connect every pending terminal to the track of its net, then clear the list.
proc mos_wire {tracks} {
    foreach term $::mos_terms {
        lassign $term net x ylo yhi
        if {![dict exists $tracks $net]} {error "no track for $net"}
        set y [dict get $tracks $net]
        mos_box m2 [expr {$x - 0.16}] [expr {min($ylo, $y - 0.16)}] [expr {$x + 0.16}] [expr {max($yhi, $y + 0.16)}]
        mos_via via2 m2 m3 $x $y
        mos_span $net $y $x
    }
    set ::mos_terms {}
}

proc mos_tracks {} {
    dict for {key span} $::mos_spans {
        lassign $key net y
        lassign $span x1 x2
        mos_box m3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    }
}

proc mos_trunk {net x ys} {
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    mos_box m2 [expr {$x - 0.25}] [expr {$y1 - 0.25}] [expr {$x + 0.25}] [expr {$y2 + 0.25}]
    foreach y $ys {
        mos_via via2 m2 m3 $x $y
        mos_span $net $y $x
    }
}

# The generators draw at the origin, so each device shape is drawn once into
# a cell of its own and placed as instances.
proc mos_device {type params} {
    set name [string map {. p} "vref_core_mos_[string range $type 5 end]_[join [dict values $params] _]"]
    if {![dict exists $::mos_cells $name]} {
        load $name -silent
        box values -100um -100um 100um 100um
        select area
        delete
        box values 0 0 0 0
        sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] \
            {m 1 guard 0 doports 0 viagate 0} $params]
        save $name
        dict set ::mos_cells $name 1
        load vref_core_mos -silent
    }
    return $name
}

proc mos_place {name x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $name child 0 0
}

# One finger with its gate centred at x y, drain left, gate contact on top.
# With the top contact alone the generator puts the gate 0.095 um below its
# origin.
proc mos_finger {type w l x y d g s} {
    mos_place [mos_device sg13_$type [list w $w l $l nf 1 topc 1 botc 0]] $x [expr {$y + 0.095}]
    set cx [expr {$l / 2.0 + 0.19}]
    set dy [expr {$w / 2.0 - 0.04}]
    mos_term $d [expr {$x - $cx}] [expr {$y - $dy}] [expr {$y + $dy}]
    mos_term $s [expr {$x + $cx}] [expr {$y - $dy}] [expr {$y + $dy}]
    set gy [expr {$y + $w / 2.0 + 0.22}]
    mos_via via1 m1 m2 $x $gy
    mos_term $g $x $gy $gy
}

# Place fingers left to right from the cursor x and return the new cursor.
# A drain net of "=" shares the diffusion of the previous source, which is
# given as "-" (an internal node of a series stack).
proc mos_row {type w y x fingers} {
    foreach finger $fingers {
        lassign $finger l d g s
        if {$d eq "="} {
            set x [expr {$x - 0.82}]
            set d "-"
        }
        mos_finger $type $w $l [expr {$x + $l / 2.0 + 0.34}] $y $d $g $s
        set x [expr {$x + $l + 1.2}]
    }
    return $x
}

# tap strip with Metal1 and via stacks every pitch um
proc mos_tap {kind x1 x2 y net {pitch 3.0}} {
    if {$kind eq "n"} {set diff hvnsd; set cont hvnsc} else {set diff hvpsd; set cont hvpsc}
    mos_box $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    mos_box $cont [expr {$x1 + 0.15}] [expr {$y - 0.1}] [expr {$x2 - 0.15}] [expr {$y + 0.1}]
    mos_box m1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    if {$net eq "-"} return
    for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.5} {set x [expr {$x + $pitch}]} {
        mos_via via1 m1 m2 $x $y 0.2 0.4
        mos_term $net $x $y $y
    }
}

# Trim switch at the bottom row: contacts from x at 0.88 um pitch, drains on
# even contacts. Drain strap on Metal3 over the upper half, source strap over
# the lower half, gate bar below with its Metal2 leg to a port at y = 0.
proc mos_switch {x y w nf gate} {
    set last [expr {$x + $nf * 0.88}]
    set name [mos_device sg13_hv_nmos [list w $w l 0.5 nf $nf topc 0 botc 1 conn_gates [expr {$nf > 1}]]]
    mos_place $name [expr {($x + $last) / 2.0}] [expr {$y - 0.095}]
    set top [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$x + $i * 0.88}]
        mos_box m2 [expr {$xi - 0.2}] [expr {$bottom + 0.04}] [expr {$xi + 0.2}] [expr {$top - 0.04}]
        if {$i % 2 == 0} {
            mos_box via2 [expr {$xi - 0.1}] [expr {$y + 0.4}] [expr {$xi + 0.1}] [expr {$top - 0.2}]
        } else {
            mos_box via2 [expr {$xi - 0.1}] [expr {$bottom + 0.2}] [expr {$xi + 0.1}] [expr {$y - 0.4}]
        }
    }
    mos_box m3 [expr {$x - 0.2}] [expr {$y + 0.3}] [expr {$last + 0.2}] [expr {$top - 0.1}]
    mos_box m3 [expr {$x - 0.2}] [expr {$bottom + 0.1}] [expr {$last + 0.2}] [expr {$y - 0.3}]

    set gy [expr {$bottom - 0.22}]
    mos_box m1 [expr {$x - 0.86}] [expr {$gy - 0.105}] $last [expr {$gy + 0.105}]
    mos_via via1 m1 m2 [expr {$x - 0.7}] $gy
    mos_leg $gate [expr {$x - 0.7}] $gy
}

# Metal2 leg from a via at x y down to a port pad on the bottom edge
proc mos_leg {net x y} {
    mos_box m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$y + 0.16}]
    mos_label $net m2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
}

# Metal3 jumper from the source strap of one switch up to the drain strap of
# the next, with its port leg.
proc mos_jumper {net x y1 y2} {
    mos_box m3 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    mos_via via2 m2 m3 $x [expr {$y1 + 0.35}]
    mos_leg $net $x [expr {$y1 + 0.35}]
}

proc mos_block {} {
    drc off
    set ::mos_cells [dict create]
    load vref_core_mos -silent
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    set ::mos_terms {}
    set ::mos_spans [dict create]
    set x0 11.5
    set width 126.5

    # mirror tops, row R1
    set y1 55.4
    set order {D A1 A2 B R I I R B A2 A1 D}
    set drain [dict create D vdda A1 ma1 A2 ma2 B mb R mr I mi]
    set output [dict create D vdda A1 vbe1 A2 vbe1 B vb R vref I iref]
    set columns {}
    for {set k 0} {$k < 12} {incr k} {lappend columns [expr {$x0 + 4.34 + 9.2 * $k}]}
    foreach name $order xc $columns {
        set gate [expr {$name eq "D" ? "vdda" : "vg"}]
        mos_finger hv_pmos 4 8 $xc $y1 [dict get $drain $name] $gate vdda
    }
    mos_wire {vdda 54.6 vg 56.2 ma1 49.6 ma2 50.4 mb 51.2 mr 52.0 mi 52.8}
    puts "mos: tops placed"

    # cascodes, row R2, one under each top
    set y2 46.8
    foreach name $order xc $columns {
        if {$name eq "D"} {
            mos_finger hv_pmos 4 2 $xc $y2 vdda vdda vdda
        } else {
            mos_finger hv_pmos 4 2 $xc $y2 [dict get $output $name] vcas [dict get $drain $name]
        }
    }
    mos_wire {vcas 46.0 vdda 47.6 ma1 49.6 ma2 50.4 mb 51.2 mr 52.0 mi 52.8
        vbe1 41.7 vb 42.5 vref 43.3 iref 44.1}
    puts "mos: cascodes placed"

    # load pair and follower sources, row R3
    set y3 37.2
    set x [mos_row hv_pmos 4 $y3 $x0 {
        {8 vdda vdda vdda} {8 vamp ld vdda} {8 ld ld vdda}
        {8 ld ld vdda} {8 vamp ld vdda} {8 vdda vdda vdda}
        {8 fa vg -} {8 = vg vdda} {8 fb vg -} {8 = vg vdda}}]
    mos_wire {vdda 35.6 vg 36.4 ld 37.2 vamp 38.0 fa 40.1 fb 40.9}

    # vcas diode stack and tail reference source, row R4
    set y4 32.4
    set x [mos_row hv_pmos 2 $y4 $x0 {
        {10 vcas vcas -} {10 = vcas -} {10 = vcas -} {10 = vcas vdda}}]
    mos_row hv_pmos 2 $y4 $x {{8 nb vg vdda}}
    mos_wire {vdda 31.6 vcas 32.4 vg 33.2 nb 34.4}

    # vdda well and its taps
    mos_box nwell 10.8 29.3 122.1 59.9
    mos_tap n 11.5 121.4 58.9 vdda
    mos_wire {vdda 58.9}
    mos_tap n 11.5 121.4 30.3 vdda
    mos_wire {vdda 30.3}
    puts "mos: load and bias placed"

    # followers, one n-well per bulk: (dummy A) (B B) (A dummy)
    set yb 21.4
    set wells {}
    set x $x0
    foreach group {
        {{10 fa fa fa} {10 fa vbe1 vss}}
        {{10 fb vb vss} {10 fb vb vss}}
        {{10 fa vbe1 vss} {10 fa fa fa}}
    } net {fa fb fa} {
        set left $x
        set x [mos_row hv_pmos 10 $yb $x $group]
        set right [expr {$x - 0.52}]
        mos_box nwell [expr {$left - 0.7}] 14.3 [expr {$right + 0.7}] 27.4
        mos_tap n [expr {$left + 0.1}] [expr {$right - 0.1}] 15.3 -
        # tap to the drain strip of the first finger on Metal1
        mos_box m1 $left 15.1 [expr {$left + 0.3}] [expr {$yb - 4.7}]
        set x [expr {$x + 2.8}]
    }

    # tail reference, tail and vcas sink
    set x [expr {$x - 0.8}]
    set tap_left $x
    set sources {}
    foreach {w drain} {2 nb 4 tail 2 vcas} {
        lappend sources [expr {$x + 8.53}]
        set x [mos_row hv_nmos $w $yb $x [list [list 8 $drain nb vss]]]
    }

    # The bottom tap alone leaves these devices 21 um from a tie (LU.b), so a
    # tap runs under them, tied through their own source legs.
    mos_tap p [expr {$tap_left + 0.3}] [expr {$x - 1.0}] 15.6 -
    foreach source $sources {
        mos_via via1 m1 m2 $source 15.6 0.2 0.4
        mos_term vss $source 15.6 15.6
    }
    mos_wire {vss 17.4 fa 18.2 fb 19.0 vbe1 19.8 vb 20.6 nb 21.4 vcas 22.2 tail 13.9}
    puts "mos: followers placed"

    # input pair: dummy A B B A dummy
    set ya 7.8
    mos_row hv_nmos 10 $ya $x0 {
        {10 vss vss vss} {10 vamp fa tail} {10 ld fb tail}
        {10 ld fb tail} {10 vamp fa tail} {10 vss vss vss}}
    mos_tap p 11.0 78.0 1.5 vss
    mos_tap p 78.0 121.0 1.5 -
    mos_wire {vss 1.5 fa 5.4 fb 6.2 ld 7.0 vamp 8.6 tail 13.9}
    puts "mos: input pair placed"

    # trim switches XN4 to XN0
    set x 84.5
    set previous {}
    foreach {w nf gate drain source} {
        5 1 t4 n4 n3  10 1 t3 n3 n2  10 2 t2 n2 n1  10 4 t1 n1 n0  10 8 t0 n0 vss
    } {
        if {$previous eq ""} {
            mos_box m3 [expr {$x - 2.8}] [expr {$ya + 0.3}] $x [expr {$ya + $w / 2.0 - 0.1}]
            mos_via via2 m2 m3 [expr {$x - 2.3}] [expr {$ya + 0.7}]
            mos_leg $drain [expr {$x - 2.3}] [expr {$ya + 0.7}]
        } else {
            lassign $previous px pw
            set jx [expr {$x - 2.4}]
            mos_box m3 $px [expr {$ya - $pw / 2.0 + 0.1}] $jx [expr {$ya - 0.3}]
            mos_box m3 $jx [expr {$ya + 0.3}] $x [expr {$ya + $w / 2.0 - 0.1}]
            mos_jumper $drain $jx [expr {$ya - $pw / 2.0 + 0.1}] [expr {$ya + $w / 2.0 - 0.1}]
        }
        mos_switch $x $ya $w $nf $gate
        set previous [list [expr {$x + $nf * 0.88}] $w]
        set x [expr {$x + $nf * 0.88 + 4.0}]
    }
    # XN0 source strap to the vss strap
    set vx [expr {$x - 4.0 + 1.6}]
    mos_box m3 [expr {$x - 4.0}] [expr {$ya - 4.9}] [expr {$vx + 0.3}] [expr {$ya - 0.3}]
    mos_via via2 m2 m3 $vx [expr {$ya - 2.0}]
    mos_box m2 [expr {$vx - 0.2}] 1.3 [expr {$vx + 0.2}] [expr {$ya - 1.8}]
    mos_via via2 m2 m3 $vx 1.5
    puts "mos: trim switches placed"

    # Cc, top plate to vamp at its left edge, bottom plate to the vdda strap
    load vref_core_mos_cc -silent
    box values -100um -100um 100um 100um
    select area
    delete
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 36 l 36 doports 0}]
    save vref_core_mos_cc
    load vref_core_mos -silent
    mos_place vref_core_mos_cc 106.5 19.2
    mos_box m6 78.6 7.7 89.5 9.5
    mos_box m5 78.0 7.6 81.2 9.6
    mos_box via5 79.0 8.29 79.62 8.91
    mos_via via4 m4 m5 80.5 8.6 0.4 0.4
    mos_via via3 m3 m4 80.5 8.6 0.4 0.4
    mos_span vamp 8.6 80.5
    mos_via via4 m4 m5 100.0 30.3 10.0 0.2
    mos_via via3 m3 m4 100.0 30.3 10.0 0.2
    puts "mos: Cc placed"

    # trunks: left side, then right side
    mos_trunk vdda 2.5 {58.9 54.6 47.6 35.6 31.6 30.3}
    mos_trunk vg 3.4 {56.2 36.4 33.2}
    mos_trunk vbe1 4.3 {41.7 19.8}
    mos_trunk vb 5.2 {42.5 20.6}
    mos_trunk fa 6.1 {40.1 18.2 5.4}
    mos_trunk fb 7.0 {40.9 19.0 6.2}
    mos_trunk vamp 7.9 {38.0 8.6}
    mos_trunk ld 8.8 {37.2 7.0}
    mos_trunk vss 9.7 {17.4 1.5}
    mos_trunk vdda 123.0 {58.9 54.6 47.6 30.3}
    mos_trunk vcas 124.0 {46.0 32.4 22.2}
    mos_trunk nb 125.0 {34.4 21.4}

    # ports on the left and right edges
    foreach {net y} {vg 56.2 fa 40.1 vbe1 41.7 vref 43.3 vamp 8.6} {
        mos_span $net $y 0.5
        mos_label $net m3 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
    }
    foreach {net y} {vcas 46.0 fb 40.9 vb 42.5 iref 44.1} {
        mos_span $net $y [expr {$width - 0.5}]
        mos_label $net m3 [expr {$width - 1.0}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
    }
    mos_tracks

    # supply straps across the whole cell
    mos_label vdda m3 0 58.4 $width 59.4
    mos_box m3 0 29.9 $width 30.7
    mos_label vss m3 0 1.0 $width 2.0
    puts "mos: wiring done"

    select top cell
    save vref_core_mos
    puts "mos: vref_core_mos saved"
}
