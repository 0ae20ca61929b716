# vref_core: the resistor array, the npn array and the MOS block placed and wired
# Run from the build folder by `make layout`; coordinates in um.

set here [file dirname [file normalize [info script]]]
source [file join $here vref_core_arrays.tcl]
source [file join $here vref_core_mos.tcl]

proc core_box {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# a via of side w centred at (x, y), with its two metals around it
proc core_via {via lower upper x y w} {
    set h [expr {$w / 2.0}]
    set m [expr {$h + 0.1}]
    core_box $lower [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    core_box $upper [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    core_box $via [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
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

# parts
drc off
npn_array
res_array
mos_block
load vref_core -silent
box values -1000um -1000um 1000um 1000um
select area
delete

# The MOS block sits over the resistor array, with a routing channel between
# the array's port tabs and the block's trim pads. The npn array sits to the
# left of the resistors, its top level with theirs.
set res_top 117.9
set mos_y 147.5
set npn_x -41.2
set npn_y 73.31
core_place vref_core_res 0 0
core_place vref_core_npn $npn_x $npn_y
core_place vref_core_mos 0 $mos_y

# Channel tracks are Metal3, one a net. Connections from below (resistor tabs,
# npn buses) rise on Metal4; connections from above (MOS trim pads) drop on
# Metal2, so the two sides never cross on one layer.
set nets {t0 t1 t2 t3 t4 n0 n1 n2 n3 n4 vb vref ptat vbe1}
set track [dict create]
foreach net $nets k [lsearch -all $nets *] {
    dict set track $net [expr {119.5 + 2.0 * $k}]
}

# resistor tabs (centre x) and MOS pads (centre x)
set tab [dict create vref 29.4 vb 34.2 vbe1 40.6 n1 45.4 n3 50.2 n4 55.0 ptat 61.4 n2 80.6 n0 85.4]
set pad [dict create n4 82.2 t4 83.8 n3 86.98 t3 88.68 n2 91.86 t2 93.56 n1 97.62 t1 99.32 n0 105.14 t0 106.84]

# track ends: the leftmost and rightmost point that each track must reach
set left [dict create vbe1 -20.0 ptat -34.0 vref -2.0 vb 34.2]
set right [dict create vb 128.5 t0 131.0 t1 131.0 t2 131.0 t3 131.0 t4 131.0]
dict for {net x} $tab {
    if {![dict exists $left $net] || $x < [dict get $left $net]} {dict set left $net $x}
    if {![dict exists $right $net] || $x > [dict get $right $net]} {dict set right $net $x}
}
dict for {net x} $pad {
    if {![dict exists $left $net] || $x < [dict get $left $net]} {dict set left $net $x}
    if {![dict exists $right $net] || $x > [dict get $right $net]} {dict set right $net $x}
}
foreach net $nets {
    set y [dict get $track $net]
    core_box m3 [expr {[dict get $left $net] - 0.5}] [expr {$y - 0.5}] [expr {[dict get $right $net] + 0.5}] [expr {$y + 0.5}]
}

# resistor tabs up on Metal4
dict for {net x} $tab {
    set y [dict get $track $net]
    core_via via3 m3 m4 $x 116.9 0.8
    core_box m4 [expr {$x - 0.5}] 116.4 [expr {$x + 0.5}] [expr {$y + 0.5}]
    core_via via3 m3 m4 $x $y 0.8
}

# MOS trim pads down on Metal2, wide for the switches' on-resistance
dict for {net x} $pad {
    set y [dict get $track $net]
    core_box m2 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$mos_y + 0.9}]
    core_via via2 m2 m3 $x $y 0.8
}

# npn buses: extend past the array's edge, then up on Metal4
set ptat_x -34.0
set ptat_bus [expr {$npn_y + 42.59}]
core_box m2 [expr {$ptat_x - 0.5}] [expr {$ptat_bus - 0.5}] [expr {$ptat_x + 0.5}] [expr {$ptat_bus + 1.6}]
core_via via2 m2 m3 $ptat_x [expr {$ptat_bus + 1.0}] 0.8
core_via via3 m3 m4 $ptat_x [expr {$ptat_bus + 1.0}] 0.8
core_box m4 [expr {$ptat_x - 0.5}] [expr {$ptat_bus + 0.5}] [expr {$ptat_x + 0.5}] [expr {[dict get $track ptat] + 0.5}]
core_via via3 m3 m4 $ptat_x [dict get $track ptat] 0.8

set vbe1_x -20.0
set vbe1_bus [expr {$npn_y - 4.88}]
core_box m2 [expr {$vbe1_x - 0.5}] [expr {$vbe1_bus - 1.6}] [expr {$vbe1_x + 0.5}] [expr {$vbe1_bus + 0.5}]
core_via via2 m2 m3 $vbe1_x [expr {$vbe1_bus - 1.0}] 0.8
core_via via3 m3 m4 $vbe1_x [expr {$vbe1_bus - 1.0}] 0.8
core_box m4 [expr {$vbe1_x - 0.5}] [expr {$vbe1_bus - 1.5}] [expr {$vbe1_x + 0.5}] [expr {[dict get $track vbe1] + 0.5}]
core_via via3 m3 m4 $vbe1_x [dict get $track vbe1] 0.8

# MOS side ports: up on Metal4 beside the block, then in on Metal3
foreach {net x port_y edge} {vref -2.0 43.3 0.5 vbe1 -4.0 41.7 0.5 vb 128.5 42.5 126.0} {
    set y [expr {$mos_y + $port_y}]
    set ty [dict get $track $net]
    core_via via3 m3 m4 $x $ty 0.8
    core_box m4 [expr {$x - 0.5}] [expr {$ty - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    core_via via3 m3 m4 $x $y 0.8
    core_box m3 [expr {min($x, $edge) - 0.3}] [expr {$y - 0.3}] [expr {max($x, $edge) + 0.3}] [expr {$y + 0.3}]
}

# ground: npn straps and the MOS block's strap to the resistor array's ring
core_box m2 -4.0 90.0 1.0 91.0
core_box m2 1.0 116.9 2.0 [expr {$mos_y + 2.0}]
core_via via2 m2 m3 1.5 [expr {$mos_y + 1.5}] 0.8

# ports
core_port vss m2 0.0 60.0 1.0 61.0
core_port vdda m3 -3.0 [expr {$mos_y + 58.4}] 1.0 [expr {$mos_y + 59.4}]
core_port vg m3 -7.0 [expr {$mos_y + 55.7}] 0.5 [expr {$mos_y + 56.7}]
core_port vamp m3 -7.0 [expr {$mos_y + 8.1}] 0.5 [expr {$mos_y + 9.1}]
core_port vcas m3 126.0 [expr {$mos_y + 45.5}] 131.0 [expr {$mos_y + 46.5}]
core_port iref m3 126.0 [expr {$mos_y + 43.6}] 131.0 [expr {$mos_y + 44.6}]
foreach net {t0 t1 t2 t3 t4} {
    set y [dict get $track $net]
    core_port $net m3 130.0 [expr {$y - 0.5}] 131.0 [expr {$y + 0.5}]
}
foreach net {vbe1 ptat vref} {
    set x [dict get $left $net]
    set y [dict get $track $net]
    core_port $net m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}
core_port vb m3 128.0 [expr {[dict get $track vb] - 0.5}] 129.0 [expr {[dict get $track vb] + 0.5}]

select top cell
puts "vref_core: [box values]"
save vref_core
gds write vref_core
quit -noprompt
