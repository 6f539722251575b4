# SIZES
# Finger counts of each device group, as in build/cccii.spice, build/z_copy.spice and
# build/gain_mirror.spice. The bias pairs take any even count.
set bias_n_fingers 4    ;# each of MB0A/B, MB1A/B, MB2A/B, fingers of 6u/6u
set bias_p_fingers 6    ;# half of MB3 and of MB4, which are 12 fingers of 8u/6u each
set mirror_fingers 20   ;# each of M5, M7, M6A/B, M8A/B, fingers of 0.3u/5u
set copy_fingers 20     ;# z_copy MP, MNA and MNB
set fixed_fingers 17    ;# gain copy MPF, MNFA and MNFB

namespace eval lay {

variable pitch 5.38     ;# column pitch of the 0.3u/5u fingers
variable bias_pitch 6.38
variable bias_p_width 8 ;# finger width of MB3 and MB4
variable step 0.52      ;# Metal3 track pitch
variable dummy_offset 6.18  ;# from a row's end column to the outer column of its end dummy
variable spans
variable markers [dict create]
variable target [dict create]

# PRIMITIVES

# The kit's draw procs are called directly, because magic::gencell needs a
# layout window and fails under -dnull. Terminal labels are left out, as the
# flattened core would hold hundreds of D0 and G0 labels on different nets.
proc device {type name params} {
    if {$name in [cellname list allcells]} return
    load $name -silent
    box values 0 0 0 0
    set p [dict merge [::sg13g2::${type}_defaults] {doports 0} $params]
    if {[catch {set p [::sg13g2::${type}_check $p]} err]} {puts "check: $err"}
    ::sg13g2::${type}_draw $p
    property gencell $type
    property library sg13g2
    property parameters $p
    save $name
}

# Places a device by its own centre, not by its FIXED_BBOX.
proc put {cell x y {orient 0}} {
    box values $x $y $x $y
    return [getcell $cell $orient child 0 0 parent $x $y]
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc track {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

proc ptie {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    ::sg13g2::hvsubconn_draw
}

proc ntie {x1 y1 x2 y2} {
    rect hvnsc $x1 $y1 $x2 $y2
    rect hvnsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect metal1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    } else {
        rect metal1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    }
}

# Tie strip joined on Metal1 and Via1 to the spine at each end
proc spine_tie {y1 y2 x1 x2 width} {
    rect metal1 [expr {min($x1, 0.2)}] $y1 [expr {max($x2, $width - 0.2)}] $y2
    rect via1 0.4 $y1 1.0 $y2
    rect via1 [expr {$width - 0.8}] $y1 [expr {$width - 0.2}] $y2
}

# Metal4 riser joining the tracks of one net
proc riser {x ys} {
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
    foreach y $ys {via via3 $x $y}
}

# Role markers: an empty cell whose boundary covers one finger's gate, read
# back by layout/centroid.py.
proc marker {role x y} {
    variable markers
    set name mark_$role
    if {![dict exists $markers $name]} {
        load $name -silent
        box values 0 0 0 0
        property FIXED_BBOX "-2.6 -0.3 2.6 0.3"
        save $name
        dict set markers $name 1
    }
    load [dict get $::lay::target cell] -silent
    put $name $x $y
}

# ROUTING
# A track height can hold several nets side by side; mark stretches the
# span of one net at one height over x.
proc mark {net y x} {
    variable spans
    set key [list [format %.3f $y] $net]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

# Draws every marked span as a Metal3 track and joins the heights of a net
# on a Metal4 riser at its x. Runs of two nets closer than 0.51 um in both x
# and y stop the build.
proc finish {riser_x} {
    variable spans
    set landings [dict create]
    set runs [dict create]
    dict for {key span} $spans {
        lassign $key y net
        lassign $span low high
        if {[dict exists $riser_x $net]} {
            set x [dict get $riser_x $net]
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
            dict lappend landings $net $y
        }
        dict lappend runs $y [list $low $high $net]
    }
    set drawn {}
    dict for {y list} $runs {
        foreach run $list {
            lassign $run low high net
            foreach other $drawn {
                lassign $other y2 low2 high2 net2
                if {$net ne $net2 && abs($y - $y2) < 0.51 && $low - $high2 < 0.51 && $low2 - $high < 0.51} {
                    error "track of $net at $y runs into $net2 at $y2"
                }
            }
            track $y [expr {$low - 0.15}] [expr {$high + 0.15}]
            lappend drawn [list $y $low $high $net]
        }
    }
    dict for {net ys} $landings {
        if {[llength $ys] > 1} {riser [dict get $riser_x $net] $ys}
    }
}

# BIAS ROWS
# Columns of a row sit at x0 + k * pitch. Rail columns reach the tie on
# Metal1, the others rise on Metal2 to their track.
proc bias_strap {x0 nets rail tie kit1 kit2 heights} {
    variable bias_pitch
    set k 0
    foreach net $nets {
        set x [expr {$x0 + $k * $bias_pitch}]
        if {$net eq $rail} {
            rect metal1 [expr {$x - 0.15}] [expr {min($tie, [lindex $kit1 0])}] [expr {$x + 0.15}] [expr {max($tie, [lindex $kit1 1])}]
        } else {
            set y [dict get $heights $net]
            rect metal2 [expr {$x - 0.15}] [expr {min($y - 0.15, [lindex $kit2 0])}] [expr {$x + 0.15}] [expr {max($y + 0.15, [lindex $kit2 1])}]
            via via2 $x $y
            mark $net $y $x
        }
        incr k
    }
}

# Gate strap over the inner fingers. The end fingers are dummies, their pads
# joined to the outer columns, which sit on the rail. Taps drop to the gate
# track through Via1 and Via2; side is 1 where the pads lie above the channel.
proc bias_gates {x0 nf pad reach side net track} {
    variable bias_pitch
    set pitch $bias_pitch
    lassign $pad p1 p2
    foreach x [list $x0 [expr {$x0 + $nf * $pitch}]] dir {1 -1} {
        rect metal1 [expr {$x - 0.15}] [expr {min($p1, $reach)}] [expr {$x + 0.15}] [expr {max($p2, $reach)}]
        rect metal1 [expr {min($x - 0.15, $x + 0.4 * $dir)}] $p1 [expr {max($x + 0.15, $x + 0.4 * $dir)}] $p2
    }
    rect metal1 [expr {$x0 + $pitch + 0.21}] $p1 [expr {$x0 + ($nf - 1) * $pitch - 0.21}] $p2
    foreach finger [list 2 [expr {$nf / 2}] [expr {$nf - 3}]] {
        set x [expr {$x0 + ($finger + 0.5) * $pitch}]
        if {$side > 0} {
            set v1 $p1
            set v2 [expr {$p1 + 0.3}]
        } else {
            set v1 [expr {$p2 - 0.3}]
            set v2 $p2
        }
        rect via1 [expr {$x - 0.15}] $v1 [expr {$x + 0.15}] $v2
        rect metal2 [expr {$x - 0.15}] [expr {min($v1, $track - 0.15)}] [expr {$x + 0.15}] [expr {max($v2, $track + 0.15)}]
        via via2 $x $track
        mark $net $track $x
    }
}

# Four-finger units rail-mid-drain-mid hold two fingers of each half of a
# series pair. The order of the pairs reverses from one set of units to the
# next, which centres every pair on the row when it has an even number of
# units.
proc bias_nets {rail pairs count} {
    set nets [list $rail]
    for {set k 0} {$k < $count} {incr k} {
        set order [expr {$k % 2 ? [lreverse $pairs] : $pairs}]
        foreach pair $order {
            lassign $pair mid drain
            lappend nets $rail $mid $drain $mid
        }
    }
    lappend nets $rail $rail
    return $nets
}

# Parallel devices take eight-finger units with their drain columns in the
# order ABBA, so each unit is centred on itself for any count.
proc parallel_nets {rail drains count} {
    lassign $drains first second
    set nets [list $rail]
    for {set k 0} {$k < $count} {incr k} {
        lappend nets $rail $first $rail $second $rail $second $rail $first
    }
    lappend nets $rail $rail
    return $nets
}

# One bias row from x = 2.0 with its tie; returns the right end of the row.
proc bias_row {type yc fingers heights} {
    variable bias_pitch
    if {$fingers % 2} {error "bias pairs need an even finger count, not $fingers"}
    set x0 2.15
    if {$type eq "n"} {
        set pairs {{mb0_mid ibl} {mb1_mid gp} {mb2_mid mb2_casc}}
        set nets [bias_nets vss $pairs [expr {$fingers / 2}]]
        set nf [expr {[llength $nets] - 1}]
        device sg13_hv_nmos bias_n_$nf [list w 6 l 6 nf $nf conn_gates 0 viagate 0 topc 1 botc 0]
        load [dict get $::lay::target cell] -silent
        put bias_n_$nf [expr {$x0 + $nf * $bias_pitch / 2.0}] $yc
        bias_strap $x0 $nets vss [expr {$yc - 4.0}] \
            [list [expr {$yc - 3.025}] [expr {$yc + 2.835}]] \
            [list [expr {$yc - 3.065}] [expr {$yc + 2.875}]] $heights
        bias_gates $x0 $nf [list [expr {$yc + 3.045}] [expr {$yc + 3.205}]] [expr {$yc + 2.8}] 1 \
            ibl [dict get $heights ibl]
    } else {
        set nets [parallel_nets vdd {pb gn} [expr {$fingers / 2}]]
        set nf [expr {[llength $nets] - 1}]
        set half [expr {$::lay::bias_p_width / 2.0}]
        device sg13_hv_pmos bias_p_$nf [list w $::lay::bias_p_width l 6 nf $nf conn_gates 0 viagate 0 topc 0 botc 1]
        load [dict get $::lay::target cell] -silent
        put bias_p_$nf [expr {$x0 + $nf * $bias_pitch / 2.0}] $yc
        bias_strap $x0 $nets vdd [expr {$yc + $half + 1.0}] \
            [list [expr {$yc - $half + 0.165}] [expr {$yc + $half + 0.025}]] \
            [list [expr {$yc - $half + 0.125}] [expr {$yc + $half + 0.065}]] $heights
        bias_gates $x0 $nf [list [expr {$yc - $half - 0.205}] [expr {$yc - $half - 0.045}]] [expr {$yc - $half + 0.2}] -1 \
            pb [dict get $heights pb]
    }
    return [expr {$x0 + $nf * $bias_pitch + 0.15}]
}

# FINGER ROWS
# Sizes of the 0.3 um finger rows: NMOS gate pads lie above the channel and
# PMOS pads below.
proc sizes {type yc} {
    if {$type eq "n"} {
        return [dict create rail vss tie [expr {$yc - 1.2}] \
            kit1 [list [expr {$yc - 0.22}] [expr {$yc - 0.01}]] \
            kit2 [list [expr {$yc - 0.26}] [expr {$yc + 0.03}]] \
            patch1 [list [expr {$yc - 0.4}] [expr {$yc - 0.01}]] \
            patch2 [list [expr {$yc - 0.5}] [expr {$yc + 0.03}]] \
            pad [list [expr {$yc + 0.215}] [expr {$yc + 0.375}]] reach [expr {$yc - 0.1}] side 1]
    }
    return [dict create rail vdd tie [expr {$yc + 1.2}] \
        kit1 [list [expr {$yc + 0.01}] [expr {$yc + 0.22}]] \
        kit2 [list [expr {$yc - 0.03}] [expr {$yc + 0.26}]] \
        patch1 [list [expr {$yc + 0.01}] [expr {$yc + 0.4}]] \
        patch2 [list [expr {$yc - 0.03}] [expr {$yc + 0.5}]] \
        pad [list [expr {$yc - 0.375}] [expr {$yc - 0.215}]] reach [expr {$yc + 0.1}] side -1]
}

# Track heights of a finger row: the gate track nearest the pads, the
# others stepping away from them.
proc row_heights {type yc nets} {
    variable step
    set heights [dict create]
    set k 0
    foreach net $nets {
        set y [expr {$type eq "n" ? $yc + 0.9 - $step * $k : $yc - 0.9 + $step * $k}]
        dict set heights $net $y
        incr k
    }
    return $heights
}

# One row of 0.3u/5u fingers in a single device, its first column at x =
# left. Rail columns reach the tie on Metal1, a column named - is an inner
# node of a series stack that keeps its patches only, a column on the gate
# net (a diode's drain) joins the gate strap on Metal1, and every other
# column rises on Metal2 to its track. Fingers of 0.3 um get Metal1 and
# Metal2 patches for the minimum area rules (M1.d, M2.d). End fingers
# between two rail columns are dummies gated by the rail.
proc finger_row {name type yc left nets roles gate heights} {
    variable pitch
    set s [sizes $type $yc]
    set rail [dict get $s rail]
    lassign [dict get $s kit1] k1 k2
    lassign [dict get $s patch1] q1 q2
    lassign [dict get $s patch2] r1 r2
    lassign [dict get $s pad] p1 p2
    set tie [dict get $s tie]
    set nf [expr {[llength $nets] - 1}]
    if {[llength $roles] != $nf} {error "$name: $nf fingers, [llength $roles] roles"}
    set mos [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    set top [expr {$type eq "n" ? 1 : 0}]
    device $mos $name [list w 0.3 l 5 nf $nf conn_gates 0 viagate 0 \
        gate_to_polycont 0.26 topc $top botc [expr {1 - $top}]]
    load [dict get $::lay::target cell] -silent
    put $name [expr {$left + $nf * $pitch / 2.0}] $yc

    # columns
    set k 0
    foreach net $nets {
        set x [expr {$left + $k * $pitch}]
        set xa [expr {$x - 0.15}]
        set xb [expr {$x + 0.15}]
        if {$net eq $rail} {
            rect metal1 $xa [expr {min($tie, $k1)}] $xb [expr {max($tie, $k2)}]
            rect metal2 $xa $r1 $xb $r2
        } elseif {$net eq "-"} {
            rect metal1 $xa $q1 $xb $q2
            rect metal2 $xa $r1 $xb $r2
        } elseif {$net eq $gate} {
            rect metal1 $xa [expr {min($k1, $p1)}] $xb [expr {max($k2, $p2)}]
            rect metal2 $xa $r1 $xb $r2
        } else {
            set y [dict get $heights $net]
            rect metal2 $xa [expr {min($y - 0.15, $r1)}] $xb [expr {max($y + 0.15, $r2)}]
            via via2 $x $y
            rect metal1 $xa $q1 $xb $q2
            mark $net $y $x
        }
        incr k
    }

    # gates
    set reach [dict get $s reach]
    set first 0
    set last [expr {$nf - 1}]
    if {[lindex $nets 0] eq $rail && [lindex $nets 1] eq $rail} {
        rect metal1 [expr {$left - 0.15}] [expr {min($p1, $reach)}] [expr {$left + 0.15}] [expr {max($p2, $reach)}]
        rect metal1 [expr {$left - 0.15}] $p1 [expr {$left + 0.4}] $p2
        set first 1
    }
    if {[lindex $nets end] eq $rail && [lindex $nets end-1] eq $rail} {
        set x [expr {$left + $nf * $pitch}]
        rect metal1 [expr {$x - 0.15}] [expr {min($p1, $reach)}] [expr {$x + 0.15}] [expr {max($p2, $reach)}]
        rect metal1 [expr {$x - 0.4}] $p1 [expr {$x + 0.15}] $p2
        set last [expr {$nf - 2}]
    }
    rect metal1 [expr {$left + $first * $pitch + 0.21}] $p1 [expr {$left + ($last + 1) * $pitch - 0.21}] $p2
    set track [dict get $heights $gate]
    for {set finger [expr {min($first + 2, $last)}]} {$finger <= $last} {incr finger 8} {
        set x [expr {$left + ($finger + 0.5) * $pitch}]
        if {[dict get $s side] > 0} {
            set v1 $p1
            set v2 [expr {$p1 + 0.3}]
        } else {
            set v1 [expr {$p2 - 0.3}]
            set v2 $p2
        }
        rect via1 [expr {$x - 0.15}] $v1 [expr {$x + 0.15}] $v2
        rect metal2 [expr {$x - 0.15}] [expr {min($v1, $track - 0.15)}] [expr {$x + 0.15}] [expr {max($v2, $track + 0.15)}]
        via via2 $x $track
        mark $gate $track $x
    }

    # markers
    set k 0
    foreach role $roles {
        if {$role ne ""} {marker $role [expr {$left + ($k + 0.5) * $pitch}] $yc}
        incr k
    }

    # A row that ends on a drain gets a dummy device of its own beyond it.
    if {[lindex $nets 0] ne $rail} {end_dummy $type $yc [expr {$left - $::lay::dummy_offset}] left}
    if {[lindex $nets end] ne $rail} {end_dummy $type $yc [expr {$left + $nf * $pitch + $::lay::dummy_offset}] right}
}

# One dummy finger gated by the rail, its outer column at x. Both columns
# sit on the rail, so LVS drops it as a shorted device.
proc end_dummy {type yc x side} {
    variable pitch
    set s [sizes $type $yc]
    set rail [dict get $s rail]
    lassign [dict get $s kit1] k1 k2
    lassign [dict get $s patch2] r1 r2
    lassign [dict get $s pad] p1 p2
    set tie [dict get $s tie]
    set reach [dict get $s reach]
    set mos [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    set top [expr {$type eq "n" ? 1 : 0}]
    set name dummy_$type
    device $mos $name [list w 0.3 l 5 nf 1 conn_gates 0 viagate 0 \
        gate_to_polycont 0.26 topc $top botc [expr {1 - $top}]]
    load [dict get $::lay::target cell] -silent
    set dir [expr {$side eq "left" ? 1 : -1}]
    put $name [expr {$x + $dir * $pitch / 2.0}] $yc
    foreach column [list $x [expr {$x + $dir * $pitch}]] {
        rect metal1 [expr {$column - 0.15}] [expr {min($tie, $k1)}] [expr {$column + 0.15}] [expr {max($tie, $k2)}]
        rect metal2 [expr {$column - 0.15}] $r1 [expr {$column + 0.15}] $r2
    }
    rect metal1 [expr {$x - 0.15}] [expr {min($p1, $reach)}] [expr {$x + 0.15}] [expr {max($p2, $reach)}]
    rect metal1 [expr {min($x - 0.15, $x + 0.4 * $dir)}] $p1 [expr {max($x + 0.15, $x + 0.4 * $dir)}] $p2
}

# Tie under an NMOS finger row, or over a PMOS one, joined to the spines
proc row_tie {type yc x1 x2 width} {
    if {$type eq "n"} {
        ptie $x1 [expr {$yc - 1.435}] $x2 [expr {$yc - 1.135}]
        spine_tie [expr {$yc - 1.435}] [expr {$yc - 1.135}] $x1 $x2 $width
    } else {
        ntie $x1 [expr {$yc + 1.135}] $x2 [expr {$yc + 1.435}]
        spine_tie [expr {$yc + 1.135}] [expr {$yc + 1.435}] $x1 $x2 $width
    }
}

# ROW CONTENTS
# A row is a list of columns and a list of finger roles, built from left to
# right. An NMOS unit mid-drain-mid-vss holds two fingers of each half of a
# series pair, a PMOS column drain-vdd two fingers of one device.
proc row_start {rail} {
    return [list [list $rail $rail] [list ""]]
}

proc add_units {row sequence kinds} {
    lassign $row nets roles
    foreach kind $sequence {
        lassign [dict get $kinds $kind] role mid drain
        if {$mid eq ""} {
            lappend nets $drain vdd
            lappend roles $role $role
        } else {
            lappend nets $mid $drain $mid vss
            lappend roles $role $role $role $role
        }
    }
    return [list $nets $roles]
}

# A row end that is no dummy: the columns follow the rail column of the
# last unit, or precede the first one, and take one finger each.
proc row_end {row side columns role} {
    lassign $row nets roles
    set fingers [lrepeat [llength $columns] $role]
    if {$side eq "left"} {
        set nets [concat $columns [lrange $nets 1 end]]
        set roles [concat $fingers [lrange $roles 1 end]]
    } else {
        set nets [concat $nets $columns]
        set roles [concat $roles $fingers]
    }
    return [list $nets $roles]
}

proc row_close {row rail} {
    lassign $row nets roles
    lappend nets $rail
    lappend roles ""
    return [list $nets $roles]
}

# Nets of a row in the order of their tracks, the gate first
proc row_tracks {gate nets rail} {
    set list [list $gate]
    foreach net $nets {
        if {$net ne $rail && $net ne "-" && $net ni $list} {lappend list $net}
    }
    return $list
}

# LOOP WIRING
# Drains (left) and sources (right) of the loop devices rise or drop on
# Metal2 to their tracks. The drain of a diode joins its gate contact.
proc loop_wiring {columns diodes heights} {
    foreach {x net device_y} $columns {
        if {[dict exists $diodes $x]} {
            lassign [dict get $diodes $x] centre depth
            set bar [expr {$device_y - $depth}]
            rect metal2 [expr {$x - 0.1}] [expr {$bar - 0.14}] [expr {$x + 0.1}] $device_y
            rect metal2 [expr {$x - 0.1}] [expr {$bar - 0.14}] $centre [expr {$bar + 0.34}]
            continue
        }
        set y [dict get $heights $net]
        rect metal2 [expr {$x - 0.15}] [expr {min($device_y, $y) - 0.15}] [expr {$x + 0.15}] [expr {max($device_y, $y) + 0.15}]
        via via2 $x $y
        mark $net $y $x
    }
}

# Gate bars: centre, height, depth of the contact below the device centre, net
proc loop_gates {bars heights} {
    foreach {x device_y depth net} $bars {
        set y [dict get $heights $net]
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$device_y - $depth + 0.1}]
        via via2 $x $y
        mark $net $y $x
    }
}

# SWITCHES
# Switch and inverter devices of 0.45 um length. Source and drain rise or
# drop on Metal2 to their tracks, a rail source runs on Metal1 to its tie.
# A gate contact on top starts gate_top above the device centre.
proc switch {name x y source drain gate heights rail_end {gate_top 0.23}} {
    put $name $x $y
    set up [expr {[dict get $heights $gate] < $y}]
    foreach net [list $source $drain] side {-1 1} {
        set column [expr {$x + 0.415 * $side}]
        if {$net eq "vss" || $net eq "vdd"} {
            rect metal1 [expr {$column - 0.15}] [expr {min($y, $rail_end)}] [expr {$column + 0.15}] [expr {max($y, $rail_end)}]
            if {!$up} {
                # The kit's Metal2 over an NMOS contact is under the M2.d area.
                rect metal2 [expr {$column - 0.15}] [expr {$y - 0.6}] [expr {$column + 0.15}] $y
            }
            continue
        }
        set track [dict get $heights $net]
        if {$up} {
            rect metal2 [expr {$column - 0.1}] [expr {$y + 0.1}] [expr {$column + 0.1}] $track
        } else {
            rect metal2 [expr {$column - 0.1}] $track [expr {$column + 0.1}] [expr {$y - 0.1}]
        }
        via via2 $column $track
        mark $net $track $column
    }
    set track [dict get $heights $gate]
    if {$up} {
        rect metal2 [expr {$x - 0.115}] $track [expr {$x + 0.115}] [expr {$y - 0.48}]
    } else {
        # A gate track just above the contact leaves too little Metal2 (M2.d).
        rect metal2 [expr {$x - 0.115}] [expr {$y + $gate_top}] [expr {$x + 0.115}] \
            [expr {max($track + 0.15, $y + $gate_top + 0.6)}]
    }
    via via2 $x $track
    mark $gate $track $x
}

}

# LANE BLOCK
# Two lanes of gain switches (SN, MIN, SP and MIP of one bit each) and a
# well of their own, drawn above the vss tie of the seam and placed again
# mirrored below it.
namespace eval lanes {

# Heights above the seam: the NMOS devices with their source and drain
# tracks below them and the code lines above, then the PMOS devices with
# their tracks below and gb above. The well keeps 0.62 um from the tie of
# the first finger row, in B as in A (NW.f1).
variable gb_low 1.0
variable dn_y 1.52
variable out_n 2.04
variable n_y 2.6
variable g_y {3.12 3.64}
variable dp_y 4.5
variable out_p 5.02
variable p_y 5.4
variable gb_high 6.25
variable vdd_y 6.785    ;# centre of the well tie
# Riser x of each switch net on either side of the seam. The tracks in the
# block reach both, so that one cell serves both sides.
variable drops [dict create 1 {dn_a -1.0 dp_a -1.6 dn_b 4.1 dp_b 5.3} \
                           -1 {dn_a -2.2 dp_a -2.8 dn_b 4.7 dp_b 6.85}]

proc draw {} {
    foreach name {gb_low dn_y out_n n_y g_y dp_y out_p p_y gb_high vdd_y drops} {variable $name}
    set saved $::lay::spans
    set ::lay::spans [dict create]
    lay::device sg13_hv_nmos switch_n {w 0.5 l 0.45 nf 1 topc 1 botc 0}
    lay::device sg13_hv_pmos switch_p {w 1 l 0.45 nf 1 topc 0 botc 1}
    lay::device sg13_hv_pmos switch_pt {w 1 l 0.45 nf 1 topc 1 botc 0}
    load lanes -silent
    box values 0 0 0 0
    set riser_x [dict create gb_a 1.25 gb_b 6.25]
    foreach lane {a b} x {0 5.0} g $g_y {
        set heights [dict create out $out_n dn_$lane $dn_y g_$lane $g gb_$lane $gb_low]
        lay::switch switch_n $x $n_y dn_$lane out g_$lane $heights 0
        lay::switch switch_n [expr {$x + 2.5}] $n_y vss gb_$lane g_$lane $heights 0
        set heights [dict create out $out_p dp_$lane $dp_y gb_$lane $gb_high g_$lane $g]
        lay::switch switch_pt $x $p_y dp_$lane out gb_$lane $heights $vdd_y 0.48
        lay::switch switch_p [expr {$x + 2.5}] $p_y vdd gb_$lane g_$lane $heights $vdd_y
    }
    dict for {side list} $drops {
        dict for {net x} $list {
            lay::mark $net [expr {[string match dn* $net] ? $dn_y : $dp_y}] $x
        }
    }

    # well and its tie, joined to the vdd track
    lay::ntie -0.9 [expr {$vdd_y - 0.15}] 8.0 [expr {$vdd_y + 0.15}]
    lay::rect nwell -1.6 [expr {$p_y - 1.12}] 8.7 [expr {$vdd_y + 0.84}]
    lay::rect via1 -0.75 [expr {$vdd_y - 0.15}] -0.45 [expr {$vdd_y + 0.15}]
    lay::rect metal2 -0.8 [expr {$vdd_y - 0.2}] -0.4 [expr {$vdd_y + 0.2}]
    lay::via via2 -0.6 $vdd_y
    lay::mark vdd $vdd_y -0.6
    lay::mark vdd $vdd_y 8.2
    lay::finish $riser_x
    save lanes
    set ::lay::spans $saved
}

}

# CONVEYOR
# One conveyor with its Z mirror rows in a cell of its own, vss at the
# bottom edge and vdd at the top. The bias rows and the translinear loop are
# drawn by the same code for A and B; the Z rows of A hold the gain copy and
# those of B the second Z copy.
namespace eval conveyor {

# Length of a finger row from its first to its last column, end dummies
# included
proc extent {type nets} {
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    set length [expr {([llength $nets] - 1) * $::lay::pitch}]
    foreach net [list [lindex $nets 0] [lindex $nets end]] {
        if {$net ne $rail} {set length [expr {$length + $::lay::dummy_offset}]}
    }
    return $length
}

proc draw {name rows gain {min_width 0}} {
    global bias_n_fingers bias_p_fingers
    set step $::lay::step
    set ::lay::target [dict create cell $name]
    set ::lay::spans [dict create]
    load $name -silent
    box values 0 0 0 0

    # FLOORPLAN
    # Heights in the bias band: bias nets in the row's own columns, loop nets
    # beside it. The gate tracks of the loop lie below the gate contacts.
    set bias_y 4.115  ;# the band tie lies on its mirror in the other conveyor
    set heights [dict create]
    set k 0
    foreach net {gp ib gn mb0_mid mb1_mid mb2_mid ibl mb2_casc pb y x mp mn} {
        dict set heights $net [expr {$bias_y + $step * ($k - 6)}]
        incr k
    }
    set band_top [expr {$bias_y + 6 * $step}]

    # NMOS BIAS ROW
    set bias_end [lay::bias_row n $bias_y $bias_n_fingers $heights]

    # TRANSLINEAR LOOP
    # M1, M3 and the two cascodes end the NMOS bias band, M2 and M4 the PMOS
    # one.
    set loop_y $bias_y
    set m1_x [expr {$bias_end + 2.5 + 5.34 + 1.5}]
    set m3_x [expr {$m1_x - 1.5}]
    set mb0c_x [expr {$m1_x + 7.0}]
    set mb2c_x [expr {$mb0c_x + 3.0}]
    set loop_end [expr {$mb2c_x + 2.0}]

    # M3 sits above M1 and 1.5 um to its left, so that the source column of
    # M1 passes clear of the gate contact of M3 on Metal2.
    set m1_y [expr {$loop_y - 0.82}]
    set m3_y [expr {$loop_y + 1.78}]
    lay::device sg13_hv_nmos loop_n {w 1.2 l 10 nf 1 topc 0 botc 1}
    lay::device sg13_hv_pmos loop_p {w 5.5 l 10 nf 1 topc 0 botc 1}
    lay::device sg13_hv_nmos cascode {w 2 l 2 nf 1 topc 0 botc 1}
    load $name -silent
    lay::put loop_n $m1_x $m1_y
    lay::put loop_n $m3_x $m3_y
    lay::put cascode $mb0c_x $loop_y
    lay::put cascode $mb2c_x $loop_y
    set columns [list \
        [expr {$m1_x - 5.19}] gn $m1_y [expr {$m1_x + 5.19}] y $m1_y \
        [expr {$m3_x - 5.19}] mp $m3_y [expr {$m3_x + 5.19}] x $m3_y \
        [expr {$mb0c_x - 1.19}] ib $loop_y [expr {$mb0c_x + 1.19}] ibl $loop_y \
        [expr {$mb2c_x - 1.19}] pb $loop_y [expr {$mb2c_x + 1.19}] mb2_casc $loop_y]
    set diodes [dict create [expr {$m1_x - 5.19}] [list $m1_x 0.87] [expr {$mb0c_x - 1.19}] [list $mb0c_x 1.27]]
    lay::loop_wiring $columns $diodes $heights
    lay::loop_gates [list $m1_x $m1_y 0.87 gn $m3_x $m3_y 0.87 gn $mb0c_x $loop_y 1.27 ib $mb2c_x $loop_y 1.27 ib] $heights

    # FINGER ROWS
    # NMOS rows upwards from the bias band, then the PMOS rows in one well.
    # Each track of a row takes one step of height.
    set width 0
    foreach row $rows {
        lassign $row type nets
        set width [expr {max($width, [extent $type $nets])}]
    }
    set centre [expr {2.15 + $width / 2.0}]
    set rows_end [expr {2.15 + $width + 0.15}]
    set previous ""
    set row_y {}
    set k 0
    foreach row $rows {
        lassign $row type nets roles gate
        set rail [expr {$type eq "n" ? "vss" : "vdd"}]
        set list [lay::row_tracks $gate $nets $rail]
        set count [llength $list]
        if {$previous eq ""} {
            # The tie of the first row keeps 0.62 um from the well of the
            # lane blocks at the seam (NW.f1).
            set yc [expr {max($bias_y + 5.69, $band_top + 0.52 - 0.9 + $step * ($count - 1))}]
        } elseif {$previous ne $type} {
            set yc [expr {$yc + 2.6}]
        } elseif {$type eq "n"} {
            set yc [expr {$yc + max(2.4, $step * $count)}]
        } else {
            set yc [expr {$yc + max(2.4, $step * $previous_count)}]
        }
        set row_heights [lay::row_heights $type $yc $list]
        set left [expr {$centre - [extent $type $nets] / 2.0 + ([lindex $nets 0] eq $rail ? 0 : $::lay::dummy_offset)}]
        set left [expr {2.15 + round(($left - 2.15) / 0.01) * 0.01}]
        lay::finger_row ${name}_row$k $type $yc $left $nets $roles $gate $row_heights
        lappend row_y [list $type $yc $left [expr {$left + ([llength $nets] - 1) * $::lay::pitch}] $row_heights]
        set previous $type
        set previous_count $count
        incr k
    }

    # PMOS BIAS ROW
    set half [expr {$::lay::bias_p_width / 2.0}]
    set bias_p_y [expr {max($yc - 0.9 + $step * ($previous_count - 1) + $half + 0.9, $yc + $half + 2.2)}]
    set p_heights [dict create pb [expr {$bias_p_y + 0.4}] gn [expr {$bias_p_y + 1.2}]]
    set bias_p_end [lay::bias_row p $bias_p_y $bias_p_fingers $p_heights]

    # M2 AND M4
    # Each sits in a well of its own, tapped beside its source, and the well
    # of the PMOS rows steps around the two (NW.b1). The kit's guard ring is
    # not used: without a top gate contact it clips the pSD over the gate
    # (pSD.i1).
    set well_cut_x [expr {$bias_p_end + 1.0}]
    set m2_x [expr {$well_cut_x + 1.8 + 6.0}]
    set m4_x [expr {$m2_x + 14.5}]
    set loop_p_y [expr {$bias_p_y + 2.2}]
    set well_cut_y [expr {$loop_p_y - 3.3 - 1.8}]
    set loop_p_end [expr {$m4_x + 7.4}]
    set loop_p_heights [dict create gp [expr {$loop_p_y - 3.12}] x [expr {$loop_p_y + 0.52}] \
        y [expr {$loop_p_y + 1.04}] mn [expr {$loop_p_y + 1.56}]]
    load $name -silent
    foreach x [list $m2_x $m4_x] {
        lay::put loop_p $x $loop_p_y
        lay::ntie [expr {$x + 6.34}] [expr {$loop_p_y - 2.5}] [expr {$x + 6.64}] [expr {$loop_p_y + 2.5}]
        lay::rect metal1 [expr {$x + 5.04}] [expr {$loop_p_y - 1.5}] [expr {$x + 6.4}] [expr {$loop_p_y + 1.5}]
        lay::rect nwell [expr {$x - 6.0}] [expr {$loop_p_y - 3.3}] [expr {$x + 7.4}] [expr {$loop_p_y + 3.55}]
    }
    lay::loop_wiring [list [expr {$m2_x - 5.19}] gp $loop_p_y [expr {$m2_x + 5.19}] y $loop_p_y \
        [expr {$m4_x - 5.19}] mn $loop_p_y [expr {$m4_x + 5.19}] x $loop_p_y] \
        [dict create [expr {$m2_x - 5.19}] [list $m2_x 3.07]] $loop_p_heights
    lay::loop_gates [list $m2_x $loop_p_y 3.07 gp $m4_x $loop_p_y 3.07 gp] $loop_p_heights
    set top_tie [expr {$bias_p_y + $half + 0.965}]
    set height [expr {$top_tie + 0.99}]  ;# well 0.62 um over the top tie (NW.e1)
    set right [expr {max($loop_end, $rows_end + 1.5, $loop_p_end)}]

    # RISERS
    # Nets that land at more than one height rise just right of the NMOS
    # bias row, the switch nets over the lane blocks.
    set riser_x [dict create]
    set x [expr {$bias_end + 1.0}]
    foreach net {pb gn mp mn z m6_mid m8_mid MNF_t1 MN3_t1 zc_mid gp y x} {
        dict set riser_x $net $x
        set x [expr {$x + 0.6}]
    }

    # SWITCHES
    # The switches of A sit right of the loop at the seam, bits 0 and 1 in
    # the lane block above the vss tie and bits 2 and 3 in its mirror below,
    # in the end of B's bias band. Every switch net of the rows comes down
    # on a riser of its own, and the code lines and out leave on the right
    # edge.
    if {$gain} {
        set lanes_x [expr {$loop_end + 3.0}]
        lanes::draw
        load $name -silent
        lay::put lanes $lanes_x 0
        lay::put lanes $lanes_x 0 v
        set ports_right [dict create]
        foreach side {1 -1} bits {{0 1} {2 3}} {
            lassign $bits first second
            set drops [dict get $lanes::drops $side]
            foreach {net x y} [list dn$first [dict get $drops dn_a] $lanes::dn_y \
                                    dp$first [dict get $drops dp_a] $lanes::dp_y \
                                    dn$second [dict get $drops dn_b] $lanes::dn_y \
                                    dp$second [dict get $drops dp_b] $lanes::dp_y \
                                    out 3.5 $lanes::out_n out 3.5 $lanes::out_p] {
                dict set riser_x $net [expr {$lanes_x + $x}]
                lay::mark $net [expr {$side * $y}] [expr {$lanes_x + $x}]
            }
            foreach net [list g$first g$second] x {2.5 7.5} y $lanes::g_y {
                lay::mark $net [expr {$side * $y}] [expr {$lanes_x + $x}]
                dict set ports_right $net [expr {$side * $y}]
            }
        }
        dict set ports_right out $lanes::out_n
        set right [expr {max($right, $lanes_x + 8.3)}]  ;# vdd stack clear of the last riser
    }
    set width [expr {max($right + 1.2, $min_width)}]

    # The well of each lane block returns to vdd on the Metal5 column of the
    # core, with no via on the vss spine below it.
    if {$gain} {
        set x [expr {$width - 0.5}]
        foreach y [list $lanes::vdd_y [expr {-$lanes::vdd_y}]] {
            lay::rect metal3 [expr {$lanes_x + 8.0}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
            lay::rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            lay::rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            lay::via via3 $x $y
            lay::via via4 $x $y
        }
    }

    # PORTS
    # ib, y, x and z leave on the left edge, out and the code bits of A on
    # the right edge.
    foreach net {ib y x} {lay::mark $net [dict get $heights $net] 0.15}
    set z_y [dict get [lindex $row_y 0 4] z]
    lay::mark z $z_y 0.15
    set ports [dict create ib [dict get $heights ib] y [dict get $heights y] x [dict get $heights x] z $z_y]
    if {$gain} {
        dict for {net y} $ports_right {
            lay::mark $net $y [expr {$width - 0.15}]
            dict set ports $net $y
        }
    }
    lay::finish $riser_x
    dict for {net y} $ports {
        set x [expr {$net in {ib y x z} ? 0.1 : $width - 0.9}]
        lay::pin $net metal3 $x [expr {$y - 0.1}] [expr {$x + 0.8}] [expr {$y + 0.1}]
    }

    # TIES AND WELLS
    lay::ptie 2.0 [expr {$bias_y - 4.265}] [expr {$width - 2.0}] [expr {$bias_y - 3.965}]
    lay::spine_tie [expr {$bias_y - 4.265}] [expr {$bias_y - 3.965}] 2.0 [expr {$width - 2.0}] $width
    foreach entry $row_y {
        lassign $entry type yc left end
        lay::row_tie $type $yc 2.0 [expr {$width - 2.0}] $width
    }
    # The top tie ends 0.69 um inside the cut of the well (NW.e1) and joins
    # the left spine only.
    set top_end [expr {$well_cut_x - 0.69}]
    lay::ntie 2.0 $top_tie $top_end [expr {$top_tie + 0.3}]
    lay::rect metal1 0.2 $top_tie [expr {$top_end + 0.05}] [expr {$top_tie + 0.3}]
    lay::rect via1 0.4 $top_tie 1.0 [expr {$top_tie + 0.3}]
    set first_p [lsearch -index 0 $row_y p]
    set well_y [expr {[lindex $row_y $first_p 1] - 1.035}]
    lay::rect nwell 1.2 $well_y [expr {$width - 1.2}] $well_cut_y
    lay::rect nwell 1.2 $well_cut_y $well_cut_x $height

    # RAILS
    set split [expr {$well_y - 1.0}]
    lay::rect metal2 0 0 $width 0.6
    lay::rect metal2 0 [expr {$height - 0.6}] $width $height
    foreach x [list 0.2 [expr {$width - 1.0}]] {
        lay::rect metal2 $x 0 [expr {$x + 1.0}] $split
        lay::rect metal2 $x [expr {$well_y + 0.5}] [expr {$x + 1.0}] $height
    }
    lay::pin vss metal2 2.0 0.1 4.0 0.5
    lay::pin vdd metal2 2.0 [expr {$height - 0.5}] 4.0 [expr {$height - 0.1}]

    puts [format "%s: %.2f by %.2f um" $name $width $height]
    dict set ::lay::target width $width
    dict set ::lay::target height $height
    dict set ::lay::target ports $ports
    save $name
    return $::lay::target
}

}

# Z MIRROR ROWS
# Rows are listed from the bias band upwards. Units of the gain copy and of
# the second Z copy sit between those of the Z mirrors. In the NMOS rows and
# in the PMOS rows, the upper half repeats the lower half turned by 180
# degrees, so every copy shares the centroid of its mirror. A device that
# ends a row on its own drain (one finger, an odd pair or a series stack)
# has a dummy of its own beyond it and faces a unit of the same finger
# count at the turned position.
namespace eval zrows {

proc row {type sequence kinds gate {left ""} {right ""}} {
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    set row [lay::add_units [lay::row_start $rail] $sequence $kinds]
    if {$left ne ""} {set row [lay::row_end $row left {*}$left]}
    if {$right ne ""} {
        set row [lay::row_end $row right {*}$right]
    } else {
        set row [lay::row_close $row $rail]
    }
    lassign $row nets roles
    return [list $type $nets $roles $gate]
}

proc a {} {
    global mirror_fingers fixed_fingers
    if {$mirror_fingers != 20 || $fixed_fingers != 17} {error "rows of A are laid out for 20 and 17 fingers"}
    set n [dict create 6 {a_mirror_n m6_mid mn} 8 {a_mirror_n m8_mid z} F {a_gain_n MNF_t1 out} \
        3 {a_gain_n MN3_t1 dn3} 2 {a_gain_n MN2_t1 dn2}]
    set p [dict create 5 {a_mirror_p {} mp} 7 {a_mirror_p {} z} F {a_gain_p {} out} \
        3 {a_gain_p {} dp3} 2 {a_gain_p {} dp2}]
    return [list \
        [row n {2 8 F 8 8 8 F 8} $n mn] \
        [row n {6 F 6 3 6 F 6 6} $n mn {{dn1 -} a_gain_n}] \
        [row n {6 6 F 6 3 6 F 6} $n mn {} {{MNF_t1 out} a_gain_n}] \
        [row n {8 F 8 8 8 F 8} $n mn {} {{- - - dn0} a_gain_n}] \
        [row p {5 7 F 5 7 F 5 3 7 F 7 5 F 7 5} $p mp {{dp0 -} a_gain_p} {out a_gain_p}] \
        [row p {5 7 F 5 7 F 7 3 5 F 7 5 F 7 5 2} $p mp {dp1 a_gain_p}]]
}

proc b {} {
    global mirror_fingers copy_fingers
    if {$mirror_fingers != 20 || $copy_fingers != 20} {error "rows of B are laid out for 20 fingers"}
    set n [dict create 6 {b_mirror_n m6_mid mn} 8 {b_mirror_n m8_mid z} C {b_copy_n zc_mid z}]
    set p [dict create 5 {b_mirror_p {} mp} 7 {b_mirror_p {} z} C {b_copy_p {} z}]
    return [list \
        [row n {8 C 8 8 C 8 C 8} $n mn] \
        [row n {6 6 C 6 C 6 6} $n mn] \
        [row n {6 6 C 6 C 6 6} $n mn] \
        [row n {8 C 8 C 8 8 C 8} $n mn] \
        [row p {5 7 C 5 7 C 5 7 C 5 7 C 5 7 C} $p mp] \
        [row p {C 7 5 C 7 5 C 7 5 C 7 5 C 7 5} $p mp]]
}

}

# CORE
# A above the shared vss rail, B mirrored below it.
namespace eval core {

proc draw {a b} {
    load core -silent
    box values 0 0 0 0
    lay::put cccii_a 0 0
    lay::put cccii_b 0 0 v
    set width [dict get $a width]
    set top [dict get $a height]
    set bottom [expr {-[dict get $b height]}]
    set ports_a [dict get $a ports]
    set ports_b [dict get $b ports]

    # LOOP NODES
    # n joins A.x and B.z, m joins A.z and B.y, each on one Metal4 riser over
    # the conveyors' left spines, where their port tracks begin.
    foreach {net x upper lower} [list n 0.5 [dict get $ports_a x] [dict get $ports_b z] \
                                      m 1.1 [dict get $ports_a z] [dict get $ports_b y]] {
        set lower [expr {-$lower}]
        lay::track $upper 0 [expr {$x + 0.15}]
        lay::track $lower 0 [expr {$x + 0.15}]
        lay::riser $x [list $upper $lower]
        lay::pin $net metal3 0.05 [expr {$upper - 0.1}] 0.45 [expr {$upper + 0.1}]
    }

    # BIAS AND GROUND INPUTS
    set inputs [list iba [dict get $ports_a ib] vagq [dict get $ports_a y] \
        ibb [expr {-[dict get $ports_b ib]}] vag [expr {-[dict get $ports_b x]}]]
    foreach {net y} $inputs {
        lay::track $y 0 0.9
        lay::pin $net metal3 0.05 [expr {$y - 0.1}] 0.85 [expr {$y + 0.1}]
    }

    # OUTPUT AND CODE
    foreach net {out g0 g1 g2 g3} {
        set y [dict get $ports_a $net]
        lay::track $y [expr {$width - 1.0}] $width
        lay::pin [expr {$net eq "out" ? "iout" : $net}] metal3 [expr {$width - 0.9}] [expr {$y - 0.1}] \
            [expr {$width - 0.1}] [expr {$y + 0.1}]
    }

    # VDD RETURN
    # A's top rail and B's bottom rail meet only on this Metal5 column over
    # the right spines. Nothing else in the core uses Metal5.
    set x [expr {$width - 0.5}]
    lay::rect metal5 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] $top
    foreach y [list [expr {$top - 0.3}] [expr {$bottom + 0.3}]] {
        foreach layer {via2 via3 via4} {lay::via $layer $x $y}
        lay::rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        lay::rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    lay::rect metal2 6.0 [expr {$top - 0.5}] 8.0 [expr {$top - 0.1}]
    lay::pin vdd metal2 6.0 [expr {$top - 0.5}] 8.0 [expr {$top - 0.1}]
    lay::pin vss metal2 2.0 -0.5 4.0 0.5
    puts [format "core: %.2f by %.2f um" $width [expr {$top - $bottom}]]
}

}

set a [conveyor::draw cccii_a [zrows::a] 1]
# B takes the width of A, so that their ties and rails meet at the seam.
set b [conveyor::draw cccii_b [zrows::b] 0 [dict get $a width]]
if {[dict get $b width] > [dict get $a width]} {error "conveyor B is wider than A"}
core::draw $a $b
save core
gds write core.gds
quit -noprompt
