# vref_core npn and resistor arrays, for a Magic session started with the IHP rc file

# npn array, top row first: a Q1 (vbe1), b Q2 (ptat), d dummy
set npn_pattern {
    {d d d d d d d d d d}
    {d b b b b b b b b d}
    {d b b b b b b b b d}
    {d b b b b b b b b d}
    {d b b b b b b b b d}
    {d b b b a a b b b d}
    {d b b a a a a b b d}
    {d b b b a a b b b d}
    {d b b b b b b b b d}
    {d b b b b b b b b d}
    {d b b b b b b b b d}
    {d b b b b b b b b d}
    {d d d d d d d d d d}
}

# Neighbouring kit cells share their substrate rings, so the pitch is the
# ring's outer size less one ring width.
set npn_pitch_x 5.8
set npn_pitch_y 6.21

proc npn_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc npn_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# kit cell, read as GDS so that its layers are kept
proc npn_read_kit {} {
    if {[lsearch [cellname list allcells] npn13G2] < 0} {
        gds readonly true
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    }
}

# one site, (x, y) at the centre of its ring
proc npn_site {x y kind} {
    # ring centre is 0.225 above the cell origin
    box position $x [expr {$y - 0.225}]
    getcell npn13G2 child 0 0
    set oy [expr {$y - 0.225}]

    # base to collector
    npn_rect m1 [expr {$x + 0.6}] [expr {$oy - 1.26}] [expr {$x + 0.925}] [expr {$oy + 1.25}]

    if {$kind eq "d"} {
        # dummy: base and collector to the ring
        npn_rect m1 [expr {$x - 0.3}] [expr {$oy - 3.13}] [expr {$x + 0.3}] [expr {$oy - 1.02}]
        return
    }

    # collector up to a pad that both column tracks cross
    npn_rect m1 [expr {$x - 0.925}] [expr {$oy + 1.01}] [expr {$x + 0.925}] [expr {$oy + 2.05}]
    npn_rect via1 [expr {$x - 0.5}] [expr {$oy + 1.55}] [expr {$x + 0.5}] [expr {$oy + 1.95}]
    npn_rect m2 [expr {$x - 2.1}] [expr {$oy + 1.45}] [expr {$x + 2.1}] [expr {$oy + 2.05}]
    set track [expr {$kind eq "a" ? $x + 1.7 : $x - 1.7}]
    npn_rect via2 [expr {$track - 0.2}] [expr {$oy + 1.55}] [expr {$track + 0.2}] [expr {$oy + 1.95}]
}

proc npn_array {} {
    global npn_pattern npn_pitch_x npn_pitch_y
    npn_read_kit
    load vref_core_npn
    select top cell
    delete

    set rows [llength $npn_pattern]
    set cols [llength [lindex $npn_pattern 0]]
    set px $npn_pitch_x
    set py $npn_pitch_y

    # sites, row 0 at the bottom
    set ptat_lo {}
    set vbe1_hi {}
    for {set row 0} {$row < $rows} {incr row} {
        set line [lindex $npn_pattern [expr {$rows - 1 - $row}]]
        for {set col 0} {$col < $cols} {incr col} {
            set kind [lindex $line $col]
            npn_site [expr {$col * $px}] [expr {$row * $py}] $kind
            if {$kind eq "b" && ![dict exists $ptat_lo $col]} {
                dict set ptat_lo $col $row
            }
            if {$kind eq "a"} {
                dict set vbe1_hi $col $row
            }
        }
    }

    # substrate rings: contacts on every shared ring line, 0.07 inside its edges
    set left [expr {-0.5 * $px}]
    set right [expr {($cols - 0.5) * $px}]
    set bottom [expr {-0.5 * $py + 0.225}]
    set top [expr {($rows - 0.5) * $py + 0.225}]
    for {set col 0} {$col <= $cols} {incr col} {
        set x [expr {($col - 0.5) * $px}]
        npn_rect psd [expr {$x - 0.25}] [expr {$bottom - 0.25}] [expr {$x + 0.25}] [expr {$top + 0.25}]
        npn_rect psc [expr {$x - 0.18}] [expr {$bottom - 0.18}] [expr {$x + 0.18}] [expr {$top + 0.18}]
    }
    for {set row 0} {$row <= $rows} {incr row} {
        set y [expr {($row - 0.5) * $py + 0.225}]
        npn_rect psd [expr {$left - 0.25}] [expr {$y - 0.25}] [expr {$right + 0.25}] [expr {$y + 0.25}]
        npn_rect psc [expr {$left - 0.18}] [expr {$y - 0.18}] [expr {$right + 0.18}] [expr {$y + 0.18}]
    }

    # emitter straps along each row, stitched to every ring line
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $py}]
        npn_rect m2 [expr {$left - 0.5}] [expr {$y - 0.6}] [expr {$right + 0.5}] [expr {$y + 0.6}]
        for {set col 0} {$col <= $cols} {incr col} {
            set x [expr {($col - 0.5) * $px}]
            npn_rect via1 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.5}]
        }
    }

    # vss straps over the outer ring sides
    foreach x [list $left $right] {
        npn_rect m2 [expr {$x - 0.5}] [expr {$bottom - 0.25}] [expr {$x + 0.5}] [expr {$top + 0.25}]
    }

    # column tracks: ptat up to a bus above the array, vbe1 down to a bus below
    set bus_top [expr {$top + 1.0}]
    set bus_bottom [expr {$bottom - 1.0}]
    set ptat_x {}
    dict for {col row} $ptat_lo {
        set x [expr {$col * $px - 1.7}]
        lappend ptat_x $x
        npn_rect m3 [expr {$x - 0.4}] [expr {$row * $py + 1.2}] [expr {$x + 0.4}] [expr {$bus_top + 1.0}]
        npn_rect via2 [expr {$x - 0.25}] [expr {$bus_top + 0.25}] [expr {$x + 0.25}] [expr {$bus_top + 0.75}]
    }
    set vbe1_x {}
    dict for {col row} $vbe1_hi {
        set x [expr {$col * $px + 1.7}]
        lappend vbe1_x $x
        npn_rect m3 [expr {$x - 0.4}] [expr {$bus_bottom - 1.0}] [expr {$x + 0.4}] [expr {$row * $py + 2.1}]
        npn_rect via2 [expr {$x - 0.25}] [expr {$bus_bottom - 0.75}] [expr {$x + 0.25}] [expr {$bus_bottom - 0.25}]
    }
    set ptat_x [lsort -real $ptat_x]
    set vbe1_x [lsort -real $vbe1_x]
    npn_rect m2 [expr {[lindex $ptat_x 0] - 0.5}] $bus_top [expr {[lindex $ptat_x end] + 0.5}] [expr {$bus_top + 1.0}]
    npn_rect m2 [expr {[lindex $vbe1_x 0] - 0.5}] [expr {$bus_bottom - 1.0}] [expr {[lindex $vbe1_x end] + 0.5}] $bus_bottom

    set ::npn_buses [dict create \
        ptat [list [expr {[lindex $ptat_x 0] - 0.5}] [expr {[lindex $ptat_x end] + 0.5}] $bus_top [expr {$bus_top + 1.0}]] \
        vbe1 [list [expr {[lindex $vbe1_x 0] - 0.5}] [expr {[lindex $vbe1_x end] + 0.5}] [expr {$bus_bottom - 1.0}] $bus_bottom]]
    set ::npn_ring [list $left $right $bottom $top]

    # ports at the cell edge
    set mid [expr {($cols - 1) * $px / 2.0}]
    npn_label ptat m2 [expr {$mid - 0.5}] $bus_top [expr {$mid + 0.5}] [expr {$bus_top + 1.0}]
    npn_label vbe1 m2 [expr {$mid - 0.5}] [expr {$bus_bottom - 1.0}] [expr {$mid + 0.5}] $bus_bottom
    npn_label vss m2 [expr {$left - 0.5}] [expr {$py * 3 - 0.5}] [expr {$left + 0.5}] [expr {$py * 3 + 0.5}]

    # centroid of each device from the array centre, in pitches
    foreach kind {a b} name {Q1 Q2} {
        set sx 0.0
        set sy 0.0
        set n 0
        for {set row 0} {$row < $rows} {incr row} {
            set line [lindex $npn_pattern [expr {$rows - 1 - $row}]]
            for {set col 0} {$col < $cols} {incr col} {
                if {[lindex $line $col] eq $kind} {
                    set sx [expr {$sx + $col - ($cols - 1) / 2.0}]
                    set sy [expr {$sy + $row - ($rows - 1) / 2.0}]
                    incr n
                }
            }
        }
        puts [format "npn centroid %s units %d dx %.3f dy %.3f pitches" $name $n [expr {$sx / $n}] [expr {$sy / $n}]]
    }

    select top cell
    puts "npn bbox [box values]"
    save vref_core_npn
}

# resistor array, top row first, one rppd unit per character
#   1 R1, 2 R2, 3 R3, 4 R4
#   A B C trim S4, D E F S3, G H I S2, J K L S1, M N O S0, . dummy
# Letters of one segment are its three parallel strings.
set res_pattern {
    ...333333333333333333333111111111111131111111111111333333333333333333333...
    ..33333AAAAAAAACCCC4444444444444444442444444444444444444CCCCBBBBBBBB33333..
    ....222222222DDDDDDDDFFFFGGGGIIJJL1MN2..OLKKIIHHHHFFFFEEEEEEEE222222222....
    .333333BBBBBBBBCCCC4444444444444444442444444444444444444CCCCAAAAAAAA333333.
    ...3333333333333333333331111111111.1111111111111111333333333333333333333...
}

# strings and their end nodes
set res_strings {
    1 vbe1 vss   2 vb ptat   3 vb vss   4 vref n4
    A n4 n3      B n4 n3     C n4 n3
    D n3 n2      E n3 n2     F n3 n2
    G n2 n1      H n2 n1     I n2 n1
    J n1 n0      K n1 n0     L n1 n0
    M n0 vss     N n0 vss    O n0 vss
}

# resistors for the centroid table
set res_groups {
    R1 1  R2 2  R3 3  R4 4
    S4 ABC  S3 DEF  S2 GHI  S1 JKL  S0 MNO
}

set res_ports {vbe1 vb ptat vref n4 n3 n2 n1 n0}

# the edge each port leaves by: ptat to the npn array on the left, vbe1 to
# both sides, the rest to the MOS block on the right
set res_exits {vbe1 both ptat left vb right vref right n4 right n3 right n2 right n1 right n0 right}

# unit rppd w 1 l 10.8: contact from 5.60 to 5.76 and poly end at 5.83 from
# its centre, head metal widened to 6.10
set res_length 10.8
set res_pitch 1.6
set res_half [expr {$res_length / 2.0 + 0.7}]
set res_strap [expr {$res_length / 2.0 + 0.2}]
set res_head [expr {$res_length / 2.0 + 0.42}]
set res_track 0.8
set res_stub 0.29

proc res_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc res_track_y {tops channel t} {
    global res_track
    return [expr {[dict get $tops $channel] - 0.55 - $res_track * $t}]
}

proc res_other {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

# channel k runs above row k; a pin on a unit's top head is in channel row
proc res_channel {row side} {
    return [expr {$side eq "top" ? $row : $row + 1}]
}

# series chains: every run of one string in a row is strapped as a serpentine,
# and its ends become pins in the channels above and below the row
proc res_chains {sites} {
    global res_strings
    set pins {}
    set straps {}
    set runs {}
    set rows [llength $sites]
    for {set row 0} {$row < $rows} {incr row} {
        set line [lindex $sites $row]
        set col 0
        while {$col < [string length $line]} {
            set char [string index $line $col]
            set end $col
            while {[string index $line [expr {$end + 1}]] eq $char} {incr end}
            if {$char ne "."} {dict lappend runs $char [list $row $col $end]}
            set col [expr {$end + 1}]
        }
    }

    foreach {char from to} $res_strings {
        set parts [dict get $runs $char]
        set node $from
        set last_channel ""
        set last_col ""
        for {set i 0} {$i < [llength $parts]} {incr i} {
            lassign [lindex $parts $i] row first end
            set count [expr {$end - $first + 1}]

            # enter from the last pin's channel if it borders this row,
            # else turn the exit toward the next run
            if {$last_channel eq $row} {
                set entry top
            } elseif {$last_channel ne "" && $last_channel == $row + 1} {
                set entry bottom
            } else {
                set exit top
                if {$i + 1 < [llength $parts]} {
                    set next [lindex $parts $i+1 0]
                    if {$next > $row} {set exit bottom}
                }
                set entry [expr {$count % 2 ? [res_other $exit] : $exit}]
            }
            set exit [expr {$count % 2 ? [res_other $entry] : $entry}]

            set cols {}
            for {set col $first} {$col <= $end} {incr col} {lappend cols $col}
            if {$last_col ne "" && abs($last_col - $end) < abs($last_col - $first)} {
                set cols [lreverse $cols]
            }

            dict lappend pins $node [list [res_channel $row $entry] [lindex $cols 0] $entry]
            set side [res_other $entry]
            for {set k 0} {$k < $count - 1} {incr k} {
                lappend straps [list $row [lindex $cols $k] [lindex $cols $k+1] $side]
                set side [res_other $side]
            }
            set node [expr {$i + 1 < [llength $parts] ? "$char$i" : $to}]
            set last_channel [res_channel $row $exit]
            set last_col [lindex $cols end]
            dict lappend pins $node [list $last_channel $last_col $exit]
        }
    }
    return [list $pins $straps]
}

# The kit's generator paints at the origin of the edit cell, so the unit is
# drawn once in its own cell and placed as instances.
proc res_unit {} {
    load vref_core_res_unit
    select top cell
    delete
    box values 0 0 0 0
    sg13g2::rppd_draw [list w 1.0 l $::res_length m 1 nx 1 guard 0 bar 0 snake 0 dummy 0]
    save vref_core_res_unit
}

proc res_array {} {
    global res_pattern res_groups res_ports res_exits res_pitch res_half res_strap res_head res_track res_stub
    res_unit
    load vref_core_res
    select top cell
    delete

    set sites $res_pattern
    set rows [llength $sites]
    set cols [string length [lindex $sites 0]]
    lassign [res_chains $sites] pins straps

    # columns and rings in x
    set ring 1.0
    set x0 [expr {$ring + 2.0}]
    set pitch $res_pitch
    set right_inner [expr {$x0 + ($cols - 1) * $pitch + 2.0}]
    set width [expr {$right_inner + $ring}]
    set ring_left [expr {$ring / 2.0}]
    set ring_right [expr {$width - $ring / 2.0}]

    # global lines: ports, and nets with pins in more than one channel,
    # on Metal2 in the gaps between columns
    # A port gets three lines side by side, since the trim switches at the
    # top level see the resistance of n4 to n0 in series with their own.
    set lines {}
    set used {}
    dict for {net net_pins} $pins {
        if {$net eq "vss"} continue
        set channels [lsort -unique -integer [lmap pin $net_pins {lindex $pin 0}]]
        set port [expr {[lsearch $res_ports $net] >= 0}]
        if {[llength $channels] < 2 && !$port} continue
        set size [expr {$port ? 3 : 1}]
        set mean 0.0
        foreach pin $net_pins {set mean [expr {$mean + [lindex $pin 1]}]}
        set ideal [expr {int(round($mean / [llength $net_pins] - 0.5 * $size))}]
        for {set step 0} {$step < 2 * $cols} {incr step} {
            set gap [expr {$ideal + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
            set free [expr {$gap >= 0 && $gap + $size < $cols}]
            for {set k 0} {$k < $size} {incr k} {
                if {[lsearch $used [expr {$gap + $k}]] >= 0} {set free 0}
            }
            if {$free} break
        }
        for {set k 0} {$k < $size} {incr k} {
            lappend used [expr {$gap + $k}]
            dict lappend lines $net [expr {$x0 + ($gap + $k + 0.5) * $pitch}]
        }
    }

    # tracks: Metal3 across each channel, packed left to right
    set tracks {}
    set count {}
    for {set channel 0} {$channel <= $rows} {incr channel} {
        set spans {}
        dict for {net net_pins} $pins {
            set xs {}
            foreach pin $net_pins {
                lassign $pin ch col side
                if {$ch != $channel} continue
                set offset [expr {$side eq "top" ? $res_stub : -$res_stub}]
                lappend xs [expr {$x0 + $col * $pitch + $offset}]
            }
            if {$xs eq ""} continue
            if {[dict exists $lines $net]} {lappend xs {*}[dict get $lines $net]}
            if {$net eq "vss"} {
                set low [tcl::mathfunc::min {*}$xs]
                set high [tcl::mathfunc::max {*}$xs]
                lappend xs [expr {$low - $ring_left < $ring_right - $high ? $ring_left : $ring_right}]
            }
            lappend spans [list [expr {[tcl::mathfunc::min {*}$xs] - 0.35}] \
                               [expr {[tcl::mathfunc::max {*}$xs] + 0.35}] $net]
        }
        set ends {}
        foreach span [lsort -real -index 0 $spans] {
            lassign $span low high net
            set t 0
            while {$t < [llength $ends] && [lindex $ends $t] + 0.4 > $low} {incr t}
            if {$t == [llength $ends]} {lappend ends $high} else {lset ends $t $high}
            dict set tracks $channel $net [list $t $low $high]
        }
        dict set count $channel [llength $ends]
    }

    # rows and channels in y, bottom up
    set heights {}
    for {set channel 0} {$channel <= $rows} {incr channel} {
        dict set heights $channel [expr {max(1.2, $res_track * [dict get $count $channel] + 0.6)}]
    }

    # mirrored channels get one height, which keeps the middle row on the centre
    for {set channel 0} {$channel <= $rows} {incr channel} {
        set mirror [expr {$rows - $channel}]
        set high [expr {max([dict get $heights $channel], [dict get $heights $mirror])}]
        dict set heights $channel $high
        dict set heights $mirror $high
    }
    set y [expr {$ring + 1.0}]
    for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
        set y [expr {$y + [dict get $heights [expr {$row + 1}]]}]
        dict set centre $row [expr {$y + $res_half}]
        set y [expr {$y + 2 * $res_half}]
    }
    set y [expr {$y + [dict get $heights 0]}]
    set top_inner [expr {$y + 1.0}]
    set height [expr {$top_inner + $ring}]
    set tops [dict create 0 $y]
    for {set row 0} {$row < $rows} {incr row} {
        dict set tops [expr {$row + 1}] [expr {[dict get $centre $row] - $res_half}]
    }

    # units
    for {set row 0} {$row < $rows} {incr row} {
        set yc [dict get $centre $row]
        for {set col 0} {$col < $cols} {incr col} {
            box position [expr {$x0 + $col * $pitch}] $yc
            getcell vref_core_res_unit child 0 0
        }
    }

    # serpentine straps
    foreach strap $straps {
        lassign $strap row a b side
        set yc [dict get $centre $row]
        set xa [expr {$x0 + min($a, $b) * $pitch - 0.48}]
        set xb [expr {$x0 + max($a, $b) * $pitch + 0.48}]
        if {$side eq "top"} {
            res_rect m1 $xa [expr {$yc + $res_strap}] $xb [expr {$yc + $res_half}]
        } else {
            res_rect m1 $xa [expr {$yc - $res_half}] $xb [expr {$yc - $res_strap}]
        }
    }

    # dummies: metal over each run, out to the ring at the row ends
    # and through the outer channel for the spare unit in the top or bottom row
    for {set row 0} {$row < $rows} {incr row} {
        set yc [dict get $centre $row]
        set line [lindex $sites $row]
        set col 0
        while {$col < $cols} {
            if {[string index $line $col] ne "."} {incr col; continue}
            set end $col
            while {[string index $line [expr {$end + 1}]] eq "."} {incr end}
            set xa [expr {$x0 + $col * $pitch - 0.48}]
            set xb [expr {$x0 + $end * $pitch + 0.48}]
            set ya [expr {$yc - $res_half}]
            set yb [expr {$yc + $res_half}]
            if {$col == 0} {set xa $ring_left}
            if {$end == $cols - 1} {set xb $ring_right}
            if {$col > 0 && $end < $cols - 1} {
                if {$row == 0} {set yb [expr {$height - $ring / 2.0}]}
                if {$row == $rows - 1} {set ya [expr {$ring / 2.0}]}
            }
            res_rect m1 $xa $ya $xb $yb
            set col [expr {$end + 1}]
        }
    }

    # pins: via1 on the head, Metal2 stub to the net's track, via2
    # Via areas are 0.26 um, since Magic writes no cut into a smaller one.
    dict for {net net_pins} $pins {
        foreach pin $net_pins {
            lassign $pin channel col side
            set xc [expr {$x0 + $col * $pitch}]
            if {$side eq "top"} {
                set row $channel
                set yc [dict get $centre $row]
                set head [expr {$yc + $res_head}]
                res_rect m1 [expr {$xc - 0.48}] [expr {$yc + $res_strap}] [expr {$xc + 0.48}] [expr {$yc + $res_half}]
                set xs [expr {$xc + $res_stub}]
                set hv [list $head [expr {$head + 0.26}]]
            } else {
                set row [expr {$channel - 1}]
                set yc [dict get $centre $row]
                set head [expr {$yc - $res_head}]
                res_rect m1 [expr {$xc - 0.48}] [expr {$yc - $res_half}] [expr {$xc + 0.48}] [expr {$yc - $res_strap}]
                set xs [expr {$xc - $res_stub}]
                set hv [list [expr {$head - 0.26}] $head]
            }
            set ty [res_track_y $tops $channel [lindex [dict get $tracks $channel $net] 0]]
            res_rect via1 [expr {$xs - 0.13}] [lindex $hv 0] [expr {$xs + 0.13}] [lindex $hv 1]
            res_rect via2 [expr {$xs - 0.13}] [expr {$ty - 0.13}] [expr {$xs + 0.13}] [expr {$ty + 0.13}]
            set ya [expr {min([lindex $hv 0], $ty - 0.13) - 0.06}]
            set yb [expr {max([lindex $hv 1], $ty + 0.13) + 0.06}]
            res_rect m2 [expr {$xs - 0.14}] $ya [expr {$xs + 0.14}] $yb
        }
    }

    # tracks, with vss landing on the ring
    dict for {channel nets} $tracks {
        dict for {net track} $nets {
            lassign $track t low high
            set ty [res_track_y $tops $channel $t]
            res_rect m3 $low [expr {$ty - 0.25}] $high [expr {$ty + 0.25}]
            if {$net eq "vss"} {
                set xr [expr {$low + 0.35 == $ring_left ? $ring_left : $ring_right}]
                res_rect via2 [expr {$xr - 0.2}] [expr {$ty - 0.2}] [expr {$xr + 0.2}] [expr {$ty + 0.2}]
            }
        }
    }

    # global lines
    set spans {}
    dict for {net xs} $lines {
        set ys {}
        dict for {channel nets} $tracks {
            if {[dict exists $nets $net]} {
                lappend ys [res_track_y $tops $channel [lindex [dict get $nets $net] 0]]
            }
        }
        foreach x $xs {
            foreach ty $ys {
                res_rect via2 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
            }
            res_rect m2 [expr {$x - 0.14}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] \
                        [expr {$x + 0.14}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
        }
        dict set spans $net $ys
    }

    # Ports leave on Metal4 straps to the side edges, each at a slot of its own
    # over a row's bodies (no Metal3 there), in the row nearest its lines.
    set ::res_straps [dict create]
    set taken {}
    foreach {net side} $res_exits {
        set xs [dict get $lines $net]
        set ys [dict get $spans $net]
        set mean [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
        set best ""
        for {set row 0} {$row < $rows} {incr row} {
            foreach offset {-4.2 -2.8 -1.4 0.0 1.4 2.8 4.2} {
                set y [expr {[dict get $centre $row] + $offset}]
                if {[lsearch $taken $y] >= 0} continue
                if {$best eq "" || abs($y - $mean) < abs($best - $mean)} {set best $y}
            }
        }
        set y $best
        lappend taken $y
        set half [expr {[string match n? $net] ? 0.5 : 0.3}]
        foreach x $xs {
            res_rect m2 [expr {$x - 0.14}] [expr {min($y - 0.3, [tcl::mathfunc::min {*}$ys])}] \
                        [expr {$x + 0.14}] [expr {max($y + 0.3, [tcl::mathfunc::max {*}$ys])}]
            res_rect via2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            res_rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            res_rect via3 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        set xa [expr {$side eq "right" ? [lindex $xs 0] - 0.3 : 0}]
        set xb [expr {$side eq "left" ? [lindex $xs end] + 0.3 : $width}]
        res_rect m4 $xa [expr {$y - $half}] $xb [expr {$y + $half}]
        set xl [expr {$side eq "left" ? 0 : $width - 1.0}]
        box values $xl [expr {$y - $half}] [expr {$xl + 1.0}] [expr {$y + $half}]
        label $net FreeSans 0.5 0 0 0 c m4
        port make
        dict set ::res_straps $net [list $side $y [expr {2 * $half}]]
    }

    # substrate ring, vss on Metal1 and Metal2
    foreach {xa ya xb yb} [list 0 0 $width $ring  0 [expr {$height - $ring}] $width $height \
                               0 0 $ring $height  [expr {$width - $ring}] 0 $width $height] {
        res_rect psd [expr {$xa + 0.1}] [expr {$ya + 0.1}] [expr {$xb - 0.1}] [expr {$yb - 0.1}]
        res_rect psc [expr {$xa + 0.17}] [expr {$ya + 0.17}] [expr {$xb - 0.17}] [expr {$yb - 0.17}]
        res_rect m2 $xa $ya $xb $yb
        res_rect via1 [expr {$xa + 0.3}] [expr {$ya + 0.3}] [expr {$xb - 0.3}] [expr {$yb - 0.3}]
    }
    box values 0 [expr {$height / 2.0 - 0.5}] $ring [expr {$height / 2.0 + 0.5}]
    label vss FreeSans 0.5 0 0 0 c m2
    port make

    # centroid of each resistor from the array centre, in column and row pitches
    set xmid [expr {$x0 + ($cols - 1) * $pitch / 2.0}]
    set ymid [expr {([dict get $centre 0] + [dict get $centre [expr {$rows - 1}]]) / 2.0}]
    set row_pitch [expr {([dict get $centre 0] - [dict get $centre [expr {$rows - 1}]]) / ($rows - 1)}]
    foreach {name chars} $res_groups {
        set sx 0.0
        set sy 0.0
        set n 0
        for {set row 0} {$row < $rows} {incr row} {
            for {set col 0} {$col < $cols} {incr col} {
                if {[string first [string index [lindex $sites $row] $col] $chars] >= 0} {
                    set sx [expr {$sx + $x0 + $col * $pitch - $xmid}]
                    set sy [expr {$sy + [dict get $centre $row] - $ymid}]
                    incr n
                }
            }
        }
        puts [format "res centroid %-8s units %3d dx %+.3f dy %+.3f pitches" $name $n \
                  [expr {$sx / $n / $pitch}] [expr {$sy / $n / $row_pitch}]]
    }
    puts [format "res tracks %s lines %d" [dict values $count] [dict size $lines]]

    set ::res_size [list $width $height]
    select top cell
    puts "res bbox [box values]"
    save vref_core_res
}
