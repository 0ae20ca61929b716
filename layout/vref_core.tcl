# vref_core: the npn array, the resistor array and the MOS block side by side
# Run from the build folder by `make layout`; coordinates in um.

set here [file dirname [file normalize [info script]]]
source [file join $here vref_core_arrays.tcl]
source [file join $here vref_core_mos.tcl]

proc core_box {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc core_port {net layer x1 y1 x2 y2} {
    core_box $layer $x1 $y1 $x2 $y2
    label $net FreeSans 0.5 0 0 0 c $layer
    port make
}

proc core_place {cell x y} {
    box position [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
}

# A channel net: Metal4 from the left part's edge at y1 to its own column x,
# Metal3 down or up to y2, Metal4 on to the right part's edge. Every column
# is taken by one net, so only the Metal4 runs can meet; they are checked.
proc core_channel {net x y1 y2 left right w1 w2} {
    set h1 [expr {$w1 / 2.0}]
    set h2 [expr {$w2 / 2.0}]
    set h [expr {max(0.3, min($h1, $h2))}]
    core_box m4 $left [expr {$y1 - $h1}] [expr {$x + $h}] [expr {$y1 + $h1}]
    core_box m4 [expr {$x - $h}] [expr {$y2 - $h2}] $right [expr {$y2 + $h2}]
    core_box m3 [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
    set v [expr {$h > 0.3 ? 0.31 : 0.1}]
    foreach y [list $y1 $y2] {
        core_box via3 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    }
    lappend ::core_runs [list $net $left [expr {$x + $h}] $y1 $h1] [list $net [expr {$x - $h}] $right $y2 $h2]
}

proc core_check_runs {} {
    foreach a $::core_runs {
        foreach b $::core_runs {
            lassign $a net1 l1 r1 y1 h1
            lassign $b net2 l2 r2 y2 h2
            if {$net1 eq $net2} continue
            if {$r1 + 0.3 < $l2 || $r2 + 0.3 < $l1} continue
            if {abs($y1 - $y2) < $h1 + $h2 + 0.25} {error "channel: $net1 and $net2 meet at y $y1"}
        }
    }
}

# parts
drc off
npn_array
res_array
mos_block
load vref_core -silent
box values -1000um -1000um 1000um 1000um
select area
delete
set ::core_runs {}

# The MOS block sets the height. The resistor array sits left of it and the
# npn array left of that, each centred on the MOS block, with a routing
# channel between neighbours.
lassign $::mos_size mos_w mos_h
lassign $::res_size res_w res_h
lassign $::npn_ring npn_left npn_right npn_bottom npn_top
set npn_h [expr {[lindex [dict get $::npn_buses ptat] 3] - [lindex [dict get $::npn_buses vbe1] 2]}]

set npn_x [expr {-$npn_left + 0.5}]
set npn_y [expr {($mos_h - $npn_h) / 2.0 - [lindex [dict get $::npn_buses vbe1] 2]}]
set channel_l [expr {$npn_x + $npn_right + 0.5}]
set res_x [expr {$channel_l + 3.0}]
set res_y [expr {($mos_h - $res_h) / 2.0}]
set channel_r [expr {$res_x + $res_w}]
set mos_x [expr {$channel_r + 12.5}]

core_place vref_core_npn $npn_x $npn_y
core_place vref_core_res $res_x $res_y
core_place vref_core_mos $mos_x 0
puts [format "core: npn at %.2f %.2f, res at %.2f %.2f, mos at %.2f 0" $npn_x $npn_y $res_x $res_y $mos_x]

# npn buses out on Metal2 into the left channel, then up or down to the
# resistor array's straps
foreach net {ptat vbe1} column {1.0 2.2} {
    lassign [dict get $::npn_buses $net] bx1 bx2 by1 by2
    set x [expr {$channel_l + $column}]
    set by [expr {$npn_y + ($by1 + $by2) / 2.0}]
    core_box m2 [expr {$npn_x + $bx2 - 0.2}] [expr {$npn_y + $by1}] [expr {$x + 0.3}] [expr {$npn_y + $by2}]
    core_box via2 [expr {$x - 0.1}] [expr {$by - 0.1}] [expr {$x + 0.1}] [expr {$by + 0.1}]
    lassign [dict get $::res_straps $net] side ry width
    set ry [expr {$res_y + $ry}]
    core_box m3 [expr {$x - 0.3}] [expr {min($by, $ry) - 0.3}] [expr {$x + 0.3}] [expr {max($by, $ry) + 0.3}]
    core_box via3 [expr {$x - 0.1}] [expr {$ry - 0.1}] [expr {$x + 0.1}] [expr {$ry + 0.1}]
    core_box m4 [expr {$x - 0.3}] [expr {$ry - $width / 2.0}] [expr {$res_x + 0.5}] [expr {$ry + $width / 2.0}]
    dict set ::core_labels $net [list $x [expr {($by + $ry) / 2.0}]]
}

# ground: the npn array's right strap to the resistor ring on Metal2
set gy [expr {$res_y + $res_h / 2.0}]
core_box m2 [expr {$npn_x + $npn_right - 0.5}] [expr {$gy - 0.5}] [expr {$res_x + 0.5}] [expr {$gy + 0.5}]

# right channel: resistor straps to the MOS block's ports and switch nodes
set ends [dict create]
foreach net {vref vb vbe1 n4 n3 n2 n1 n0} {
    lassign [dict get $::res_straps $net] side ry width
    set ry [expr {$res_y + $ry}]
    if {[dict exists $::mos_pins $net]} {
        set my [lindex [dict get $::mos_pins $net] 1]
        set mos_width 1.0
    } else {
        set my [lindex [dict get $::mos_ports $net] 1]
        set mos_width 0.3
    }
    dict set ends $net [list $ry $my $width $mos_width]
}

# A net whose run on the MOS side lies level with another's run on the
# resistor side takes a column to the right of it: columns fill from the
# left with a net that no remaining net has to stand left of.
set order {}
set left_over [dict keys $ends]
while {[llength $left_over]} {
    set found ""
    foreach a $left_over {
        lassign [dict get $ends $a] - my_a - w_a
        set free 1
        foreach b $left_over {
            if {$b eq $a} continue
            lassign [dict get $ends $b] ry_b - w_b
            if {abs($my_a - $ry_b) < ($w_a + $w_b) / 2.0 + 0.25} {set free 0; break}
        }
        if {$free} {set found $a; break}
    }
    if {$found eq ""} {error "channel: no order for $left_over"}
    lappend order $found
    set left_over [lsearch -all -inline -not -exact $left_over $found]
}

set column [expr {$channel_r + 1.0}]
foreach net $order {
    lassign [dict get $ends $net] ry my width mos_width
    if {[dict exists $::mos_pins $net]} {
        set right [expr {$mos_x + 0.5}]
    } else {
        set right [expr {$mos_x + 0.6}]
        core_box via3 [expr {$mos_x + 0.2}] [expr {$my - 0.1}] [expr {$mos_x + 0.4}] [expr {$my + 0.1}]
        core_box m3 [expr {$mos_x}] [expr {$my - 0.15}] [expr {$mos_x + 0.6}] [expr {$my + 0.15}]
    }
    core_channel $net $column $ry $my [expr {$res_x + $res_w - 0.5}] $right $width $mos_width
    dict set ::core_labels $net [list $column [expr {($ry + $my) / 2.0}]]
    set column [expr {$column + 1.4}]
}
core_check_runs

# ground: the resistor ring to the MOS block's rail on Metal2
set rail [lindex [dict get $::mos_ports vss] 1]
core_box m2 [expr {$res_x + $res_w - 1.0}] [expr {$rail - 0.4}] [expr {$mos_x + 0.5}] [expr {$rail + 0.4}]
core_box via2 [expr {$mos_x + 0.2}] [expr {$rail - 0.1}] [expr {$mos_x + 0.4}] [expr {$rail + 0.1}]
if {$rail < $res_y} {
    core_box m2 [expr {$res_x + $res_w - 1.0}] [expr {$rail - 0.4}] [expr {$res_x + $res_w}] [expr {$res_y + 1.0}]
}

# ports
core_port vss m2 [expr {$res_x}] [expr {$gy + 2.0}] [expr {$res_x + 1.0}] [expr {$gy + 3.0}]
foreach net {vdda vg vamp vcas iref} {
    set y [lindex [dict get $::mos_ports $net] 1]
    core_port $net m3 [expr {$mos_x + $mos_w - 0.6}] [expr {$y - 0.15}] [expr {$mos_x + $mos_w}] [expr {$y + 0.15}]
}
foreach net {t0 t1 t2 t3 t4} {
    lassign [dict get $::mos_pins $net] x y
    set x [expr {$mos_x + $x}]
    core_box via2 [expr {$x - 0.1}] 0.2 [expr {$x + 0.1}] 0.4
    core_port $net m3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
}
foreach net {vbe1 ptat vref vb} {
    lassign [dict get $::core_labels $net] x y
    core_port $net m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

select top cell
puts "vref_core: [box values]"
save vref_core
gds write vref_core
quit -noprompt
