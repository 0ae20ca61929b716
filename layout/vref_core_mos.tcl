# vref_core_mos: mirror, error amplifier, bias, Cc and trim switches of vref_core

# Rows are planned bottom up with their x fixed, and drawn once the tracks are
# known. Every terminal rises or falls on a Metal2 stub to a Metal3 track of
# its net over its own row; a net that spans rows gets a vertical Metal4 trunk.
# Coordinates are in um.

set mos_pitch 0.6

# painting helpers
proc mos_box {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc mos_via {via lower upper x y {w 0.2} {h 0.2}} {
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    mos_box $lower [expr {$x - $hw - 0.05}] [expr {$y - $hh - 0.05}] [expr {$x + $hw + 0.05}] [expr {$y + $hh + 0.05}]
    mos_box $upper [expr {$x - $hw - 0.05}] [expr {$y - $hh - 0.05}] [expr {$x + $hw + 0.05}] [expr {$y + $hh + 0.05}]
    mos_box $via [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc mos_label {net layer x1 y1 x2 y2} {
    mos_box $layer $x1 $y1 $x2 $y2
    label $net c $layer
    select area label
    port make
    select clear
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

# planning: rows
proc row_begin {name args} {
    set ::row [dict merge [dict create name $name items {} gap 1.0 wmax 0 below 0 above 0] $args]
}

proc row_item {item} {
    dict lappend ::row items $item
}

proc row_end {} {
    lappend ::mos_rows $::row
}

# Fingers left to right from x; each finger is {l left gate right}. A left net
# of "=" shares the previous finger's right contact; "-" is a node with no
# terminal. Returns the new cursor.
proc row_fingers {type w x fingers} {
    foreach finger $fingers {
        lassign $finger l left gate right
        if {$left eq "="} {
            set x [expr {$x - 0.82}]
            set left "-"
        }
        row_item [list finger $type $w $l [expr {$x + $l / 2.0 + 0.34}] $left $gate $right]
        set x [expr {$x + $l + 1.2}]
    }
    if {$w > [dict get $::row wmax]} {dict set ::row wmax $w}
    return $x
}

# terminals of a row, relative to its centre line: {net x ylo yhi}
proc row_terms {row} {
    set terms {}
    foreach item [dict get $row items] {
        switch [lindex $item 0] {
            finger {
                lassign $item - type w l xc left gate right
                set cx [expr {$l / 2.0 + 0.19}]
                set dy [expr {$w / 2.0 - 0.04}]
                if {$left ne "-"} {lappend terms [list $left [expr {$xc - $cx}] [expr {-$dy}] $dy]}
                if {$right ne "-"} {lappend terms [list $right [expr {$xc + $cx}] [expr {-$dy}] $dy]}
                set gy [expr {$w / 2.0 + 0.22}]
                lappend terms [list $gate $xc $gy $gy]
            }
        }
    }
    return [lsort -unique $terms]
}

# track lines of a row, relative to its centre line
proc row_line {row k} {
    if {[dict exists $row line]} {return [dict get $row line]}
    return [expr {-[dict get $row wmax] / 2.0 + 0.3 + $::mos_pitch * $k}]
}

# Pack the nets of every row onto lines, after the trunks are chosen.
proc mos_pack {width} {
    set packed {}
    set index 0
    foreach row $::mos_rows {
        set spans {}
        dict for {net xs} [dict get $::mos_nets $index] {
            if {[dict exists $::mos_trunks $net]} {lappend xs [dict get $::mos_trunks $net x]}
            foreach port $::mos_port_list {
                lassign $port pnet side prow
                if {$pnet eq $net && $prow eq [dict get $row name]} {
                    lappend xs [expr {$side eq "left" ? 0.0 : $width}]
                }
            }
            set low [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
            if {$high - $low < 0.6} {set high [expr {$low + 0.6}]}
            lappend spans [list $low $high $net]
        }
        set ends {}
        set lines {}
        foreach span [lsort -real -index 0 $spans] {
            lassign $span low high net
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] + 0.3 > $low} {incr k}
            if {$k == [llength $ends]} {lappend ends $high} else {lset ends $k $high}
            dict set lines $net [list $k $low $high]
        }
        if {[dict exists $row line] && [llength $ends] > 1} {
            error "row [dict get $row name]: a tap row carries one net"
        }
        lappend packed $lines
        incr index
    }
    return $packed
}

# Metal4 trunks: one for every net on more than one row or with a port on a
# row it does not reach. Fixed trunks come first; the others take the free
# slot nearest the median of their terminals.
proc mos_trunk_plan {width fixed} {
    set rows {}
    set xs {}
    set index 0
    foreach row $::mos_rows {
        dict for {net net_xs} [dict get $::mos_nets $index] {
            dict lappend rows $net $index
            dict lappend xs $net {*}$net_xs
        }
        incr index
    }
    foreach port $::mos_port_list {
        lassign $port net side name
        set index [lsearch -exact [lmap row $::mos_rows {dict get $row name}] $name]
        if {![dict exists $rows $net] || [lsearch [dict get $rows $net] $index] < 0} {
            dict lappend rows $net $index
        }
    }
    set ::mos_trunks [dict create]
    set taken {}
    dict for {net list} $fixed {
        lassign $list x w
        set span [list [tcl::mathfunc::min {*}[dict get $rows $net]] [tcl::mathfunc::max {*}[dict get $rows $net]]]
        dict set ::mos_trunks $net [dict create x $x w $w rows $span]
        lappend taken [list $x $w {*}$span]
    }
    set order {}
    dict for {net net_rows} $rows {
        if {[dict exists $fixed $net]} continue
        set low [tcl::mathfunc::min {*}$net_rows]
        set high [tcl::mathfunc::max {*}$net_rows]
        if {$low == $high} continue
        lappend order [list [expr {$high - $low}] $net $low $high]
    }
    foreach entry [lsort -integer -decreasing -index 0 $order] {
        lassign $entry - net low high
        set sorted [lsort -real [dict get $xs $net]]
        set median [lindex $sorted [expr {[llength $sorted] / 2}]]
        set start [expr {round($median / 0.8) * 0.8}]
        for {set step 0} {$step < 400} {incr step} {
            set x [expr {$start + ($step % 2 ? -($step + 1) / 2 : $step / 2) * 0.8}]
            if {$x < 2.0 || $x > $width - 2.0} continue
            set free 1
            foreach slot $taken {
                lassign $slot tx tw tlow thigh
                if {$thigh < $low || $tlow > $high} continue
                if {abs($tx - $x) < ($tw + 0.4) / 2.0 + 0.4} {set free 0; break}
            }
            foreach block $::mos_keepout {
                lassign $block bx1 bx2 blow bhigh
                if {$bhigh < $low || $blow > $high} continue
                if {$x > $bx1 - 0.6 && $x < $bx2 + 0.6} {set free 0; break}
            }
            if {$free} break
        }
        if {!$free} {error "no trunk slot for $net"}
        dict set ::mos_trunks $net [dict create x $x w 0.4 rows [list $low $high]]
        lappend taken [list $x 0.4 $low $high]
    }
}

# drawing: one finger with its gate centred at x y, gate contact on top
# With the top contact alone the generator puts the gate 0.095 um below its
# origin.
proc draw_finger {type w l x y} {
    mos_place [mos_device sg13_$type [list w $w l $l nf 1 topc 1 botc 0]] $x [expr {$y + 0.095}]
    mos_via via1 m1 m2 $x [expr {$y + $w / 2.0 + 0.22}]
}

# tap strip: diffusion, contacts and Metal1 along it
proc draw_tap {kind x1 x2 y} {
    if {$kind eq "n"} {set diff hvnsd; set cont hvnsc} else {set diff hvpsd; set cont hvpsc}
    mos_box $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    mos_box $cont [expr {$x1 + 0.15}] [expr {$y - 0.1}] [expr {$x2 - 0.15}] [expr {$y + 0.1}]
    mos_box m1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
}

proc draw_row {row y lines} {
    foreach item [dict get $row items] {
        switch [lindex $item 0] {
            finger {
                lassign $item - type w l xc left gate right
                draw_finger $type $w $l $xc $y

                # a node with no terminal still needs the Metal2 area
                foreach net [list $left $right] side {-1 1} {
                    if {$net ne "-"} continue
                    set cx [expr {$xc + $side * ($l / 2.0 + 0.19)}]
                    mos_box m2 [expr {$cx - 0.15}] [expr {$y - 0.3}] [expr {$cx + 0.15}] [expr {$y + 0.3}]
                }
            }
            tap {
                # a tap strip, tied on Metal2 up to the contacts at the listed x
                lassign $item - kind x1 x2 dy ties top
                set ty [expr {$y + $dy}]
                draw_tap $kind $x1 $x2 $ty
                foreach x $ties {
                    mos_via via1 m1 m2 $x $ty 0.2 0.2
                    mos_box m2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$y + $top}]
                }
            }
            rail {
                # a tap strip that is its own track
                lassign $item - kind x1 x2 skip
                draw_tap $kind $x1 $x2 $y
                for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.4} {set x [expr {$x + 2.0}]} {
                    set clear 1
                    foreach s $skip {if {abs($s - $x) < 0.9} {set clear 0}}
                    if {!$clear} continue
                    mos_via via1 m1 m2 $x $y 0.2 0.4
                    mos_via via2 m2 m3 $x $y
                }
            }
            well {
                lassign $item - x1 x2 ylo yhi
                mos_box nwell $x1 [expr {$y + $ylo}] $x2 [expr {$y + $yhi}]
            }
            custom {
                {*}[lindex $item 1] $y
            }
        }
    }

    # stubs from every terminal to the line of its net
    foreach term [row_terms $row] {
        lassign $term net x ylo yhi
        set ly [expr {$y + [row_line $row [lindex [dict get $lines $net] 0]]}]
        set y1 [expr {min($y + $ylo, $ly - 0.15)}]
        set y2 [expr {max($y + $yhi, $ly + 0.15)}]
        if {$y2 - $y1 < 0.5} {set y1 [expr {$y2 - 0.5}]}
        mos_box m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        mos_box via2 [expr {$x - 0.1}] [expr {$ly - 0.1}] [expr {$x + 0.1}] [expr {$ly + 0.1}]
    }

    # lines
    dict for {net line} $lines {
        lassign $line k low high
        set ly [expr {$y + [row_line $row $k]}]
        mos_box m3 $low [expr {$ly - 0.15}] $high [expr {$ly + 0.15}]
    }
}

# Trim switch: contacts from x at 0.88 um pitch, drains on even contacts.
# Drain strap on Metal3 over the upper half, source strap over the lower half,
# gate bar below with its Metal2 leg to the bottom edge.
proc draw_switch {x y w nf gate} {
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
    mos_box m2 [expr {$x - 0.9}] 0 [expr {$x - 0.5}] [expr {$gy + 0.15}]
    mos_label $gate m2 [expr {$x - 1.2}] 0 [expr {$x - 0.2}] 0.6
    dict set ::mos_pins $gate [list [expr {$x - 0.7}] 0.3]
}

# XN4 to XN0 in a chain: the source strap of one switch jumps on Metal3 to the
# drain strap of the next. Each node leaves on Metal4 to the left edge, one
# line a node, over the switches to its left.
proc draw_switches {x0 y} {
    set x $x0
    set previous {}
    set k 0
    foreach {w nf gate drain} {6.25 1 t4 n4  6.25 2 t3 n3  6.25 4 t2 n2  6.25 8 t1 n1  6.25 16 t0 n0} {
        set ny [expr {$y + 2.8 - 1.4 * $k}]
        if {$previous eq ""} {
            set nx [expr {$x + 0.2}]
            mos_via via3 m3 m4 $nx $ny 0.2 0.2
        } else {
            lassign $previous px
            set nx [expr {$x - 1.6}]
            mos_box m3 $px [expr {$y - $w / 2.0 + 0.1}] $nx [expr {$y - 0.3}]
            mos_box m3 [expr {$nx - 0.4}] [expr {$y - $w / 2.0 + 0.1}] [expr {$nx + 0.4}] [expr {$y + $w / 2.0 - 0.1}]
            mos_box m3 $nx [expr {$y + 0.3}] $x [expr {$y + $w / 2.0 - 0.1}]
            mos_via via3 m3 m4 $nx $ny 0.2 0.2
        }
        mos_box m4 0 [expr {$ny - 0.5}] [expr {$nx + 0.15}] [expr {$ny + 0.5}]
        dict set ::mos_pins $drain [list 0.4 $ny]
        draw_switch $x $y $w $nf $gate
        set previous [list [expr {$x + $nf * 0.88}]]
        set x [expr {$x + $nf * 0.88 + 3.6}]
        incr k
    }

    # XN0 source strap to vss, down to the rail on Metal2
    set vx [expr {$x - 3.6 + 1.2}]
    lassign $previous px
    mos_box m3 $px [expr {$y - $w / 2.0 + 0.1}] [expr {$vx + 0.3}] [expr {$y - 0.3}]
    mos_via via2 m2 m3 $vx [expr {$y - 2.0}]
    set rail [dict get $::mos_rail_y vss]
    mos_box m2 [expr {$vx - 0.15}] [expr {$rail - 0.15}] [expr {$vx + 0.15}] [expr {$y - 1.85}]
    mos_via via2 m2 m3 $vx $rail
}

# width of a switch chain
proc switch_width {} {
    return [expr {31 * 0.88 + 5 * 3.6}]
}

# Cc: bottom plate on Metal5 to the vdda trunk below it, top plate through
# TopMetal1 down to a Metal5 island on the vamp trunk
proc draw_cc {x y} {
    load vref_core_mos_cc -silent
    box values -100um -100um 100um 100um
    select area
    delete
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 30 l 30 doports 0}]
    save vref_core_mos_cc
    load vref_core_mos -silent
    mos_place vref_core_mos_cc $x $y
}

# tops: the unit is one finger of each section in series, 2.4 by 10 um each,
# with its middle node between them; top row first
# Every device has its centroid on the middle slot, which SR takes.
set mos_tops {
    {SB  I A2 A1  B SA  R}
    {A2  R SA  B SB A1  I}
    {SA  B A1 SR A2  R SB}
    { I A1 SA  R SB  B A2}
    { R SB  B A2 A1  I SA}
}
set mos_unit_nets {
    A1 {ma1m ma1}  A2 {ma2m ma2}  B {mbm mb}  R {mrm mr}  I {mim mi}
    SA {sa fa}  SB {sb fb}  SR {nbm nb}  D {vdda vdda}
}

proc tops_row {name x row} {
    row_begin $name group T
    foreach unit $row {
        lassign [dict get $::mos_unit_nets $unit] mid out
        set gate [expr {$unit eq "D" ? "vdda" : "vg"}]
        dict lappend ::mos_units tops [list $name $unit [expr {$x + 10.53}]]
        set x [row_fingers hv_pmos 2.4 $x [list [list 10 vdda $gate $mid] [list 10 = $gate $out]]]
    }
    row_end
    return $x
}

# followers: one n-well per group, each group with a dummy at both ends
# (all terminals on the group's bulk), its bulk tapped below the fingers
proc follower_group {x group count} {
    set bulk [expr {$group eq "A" ? "fa" : "fb"}]
    set gate [expr {$group eq "A" ? "vbe1" : "vb"}]
    set left $x
    set fingers [list [list 2 $bulk $bulk $bulk]]
    for {set k 0} {$k < $count} {incr k} {
        lappend fingers [list 2 = $gate [expr {$k % 2 ? $bulk : "vss"}]]
        dict lappend ::mos_units followers [list [dict get $::row name] $group [expr {$left + 3.72 + 2.38 * $k}]]
    }
    lappend fingers [list 2 = $bulk $bulk]
    set x [row_fingers hv_pmos 10 $x $fingers]
    set right [expr {$x - 0.52}]
    set ties {}
    for {set k 1} {$k <= $count + 1} {incr k 2} {
        lappend ties [expr {$left + 0.15 + $k * 2.38}]
    }
    row_item [list tap n [expr {$left + 0.2}] [expr {$right - 0.2}] -6.0 $ties -4.9]
    row_item [list well [expr {$left - 0.7}] [expr {$right + 0.7}] -6.92 5.7]
    return [expr {$x + 2.9}]
}

# extent of a row of follower groups
proc follower_width {groups} {
    set width -3.42
    foreach {group n} $groups {
        set width [expr {$width + 3.2 + ($n + 1) * 2.38 + 2.9}]
    }
    return $width
}

# extent of a pair row with its dummies
proc pair_width {count} {
    return [expr {$count * 4.88 + 11.7}]
}

# input pair: drains shared by two fingers of one side, sources on tail
# between them; a dummy at each end on vss, tied to the tap below
proc pair_row {x count first} {
    set other [expr {$first eq "A" ? "B" : "A"}]
    set drain [dict create A vamp B ld]
    set gate [dict create A fa B fb]
    set dummy_left [expr {$x + 0.15}]
    set x [row_fingers hv_nmos 10 $x {{4.5 vss vss vss}}]
    set fingers {}
    for {set k 0} {$k < $count} {incr k} {
        # fingers 0, 3, 4, 7, 8 ... are the first side
        set this [expr {($k % 4 == 0 || $k % 4 == 3) ? $first : $other}]
        if {$k % 2 == 0} {
            set f [list 4.5 [dict get $drain $this] [dict get $gate $this] tail]
        } else {
            set f [list 4.5 tail [dict get $gate $this] [dict get $drain $this]]
        }
        if {$k > 0} {lset f 1 =}
        lappend fingers $f
        dict lappend ::mos_units pair [list [dict get $::row name] $this [expr {$x + 2.59 + 4.88 * $k}]]
    }
    set x [row_fingers hv_nmos 10 $x $fingers]
    set dummy_right [expr {$x + 5.03}]
    set x [row_fingers hv_nmos 10 $x {{4.5 vss vss vss}}]
    row_item [list tap p [expr {$dummy_left - 0.5}] [expr {$dummy_right + 0.5}] -6.0 \
                  [list [expr {$dummy_left}] [expr {$dummy_right}]] -4.9]
    return $x
}

proc mos_block {} {
    drc off
    set ::mos_cells [dict create]
    load vref_core_mos -silent
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    set ::mos_rows {}
    set ::mos_units [dict create]
    set ::mos_pins [dict create]
    set ::mos_rail_y [dict create]
    set ::mos_keepout {}
    set x0 2.0
    set unit 21.58
    set followers {{A 6 B 14 A 6} {B 6 A 16 B 6} {A 6 B 14 A 6}}
    set pair_x [expr {$x0 + [follower_width [lindex $followers 1]] + 2.7}]
    set width [expr {max(2 * $x0 + 7 * $unit - 0.52, $pair_x + [pair_width 12] + $x0)}]

    # ports: net, edge, row
    set ::mos_port_list {
        {vbe1 left C} {vb left C} {vref left C} {iref right C} {vcas right C}
        {vamp right FP2} {vg right T3} {vdda right top} {vss left rail}
    }

    # vss rail
    row_begin rail line 0 gap 0.9
    set skip {}
    set x [expr {$x0 + 0.9}]
    foreach nf {1 2 4 8 16} {
        lappend skip [expr {$x - 0.7}]
        set x [expr {$x + $nf * 0.88 + 3.6}]
    }
    row_item [list rail p $x0 [expr {$width - $x0}] $skip]
    row_end

    # trim switches and bias: tail reference, tail in two chains around it,
    # vcas sink
    row_begin N gap 1.6 above 3.4 below 3.6
    set sw_x [expr {$x0 + 0.9}]
    row_item [list custom [list draw_switches $sw_x]]
    set x [expr {$sw_x + [switch_width] + 1.0}]
    set x [row_fingers hv_nmos 5 $x {{8 vss vss vss}}]
    set x [row_fingers hv_nmos 1.25 $x {{8 vcas nb vss}}]
    set x [row_fingers hv_nmos 5 $x {{8 tail nb vss} {8 = nb tail} {8 = nb vss}}]
    set x [row_fingers hv_nmos 5 $x {{8 nb nb vss}}]
    set x [row_fingers hv_nmos 5 $x {{8 vss nb tail} {8 = nb vss} {8 = nb tail}}]
    set x [row_fingers hv_nmos 5 $x {{8 vss vss vss}}]
    row_end
    lappend ::mos_keepout [list 0 [expr {$sw_x + [switch_width]}] 1 1]

    # followers and input pair, three rows: the outer two alike and every row
    # symmetric, so each side's centroid is the block's centre
    foreach name {FP1 FP2 FP3} groups $followers first {A B A} {
        row_begin $name gap [expr {$name eq "FP1" ? 1.2 : 1.8}] below 6.92 above 5.7
        set x [expr {$x0 + ([follower_width [lindex $followers 1]] - [follower_width $groups]) / 2.0}]
        foreach {group n} $groups {
            set x [follower_group $x $group $n]
        }
        pair_row $pair_x 12 $first
        row_end
    }

    # vdda well from here up
    row_begin ntap_c line 0 gap 2.3
    row_item [list rail n $x0 [expr {$width - $x0}] {}]
    row_end

    # cascodes, load mirror, vcas stack
    row_begin C gap 0.8
    # cascodes 0.8 um further apart than the pitch, which leaves no pSD hole
    # between their gate heads (pSD.l)
    set x $x0
    foreach finger {{2 vdda vdda vdda} {2 vbe1 vcas ma1} {2 vb vcas mb} {2 iref vcas mi}
        {2 vref vcas mr} {2 vbe1 vcas ma2} {2 vdda vdda vdda}} {
        set x [expr {[row_fingers hv_pmos 8 $x [list $finger]] + 0.8}]
    }
    set x [row_fingers hv_pmos 6 [expr {$x + 1.0}] {{10 vdda vdda vdda}}]
    set x [row_fingers hv_pmos 6 $x {{10 vamp ld vdda} {10 = ld ld} {10 = ld vdda} {10 = ld vamp}}]
    set x [row_fingers hv_pmos 6 $x {{10 vdda vdda vdda}}]
    set x [row_fingers hv_pmos 0.5 [expr {$x + 1.0}] {
        {10 vdda vcas -} {10 = vcas -} {10 = vcas -} {10 = vcas -} {10 = vcas -} {10 = vcas -}
        {10 = vcas vcas}}]
    row_end

    # mirror tops, with tap rows inside the first and last row pitch so that
    # the rows stay symmetric about the middle one
    set k 1
    foreach row [lreverse $::mos_tops] {
        if {$k == 2 || $k == 5} {
            row_begin ntap_t$k line 0 gap 0.9
            row_item [list rail n $x0 [expr {$width - $x0}] {}]
            row_end
        }
        tops_row T$k $x0 $row
        incr k
    }
    row_begin top line 0 gap 0.9
    row_item [list rail n $x0 [expr {$width - $x0}] {}]
    row_end

    # nets of every row, trunks, lines
    set ::mos_nets {}
    set index 0
    foreach row $::mos_rows {
        set nets [dict create]
        foreach term [row_terms $row] {
            dict lappend nets [lindex $term 0] [lindex $term 1]
        }
        foreach item [dict get $row items] {
            if {[lindex $item 0] eq "rail"} {
                lassign $item - kind x1 x2
                set net [expr {$kind eq "p" ? "vss" : "vdda"}]
                dict lappend nets $net $x1 $x2
            }
        }
        dict set ::mos_nets $index $nets
        incr index
    }
    mos_trunk_plan $width [dict create vdda [list [expr {$width - 1.6}] 1.2] vss [list [expr {$width - 1.6}] 1.2]]
    set packed [mos_pack $width]

    # row extents; rows of one group take the largest, so they keep one pitch
    set extents {}
    set group_above [dict create]
    foreach row $::mos_rows lines $packed {
        set count [llength [lsort -unique [lmap {net line} $lines {lindex $line 0}]]]
        if {[dict exists $row line]} {
            set below 0.45
            set above 0.45
        } else {
            set w [dict get $row wmax]
            set below [expr {max([dict get $row below], $w / 2.0)}]
            set top_line [expr {[row_line $row [expr {$count - 1}]] + 0.15}]
            set above [expr {max([dict get $row above], $w / 2.0 + 0.38, $top_line)}]
        }
        if {[dict exists $row group]} {
            set group [dict get $row group]
            if {![dict exists $group_above $group] || $above > [dict get $group_above $group]} {
                dict set group_above $group $above
            }
        }
        lappend extents [list $below $above $count]
    }

    # rows bottom up
    set y 0.0
    set ys {}
    foreach row $::mos_rows extent $extents {
        lassign $extent below above count
        if {[dict exists $row group]} {set above [dict get $group_above [dict get $row group]]}
        set y [expr {$y + [dict get $row gap] + $below}]
        lappend ys $y
        if {[dict get $row name] eq "rail"} {dict set ::mos_rail_y vss $y}
        set y [expr {$y + $above}]
        puts [format "mos: row %-6s y %7.2f lines %2d" [dict get $row name] [lindex $ys end] $count]
    }
    set height [expr {$y + 0.9}]

    # wells: the vdda well from the ntap_c row to the top
    set names [lmap row $::mos_rows {dict get $row name}]
    set bottom [expr {[lindex $ys [lsearch $names ntap_c]] - 0.92}]
    mos_box nwell [expr {$x0 - 1.3}] $bottom [expr {$width - $x0 + 1.3}] [expr {$height - 0.2}]

    foreach row $::mos_rows lines $packed y $ys {
        draw_row $row $y $lines
    }
    puts "mos: rows drawn"

    # trunks, with a via at every line of their net
    set lines_y {}
    foreach row $::mos_rows lines $packed y $ys {
        dict for {net line} $lines {
            dict lappend lines_y $net [expr {$y + [row_line $row [lindex $line 0]]}]
        }
    }
    dict for {net trunk} $::mos_trunks {
        set x [dict get $trunk x]
        set w [dict get $trunk w]
        set list [dict get $lines_y $net]
        set y1 [tcl::mathfunc::min {*}$list]
        set y2 [tcl::mathfunc::max {*}$list]
        mos_box m4 [expr {$x - $w / 2.0}] [expr {$y1 - 0.2}] [expr {$x + $w / 2.0}] [expr {$y2 + 0.2}]
        foreach ly $list {
            mos_box via3 [expr {$x - 0.1}] [expr {$ly - 0.1}] [expr {$x + 0.1}] [expr {$ly + 0.1}]
        }
    }

    # Cc in the top right corner, over the tops, with the vdda trunk under
    # its bottom plate; the vamp trunk ends left of the plate
    set plate_right [expr {$width - 0.5}]
    set plate_top [expr {$height - 1.0}]
    draw_cc [expr {$plate_right - 15.6}] [expr {$plate_top - 15.6}]
    set vamp_x [dict get $::mos_trunks vamp x]
    set vamp_y [tcl::mathfunc::max {*}[dict get $lines_y vamp]]
    if {$vamp_x + 1.0 > $plate_right - 31.2} {error "Cc: the vamp trunk lies under the plate"}
    mos_via via4 m4 m5 $vamp_x $vamp_y
    mos_box m5 [expr {$vamp_x - 0.31}] [expr {$vamp_y - 0.31}] [expr {$vamp_x + 0.31}] [expr {$vamp_y + 1.3}]
    mos_box via5 [expr {$vamp_x - 0.31}] [expr {$vamp_y + 0.54}] [expr {$vamp_x + 0.31}] [expr {$vamp_y + 1.16}]
    mos_box m6 [expr {$vamp_x - 0.9}] [expr {$vamp_y - 0.2}] [expr {$plate_right - 26.0}] [expr {$plate_top - 27.0}]
    set vdda_x [dict get $::mos_trunks vdda x]
    for {set y [expr {$plate_top - 30.0}]} {$y < $plate_top - 1.0} {set y [expr {$y + 2.0}]} {
        mos_box via4 [expr {$vdda_x - 0.1}] [expr {$y - 0.1}] [expr {$vdda_x + 0.1}] [expr {$y + 0.1}]
    }

    # ports on the edges
    set ::mos_ports [dict create]
    foreach port $::mos_port_list {
        lassign $port net side name
        set index [lsearch $names $name]
        set row [lindex $::mos_rows $index]
        set ly [expr {[lindex $ys $index] + [row_line $row [lindex [dict get [lindex $packed $index] $net] 0]]}]
        set xa [expr {$side eq "left" ? 0.0 : $width - 0.6}]
        mos_label $net m3 $xa [expr {$ly - 0.15}] [expr {$xa + 0.6}] [expr {$ly + 0.15}]
        dict set ::mos_ports $net [list $side $ly]
    }

    # centroid of each device of the matched groups from the group's centre,
    # in um (tops: unit centres; pair and followers: gate centres)
    dict for {set units} $::mos_units {
        set sx 0.0
        set sy 0.0
        foreach unit $units {
            lassign $unit name device x
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + [lindex $ys [lsearch $names $name]]}]
        }
        set cx [expr {$sx / [llength $units]}]
        set cy [expr {$sy / [llength $units]}]
        foreach device [lsort -unique [lmap unit $units {lindex $unit 1}]] {
            if {$device eq "D"} continue
            set sx 0.0
            set sy 0.0
            set n 0
            foreach unit $units {
                lassign $unit name this x
                if {$this ne $device} continue
                set sx [expr {$sx + $x - $cx}]
                set sy [expr {$sy + [lindex $ys [lsearch $names $name]] - $cy}]
                incr n
            }
            puts [format "mos centroid %-9s %-2s units %2d dx %+.3f dy %+.3f um" $set $device $n \
                      [expr {$sx / $n}] [expr {$sy / $n}]]
        }
    }

    set ::mos_size [list $width $height]
    puts "mos: wiring done"

    select top cell
    save vref_core_mos
    puts "mos: vref_core_mos saved, [format %.2f $width] x [format %.2f $height] um"
}
