namespace eval cccii {

# PROCEDURES

# The kit's draw procs are called directly, because magic::gencell needs a
# layout window and fails under -dnull. Terminal labels are left out, as the
# flattened core would hold hundreds of D0 and G0 labels on different nets.
proc device {type name params} {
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

# Tie strip joined on Metal1 to the side spines
proc spine_tie {y1 y2 x_end width} {
    rect metal1 0.2 $y1 $x_end $y2
    rect via1 0.4 $y1 1.0 $y2
    if {$x_end >= $width - 0.2} {
        rect via1 [expr {$width - 1.0}] $y1 [expr {$width - 0.4}] $y2
    }
}

# Rail columns reach the tie on Metal1, every other column rises on Metal2
# to its track, and a column named - is an inner node of a series stack that
# keeps its patches only. Fingers of 0.3 um get Metal1 and Metal2 patches for the
# minimum area rules (M1.d, M2.d).
proc strap {x0 pitch nets rail tie kit1 kit2 tracks {patch1 {}} {patch2 {}}} {
    set k 0
    foreach net $nets {
        set x [expr {$x0 + $k * $pitch}]
        if {$net eq "-"} {
            rect metal1 [expr {$x - 0.15}] [lindex $patch1 0] [expr {$x + 0.15}] [lindex $patch1 1]
            rect metal2 [expr {$x - 0.15}] [lindex $patch2 0] [expr {$x + 0.15}] [lindex $patch2 1]
        } elseif {$net eq $rail} {
            set y1 [expr {min($tie, [lindex $kit1 0])}]
            set y2 [expr {max($tie, [lindex $kit1 1])}]
            rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
            if {$patch2 ne ""} {
                rect metal2 [expr {$x - 0.15}] [lindex $patch2 0] [expr {$x + 0.15}] [lindex $patch2 1]
            }
        } else {
            set y [dict get $tracks $net]
            set y1 [expr {min($y - 0.15, [lindex $kit2 0])}]
            set y2 [expr {max($y + 0.15, [lindex $kit2 1])}]
            rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
            via via2 $x $y
            if {$patch1 ne ""} {
                rect metal1 [expr {$x - 0.15}] [lindex $patch1 0] [expr {$x + 0.15}] [lindex $patch1 1]
            }
        }
        incr k
    }
}

# Gate strap over the inner fingers. The end fingers are dummies, their pads
# joined to the outer columns, which sit on the rail. Taps drop to the gate
# track through Via1 and Via2; side is 1 where the pads lie above the channel.
proc gates {x0 pitch nf pad reach side taps track} {
    lassign $pad p1 p2
    foreach x [list $x0 [expr {$x0 + $nf * $pitch}]] dir {1 -1} {
        rect metal1 [expr {$x - 0.15}] [expr {min($p1, $reach)}] [expr {$x + 0.15}] [expr {max($p2, $reach)}]
        rect metal1 [expr {min($x - 0.15, $x + 0.4 * $dir)}] $p1 [expr {max($x + 0.15, $x + 0.4 * $dir)}] $p2
    }
    rect metal1 [expr {$x0 + $pitch + 0.21}] $p1 [expr {$x0 + ($nf - 1) * $pitch - 0.21}] $p2
    foreach finger $taps {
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
    }
}

# Metal4 riser joining the tracks of one net
proc riser {x ys} {
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
    foreach y $ys {via via3 $x $y}
}

proc draw {} {

    # DEVICES
    set mirror {w 0.3 l 5 nf 82 conn_gates 0 viagate 0 gate_to_polycont 0.26}
    device sg13_hv_nmos cccii_mirror_n [dict merge $mirror {topc 1 botc 0}]
    device sg13_hv_pmos cccii_mirror_p [dict merge $mirror {topc 0 botc 1}]
    device sg13_hv_nmos cccii_bias_n {w 6 l 10 nf 26 conn_gates 0 viagate 0 topc 1 botc 0}
    device sg13_hv_pmos cccii_bias_p {w 7 l 10 nf 34 conn_gates 0 viagate 0 topc 0 botc 1}
    device sg13_hv_nmos cccii_loop_n {w 1.5 l 7 nf 1 topc 0 botc 1}
    device sg13_hv_pmos cccii_loop_p {w 7.35 l 7 nf 1 topc 0 botc 1}
    device sg13_hv_nmos cccii_cascode {w 2 l 2 nf 1 topc 0 botc 1}

    load cccii -silent
    box values 0 0 0 0

    # FLOORPLAN
    # Columns of a row sit at x0 + k * pitch and every row starts its
    # diffusion at x = 2.0.
    set width 446.0
    set height 49.7
    set mirror_pitch 5.38
    set mirror_x0 2.15
    set mirror_end 443.46
    set bias_pitch 10.38
    set bias_x0 2.15

    set bias_n1_y 5.2
    set bias_n2_y 13.84
    set mirror_n1_y 19.65
    set mirror_n2_y 23.65
    set mirror_p_y 27.65
    set bias_p1_y 34.0
    set bias_p2_y 43.7
    set loop_y 7.9

    set riser_x [dict create ibl 276 mb0_mid 277 mb1_mid 278 mb2_mid 279 gp 280 mb2_casc 281 \
        m6_mid 283 m8_mid 284 z 285 mb3_mid 286 mb4_mid 287 \
        mn 347 mp 348 gn 349 pb 350 ib 351]
    set landings [dict create]

    # RAILS
    rect metal2 0 0 $width 1.6
    rect metal2 0 47.7 $width $height
    foreach x [list 0.2 [expr {$width - 1.2}]] {
        rect metal2 $x 0 [expr {$x + 1.0}] 22.6
        rect metal2 $x 28.7 [expr {$x + 1.0}] $height
    }

    # NMOS BIAS ROWS
    # Four-finger units rail-mid-drain-mid-rail hold two fingers of each half
    # of a series pair. Units of MB0, MB1 and MB2 are placed about the row
    # centres.
    set units_of {0 {mb0_mid ibl} 1 {mb1_mid gp} 2 {mb2_mid mb2_casc}}
    foreach {yc units} [list $bias_n1_y {0 1 2 2 1 0} $bias_n2_y {2 1 0 0 1 2}] {
        put cccii_bias_n [expr {$bias_x0 + 13 * $bias_pitch}] $yc
        set nets {vss}
        foreach unit $units {
            lassign [dict get $units_of $unit] mid drain
            lappend nets vss $mid $drain $mid
        }
        lappend nets vss vss
        set tracks [dict create mb0_mid [expr {$yc - 2.4}] mb1_mid [expr {$yc - 1.6}] \
            mb2_mid [expr {$yc - 0.8}] ibl $yc gp [expr {$yc + 0.8}] mb2_casc [expr {$yc + 1.6}]]
        strap $bias_x0 $bias_pitch $nets vss [expr {$yc - 4.0}] \
            [list [expr {$yc - 3.025}] [expr {$yc + 2.835}]] \
            [list [expr {$yc - 3.065}] [expr {$yc + 2.875}]] $tracks
        gates $bias_x0 $bias_pitch 26 [list [expr {$yc + 3.045}] [expr {$yc + 3.205}]] \
            [expr {$yc + 2.8}] 1 {2 12 23} $yc
        dict for {net y} $tracks {
            track $y 2.0 282.0
            dict lappend landings $net $y
        }
        ptie 2.0 [expr {$yc - 4.265}] [expr {$yc == $bias_n1_y ? $width - 2.0 : 272.5}] [expr {$yc - 3.965}]
    }
    spine_tie [expr {$bias_n1_y - 4.265}] [expr {$bias_n1_y - 3.965}] [expr {$width - 0.2}] $width
    spine_tie [expr {$bias_n2_y - 4.265}] [expr {$bias_n2_y - 3.965}] 274.0 $width
    for {set x 10} {$x < $width - 5} {set x [expr {$x + 20}]} {
        rect via1 [expr {$x - 0.3}] [expr {$bias_n1_y - 4.265}] [expr {$x + 0.3}] [expr {$bias_n1_y - 3.965}]
    }

    # NMOS Z MIRROR ROWS
    # The same units for M6 (A) and M8 (B) with 0.3 um fingers, ABBA along a
    # row and BAAB in the second row. The mn and z tracks run on opposite
    # sides of the row, each beside its own mid node, to keep the output off
    # the gate line.
    set units_of {A {m6_mid mn} B {m8_mid z}}
    foreach {yc pattern} [list $mirror_n1_y {A B B A} $mirror_n2_y {B A A B}] {
        put cccii_mirror_n [expr {$mirror_x0 + 41 * $mirror_pitch}] $yc
        set nets {vss}
        for {set unit 0} {$unit < 20} {incr unit} {
            lassign [dict get $units_of [lindex $pattern [expr {$unit % 4}]]] mid drain
            lappend nets vss $mid $drain $mid
        }
        lappend nets vss vss
        set tracks [dict create m8_mid [expr {$yc - 1.6}] z [expr {$yc - 0.9}] \
            mn [expr {$yc + 0.9}] m6_mid [expr {$yc + 1.6}]]
        strap $mirror_x0 $mirror_pitch $nets vss [expr {$yc - 1.2}] \
            [list [expr {$yc - 0.22}] [expr {$yc - 0.01}]] \
            [list [expr {$yc - 0.26}] [expr {$yc + 0.03}]] $tracks \
            [list [expr {$yc - 0.4}] [expr {$yc - 0.01}]] \
            [list [expr {$yc - 0.5}] [expr {$yc + 0.03}]]
        gates $mirror_x0 $mirror_pitch 82 [list [expr {$yc + 0.215}] [expr {$yc + 0.375}]] \
            [expr {$yc - 0.1}] 1 {3 21 41 61 79} [dict get $tracks mn]
        dict for {net y} $tracks {
            if {($net eq "mn" && $yc == $mirror_n1_y) || ($net eq "z" && $yc == $mirror_n2_y)} {
                track $y 0 $width
            } else {
                track $y 2.0 $mirror_end
            }
            dict lappend landings $net $y
        }
        ptie 2.0 [expr {$yc - 1.435}] [expr {$width - 2.0}] [expr {$yc - 1.135}]
        spine_tie [expr {$yc - 1.435}] [expr {$yc - 1.135}] [expr {$width - 0.2}] $width
    }

    # PMOS Z MIRROR ROW
    # Each drain column serves two fingers of M5 or M7, ABBA along the row.
    set yc $mirror_p_y
    put cccii_mirror_p [expr {$mirror_x0 + 41 * $mirror_pitch}] $yc
    set nets {vdd vdd}
    for {set drain 0} {$drain < 40} {incr drain} {
        lappend nets [lindex {mp z z mp} [expr {$drain % 4}]] vdd
    }
    lappend nets vdd
    set tracks [dict create mp [expr {$yc - 0.9}] z [expr {$yc + 1.3}]]
    strap $mirror_x0 $mirror_pitch $nets vdd [expr {$yc + 1.2}] \
        [list [expr {$yc + 0.01}] [expr {$yc + 0.22}]] \
        [list [expr {$yc - 0.03}] [expr {$yc + 0.26}]] $tracks \
        [list [expr {$yc + 0.01}] [expr {$yc + 0.4}]] \
        [list [expr {$yc - 0.03}] [expr {$yc + 0.5}]]
    gates $mirror_x0 $mirror_pitch 82 [list [expr {$yc - 0.375}] [expr {$yc - 0.215}]] \
        [expr {$yc + 0.1}] -1 {3 21 41 61 79} [dict get $tracks mp]
    track [dict get $tracks mp] 0 $width
    track [dict get $tracks z] 2.0 $mirror_end
    dict lappend landings mp [dict get $tracks mp]
    dict lappend landings z [dict get $tracks z]
    ntie 2.0 [expr {$yc + 1.135}] [expr {$width - 2.0}] [expr {$yc + 1.435}]
    spine_tie [expr {$yc + 1.135}] [expr {$yc + 1.435}] [expr {$width - 0.2}] $width

    # PMOS BIAS ROWS
    # Units of MB3 and MB4 placed about the row centres, as in the NMOS rows.
    set units_of {3 {mb3_mid pb} 4 {mb4_mid gn}}
    foreach {yc units} [list $bias_p1_y {3 4 4 3 3 4 4 3} $bias_p2_y {4 3 3 4 4 3 3 4}] {
        put cccii_bias_p [expr {$bias_x0 + 17 * $bias_pitch}] $yc
        set nets {vdd}
        foreach unit $units {
            lassign [dict get $units_of $unit] mid drain
            lappend nets vdd $mid $drain $mid
        }
        lappend nets vdd vdd
        set tracks [dict create mb3_mid [expr {$yc - 1.2}] mb4_mid [expr {$yc - 0.4}] \
            pb [expr {$yc + 0.4}] gn [expr {$yc + 1.2}]]
        strap $bias_x0 $bias_pitch $nets vdd [expr {$yc + 4.5}] \
            [list [expr {$yc - 3.335}] [expr {$yc + 3.525}]] \
            [list [expr {$yc - 3.375}] [expr {$yc + 3.565}]] $tracks
        gates $bias_x0 $bias_pitch 34 [list [expr {$yc - 3.705}] [expr {$yc - 3.545}]] \
            [expr {$yc - 3.3}] -1 {2 16 31} [dict get $tracks pb]
        dict for {net y} $tracks {
            track $y 2.0 355.22
            dict lappend landings $net $y
        }
        ntie 2.0 [expr {$yc + 4.465}] [expr {$width - 2.0}] [expr {$yc + 4.765}]
        spine_tie [expr {$yc + 4.465}] [expr {$yc + 4.765}] [expr {$width - 0.2}] $width
    }
    for {set x 10} {$x < $width - 5} {set x [expr {$x + 20}]} {
        rect via1 [expr {$x - 0.3}] [expr {$bias_p2_y + 4.465}] [expr {$x + 0.3}] [expr {$bias_p2_y + 4.765}]
    }
    rect nwell 1.2 [expr {$mirror_p_y - 1.035}] [expr {$width - 1.2}] [expr {$bias_p2_y + 5.535}]

    # TRANSLINEAR LOOP
    # Devices in one row, gates tapped below, drains and sources above.
    set m1_x 300.5
    set m3_x 308.5
    set mb0c_x 314.0
    set mb2c_x 317.0
    set m2_x 325.0
    set m4_x 337.5
    put cccii_loop_n $m1_x $loop_y
    put cccii_loop_n $m3_x $loop_y
    put cccii_cascode $mb0c_x $loop_y
    put cccii_cascode $mb2c_x $loop_y
    put cccii_loop_p $m2_x $loop_y
    put cccii_loop_p $m4_x $loop_y

    # M2 and M4 sit in wells of their own, each tapped beside its source.
    # The kit's guard ring is not used: without a top gate contact it clips
    # the pSD over the gate (pSD.i1).
    foreach x [list $m2_x $m4_x] {
        ntie [expr {$x + 4.84}] [expr {$loop_y - 3.0}] [expr {$x + 5.14}] [expr {$loop_y + 3.0}]
        rect metal1 [expr {$x + 3.54}] [expr {$loop_y - 2.0}] [expr {$x + 4.9}] [expr {$loop_y + 2.0}]
        rect nwell [expr {$x - 4.5}] [expr {$loop_y - 4.3}] [expr {$x + 5.9}] [expr {$loop_y + 4.5}]
    }

    set loop_top [dict create ib 11.5 gn 12.1 y 12.7 mp 13.3 x 13.9 pb 14.5 mn 15.1 \
        gp 16.1 mb2_casc 16.7 ibl 17.3]
    set loop_bottom [dict create gp 2.1 ib 2.8 gn 3.5]

    # drains (left) and sources (right)
    set columns [list \
        [expr {$m1_x - 3.69}] gn [expr {$m1_x + 3.69}] y \
        [expr {$m3_x - 3.69}] mp [expr {$m3_x + 3.69}] x \
        [expr {$mb0c_x - 1.19}] ib [expr {$mb0c_x + 1.19}] ibl \
        [expr {$mb2c_x - 1.19}] pb [expr {$mb2c_x + 1.19}] mb2_casc \
        [expr {$m2_x - 3.69}] gp [expr {$m2_x + 3.69}] y \
        [expr {$m4_x - 3.69}] mn [expr {$m4_x + 3.69}] x]
    foreach {x net} $columns {
        set y [dict get $loop_top $net]
        rect metal2 [expr {$x - 0.15}] $loop_y [expr {$x + 0.15}] [expr {$y + 0.15}]
        via via2 $x $y
    }

    # gates: centre, depth of the bar below the device centre, net
    set bars [list $m1_x 1.02 gn $m3_x 1.02 gn $mb0c_x 1.27 ib $mb2c_x 1.27 ib \
        $m2_x 3.945 gp $m4_x 3.945 gp]
    foreach {x depth net} $bars {
        set y [dict get $loop_bottom $net]
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$loop_y - $depth + 0.1}]
        via via2 $x $y
    }

    track 11.5 [expr {$mb0c_x - 1.34}] $width
    track 12.1 [expr {$m1_x - 3.84}] 349.15
    track 12.7 [expr {$m1_x + 3.54}] $width
    track 13.3 [expr {$m3_x - 3.84}] 348.15
    track 13.9 [expr {$m3_x + 3.54}] $width
    track 14.5 [expr {$mb2c_x - 1.34}] 350.15
    track 15.1 [expr {$m4_x - 3.84}] 347.15
    track 16.1 279.85 [expr {$m2_x - 3.54}]
    track 16.7 280.85 [expr {$mb2c_x + 1.34}]
    track 17.3 275.85 [expr {$mb0c_x + 1.34}]
    track 2.1 279.85 [expr {$m4_x + 0.15}]
    track 2.8 [expr {$mb0c_x - 0.15}] 351.15
    track 3.5 [expr {$m1_x - 0.15}] 349.15
    foreach {net y} {ib 2.8 ib 11.5 gn 3.5 gn 12.1 mp 13.3 pb 14.5 mn 15.1 gp 2.1 gp 16.1 mb2_casc 16.7 ibl 17.3} {
        dict lappend landings $net $y
    }

    # RISERS
    dict for {net ys} $landings {
        riser [dict get $riser_x $net] $ys
    }

    # PORTS
    pin vdd metal2 2.0 48.4 4.0 49.0
    pin vss metal2 2.0 0.5 4.0 1.1
    pin ib metal3 [expr {$width - 0.9}] 11.4 [expr {$width - 0.1}] 11.6
    pin y metal3 [expr {$width - 0.9}] 12.6 [expr {$width - 0.1}] 12.8
    pin x metal3 [expr {$width - 0.9}] 13.8 [expr {$width - 0.1}] 14.0
    pin z metal3 0.1 [expr {$mirror_n2_y - 1.0}] 0.9 [expr {$mirror_n2_y - 0.8}]
    pin mp metal3 0.1 [expr {$mirror_p_y - 1.0}] 0.9 [expr {$mirror_p_y - 0.8}]
    pin mn metal3 0.1 [expr {$mirror_n1_y + 0.8}] 0.9 [expr {$mirror_n1_y + 1.0}]

    save cccii
}

}

namespace eval gain {

variable fixed 34   ;# fingers of MPF, and of MNFA and MNFB each
variable pitch 5.38
variable x0 2.15
variable width 0
variable spans [dict create]
variable edge_pins [dict create]   ;# heights of the out and code tracks at x = 0

# PROCEDURES

# Sizes of the 0.3 um finger rows, taken from the conveyor's Z mirror rows:
# NMOS gate pads lie above the channel and PMOS pads below.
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

# A track height can hold several nets side by side; mark stretches the
# span of one net at one height over x.
proc mark {net y x} {
    variable spans
    set key [list $y $net]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

# Four-finger units rail-mid-drain-mid of a series pair
proc units {mid drain count} {
    set nets {}
    for {set unit 0} {$unit < $count} {incr unit} {lappend nets $mid $drain $mid vss}
    return $nets
}

proc finger_device {name type nf} {
    set mos [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    set top [expr {$type eq "n" ? 1 : 0}]
    cccii::device $mos $name [list w 0.3 l 5 nf $nf conn_gates 0 viagate 0 \
        gate_to_polycont 0.26 topc $top botc [expr {1 - $top}]]
}

# Places one finger device of a row with its first column at column index
# start, straps its columns and joins its gates. End fingers between two rail
# columns are dummies gated by the rail.
proc place_row {name type yc start nets tracks gate} {
    variable pitch
    variable x0
    set s [sizes $type $yc]
    set rail [dict get $s rail]
    set nf [expr {[llength $nets] - 1}]
    set left [expr {$x0 + $start * $pitch}]
    cccii::put $name [expr {$left + $nf * $pitch / 2.0}] $yc
    cccii::strap $left $pitch $nets $rail [dict get $s tie] [dict get $s kit1] [dict get $s kit2] \
        $tracks [dict get $s patch1] [dict get $s patch2]
    set k 0
    foreach net $nets {
        if {[dict exists $tracks $net]} {
            mark $net [dict get $tracks $net] [expr {$left + $k * $pitch}]
        }
        incr k
    }

    # gates
    lassign [dict get $s pad] p1 p2
    set reach [dict get $s reach]
    set first 0
    set last [expr {$nf - 1}]
    if {[lindex $nets 0] eq $rail && [lindex $nets 1] eq $rail} {
        cccii::rect metal1 [expr {$left - 0.15}] [expr {min($p1, $reach)}] [expr {$left + 0.15}] [expr {max($p2, $reach)}]
        cccii::rect metal1 [expr {$left - 0.15}] $p1 [expr {$left + 0.4}] $p2
        set first 1
    }
    if {[lindex $nets end] eq $rail && [lindex $nets end-1] eq $rail} {
        set x [expr {$left + $nf * $pitch}]
        cccii::rect metal1 [expr {$x - 0.15}] [expr {min($p1, $reach)}] [expr {$x + 0.15}] [expr {max($p2, $reach)}]
        cccii::rect metal1 [expr {$x - 0.4}] $p1 [expr {$x + 0.15}] $p2
        set last [expr {$nf - 2}]
    }
    cccii::rect metal1 [expr {$left + $first * $pitch + 0.21}] $p1 [expr {$left + ($last + 1) * $pitch - 0.21}] $p2
    lassign $gate net track
    for {set finger [expr {min($first + 2, $last)}]} {$finger <= $last} {incr finger 10} {
        set x [expr {$left + ($finger + 0.5) * $pitch}]
        if {[dict get $s side] > 0} {
            set v1 $p1
            set v2 [expr {$p1 + 0.3}]
        } else {
            set v1 [expr {$p2 - 0.3}]
            set v2 $p2
        }
        cccii::rect via1 [expr {$x - 0.15}] $v1 [expr {$x + 0.15}] $v2
        cccii::rect metal2 [expr {$x - 0.15}] [expr {min($v1, $track - 0.15)}] [expr {$x + 0.15}] [expr {max($v2, $track + 0.15)}]
        cccii::via via2 $x $track
        mark $net $track $x
    }
}

# Switch and inverter devices of 0.45 um length. Source and drain rise or
# drop on Metal2 to their tracks, a rail source runs on Metal1 to its tie.
proc place_switch {name x y source drain gate tracks rail_end} {
    cccii::put $name $x $y
    set up [expr {[dict get $tracks $gate] < $y}]
    foreach net [list $source $drain] side {-1 1} {
        set column [expr {$x + 0.415 * $side}]
        if {$net eq "vss" || $net eq "vdd"} {
            cccii::rect metal1 [expr {$column - 0.15}] [expr {min($y, $rail_end)}] [expr {$column + 0.15}] [expr {max($y, $rail_end)}]
            if {!$up} {
                # The kit's Metal2 over an NMOS contact is under the M2.d area.
                cccii::rect metal2 [expr {$column - 0.15}] [expr {$y - 0.6}] [expr {$column + 0.15}] $y
            }
            continue
        }
        set track [dict get $tracks $net]
        if {$up} {
            cccii::rect metal2 [expr {$column - 0.1}] [expr {$y + 0.1}] [expr {$column + 0.1}] $track
        } else {
            cccii::rect metal2 [expr {$column - 0.1}] $track [expr {$column + 0.1}] [expr {$y - 0.1}]
        }
        cccii::via via2 $column $track
        mark $net $track $column
    }
    set track [dict get $tracks $gate]
    if {$up} {
        cccii::rect metal2 [expr {$x - 0.115}] $track [expr {$x + 0.115}] [expr {$y - 0.48}]
    } else {
        cccii::rect metal2 [expr {$x - 0.115}] [expr {$y + 0.23}] [expr {$x + 0.115}] $track
    }
    cccii::via via2 $x $track
    mark $gate $track $x
}

proc draw {} {
    variable fixed
    variable pitch
    variable x0
    variable width
    variable spans
    variable edge_pins

    # ROW CONTENTS
    # MNFA and MNFB fill four-finger units vss-mid-out-mid as M6 in the
    # conveyor, split over the two rows. Each N segment is built from the
    # same units with a mid node of its own. The binary segments sit at the
    # left ends, and MN0 and MP0 of one finger end their rows on their own
    # drains, so those row ends have no dummy. An odd unit goes to the second
    # row, whose binary segments are three columns shorter.
    if {$fixed % 2} {error "fixed count $fixed does not fill whole units"}
    set fixed_units [expr {$fixed / 2}]
    set row1_units [expr {$fixed_units / 2}]
    set row1 [concat {vss vss} [units m3 dn3 4] [units mid out $row1_units] vss]
    set row2 [concat {dn0 - vss} [units m1 dn1 1] [units m2 dn2 2] \
        [units mid out [expr {$fixed_units - $row1_units}]] vss]
    set prow {dp0 vdd dp1 vdd}
    foreach {net count} [list dp2 2 dp3 4 out [expr {$fixed / 2}]] {
        for {set k 0} {$k < $count} {incr k} {lappend prow $net vdd}
    }
    lappend prow vdd
    set last [expr {max([llength $row1], [llength $row2], [llength $prow]) - 1}]
    set width [expr {$x0 + $last * $pitch + 2.54}]

    # DEVICES
    finger_device gain_row1 n [expr {[llength $row1] - 1}]
    finger_device gain_row2 n [expr {[llength $row2] - 1}]
    finger_device gain_prow p [expr {[llength $prow] - 1}]
    cccii::device sg13_hv_nmos gain_switch_n {w 0.5 l 0.45 nf 1 topc 1 botc 0}
    cccii::device sg13_hv_pmos gain_switch_p {w 1 l 0.45 nf 1 topc 0 botc 1}

    load gain_mirror -silent
    box values 0 0 0 0
    set spans [dict create]
    set height 49.7

    # FLOORPLAN
    # The finger rows share the heights of the conveyor's Z mirror rows, so
    # the mn and mp tracks run straight on into conveyor A.
    set row1_y 19.65
    set row2_y 23.65
    set prow_y 27.65
    set switch_n_y 7.9
    set switch_p_y 37.5
    set switch_x0 4.0
    set riser_x [dict create out 28 dn0 29 dn1 30 dn2 31 dn3 32 dp0 33 dp1 34 dp2 35 dp3 36 \
        g0 37 g1 38 g2 39 g3 40 gb0 41 gb1 42 gb2 43 gb3 44 \
        mid [expr {$width - 6.0}] mn [expr {$width - 5.0}]]

    # RAILS
    cccii::rect metal2 0 0 $width 1.6
    cccii::rect metal2 0 47.7 $width $height
    foreach x [list 0.2 [expr {$width - 1.2}]] {
        cccii::rect metal2 $x 0 [expr {$x + 1.0}] 22.6
        cccii::rect metal2 $x 28.7 [expr {$x + 1.0}] $height
    }

    # FINGER ROWS
    # The segments' mid nodes share the height of the mid track, each over
    # its own segment.
    set yc $row1_y
    place_row gain_row1 n $yc [expr {$last - [llength $row1] + 1}] $row1 \
        [dict create mid [expr {$yc - 1.6}] m3 [expr {$yc - 1.6}] out [expr {$yc - 0.9}] \
            dn3 [expr {$yc + 1.6}]] \
        [list mn [expr {$yc + 0.9}]]
    set yc $row2_y
    place_row gain_row2 n $yc [expr {$last - [llength $row2] + 1}] $row2 \
        [dict create mid [expr {$yc - 1.6}] m1 [expr {$yc - 1.6}] m2 [expr {$yc - 1.6}] \
            out [expr {$yc - 0.9}] dn1 [expr {$yc - 0.3}] dn0 [expr {$yc + 0.3}] dn2 [expr {$yc + 1.6}]] \
        [list mn [expr {$yc + 0.9}]]
    foreach yc [list $row1_y $row2_y] {
        cccii::ptie 2.0 [expr {$yc - 1.435}] [expr {$width - 2.0}] [expr {$yc - 1.135}]
        cccii::spine_tie [expr {$yc - 1.435}] [expr {$yc - 1.135}] [expr {$width - 0.2}] $width
    }
    mark mn [expr {$row1_y + 0.9}] [expr {$width - 0.15}]

    set yc $prow_y
    place_row gain_prow p $yc [expr {$last - [llength $prow] + 1}] $prow \
        [dict create out [expr {$yc + 1.3}] dp3 [expr {$yc + 1.9}] dp2 [expr {$yc + 2.5}] \
            dp1 [expr {$yc + 3.1}] dp0 [expr {$yc + 3.7}]] \
        [list mp [expr {$yc - 0.9}]]
    cccii::ntie 2.0 [expr {$yc + 1.135}] [expr {$width - 2.0}] [expr {$yc + 1.435}]
    cccii::spine_tie [expr {$yc + 1.135}] [expr {$yc + 1.435}] [expr {$width - 0.2}] $width
    mark mp [expr {$yc - 0.9}] [expr {$width - 0.15}]

    # DRAIN SWITCHES AND CODE INVERTERS
    # Bit i holds SN and MIN below the rows and SP and MIP above them, in the
    # same columns.
    set below [dict create out 7.1 dn0 6.5 dn1 5.9 dn2 5.3 dn3 4.7 gb0 4.1 gb1 3.5 gb2 2.9 gb3 2.3 \
        g0 9.0 g1 9.6 g2 10.2 g3 10.8]
    set above [dict create gb0 36.3 gb1 35.7 gb2 35.1 gb3 34.5 g0 33.9 g1 33.3 g2 32.7 g3 32.1 \
        out 38.7 dp0 39.3 dp1 39.9 dp2 40.5 dp3 41.1]
    for {set bit 0} {$bit < 4} {incr bit} {
        set x [expr {$switch_x0 + 6.0 * $bit}]
        place_switch gain_switch_n $x $switch_n_y dn$bit out g$bit $below 1.1
        place_switch gain_switch_n [expr {$x + 3.0}] $switch_n_y vss gb$bit g$bit $below 1.1
        place_switch gain_switch_p $x $switch_p_y dp$bit out gb$bit $above 48.3

        # MIP drains land on a second gb track above the devices.
        set tracks [dict create g$bit [dict get $above g$bit] gb$bit [expr {41.7 + 0.6 * $bit}]]
        place_switch gain_switch_p [expr {$x + 3.0}] $switch_p_y vdd gb$bit g$bit $tracks 48.3
    }
    foreach net {out g0 g1 g2 g3} {
        mark $net [dict get $below $net] 0.15
        dict set edge_pins $net [dict get $below $net]
    }

    # TIES
    cccii::ptie 2.0 0.935 [expr {$width - 2.0}] 1.235
    cccii::spine_tie 0.935 1.235 [expr {$width - 0.2}] $width
    cccii::ntie 2.0 48.165 [expr {$width - 2.0}] 48.465
    cccii::spine_tie 48.165 48.465 [expr {$width - 0.2}] $width
    for {set x 10} {$x < $width - 5} {set x [expr {$x + 20}]} {
        cccii::rect via1 [expr {$x - 0.3}] 0.935 [expr {$x + 0.3}] 1.235
        cccii::rect via1 [expr {$x - 0.3}] 48.165 [expr {$x + 0.3}] 48.465
    }
    cccii::rect nwell 1.2 [expr {$prow_y - 1.035}] [expr {$width - 1.2}] 49.235

    # TRACKS AND RISERS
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
    dict for {y list} $runs {
        set end ""
        foreach run [lsort -real -index 0 $list] {
            lassign $run low high net
            if {$end ne "" && $low - $end < 0.51} {error "track at $y: $net runs into $owner"}
            cccii::track $y [expr {$low - 0.15}] [expr {$high + 0.15}]
            set end $high
            set owner $net
        }
    }
    dict for {net ys} $landings {
        if {[llength $ys] > 1} {cccii::riser [dict get $riser_x $net] $ys}
    }

    # PORTS
    cccii::pin vdd metal2 2.0 48.4 4.0 49.0
    cccii::pin vss metal2 2.0 0.5 4.0 1.1
    cccii::pin mn metal3 [expr {$width - 0.9}] [expr {$row1_y + 0.8}] [expr {$width - 0.1}] [expr {$row1_y + 1.0}]
    cccii::pin mp metal3 [expr {$width - 0.9}] [expr {$prow_y - 1.0}] [expr {$width - 0.1}] [expr {$prow_y - 0.8}]
    dict for {net y} $edge_pins {
        cccii::pin $net metal3 0.1 [expr {$y - 0.1}] 0.9 [expr {$y + 0.1}]
    }

    save gain_mirror
}

}

namespace eval core {

proc draw {} {
    set half 49.7
    set cell_width 446.0
    set gap 2.0
    set mirror_width $gain::width
    set xa [expr {$mirror_width + $gap}]
    set right [expr {$xa + $cell_width}]
    set edge [expr {$right + 6.5}]

    load core -silent
    box values 0 0 0 0

    # FLOORPLAN
    # Conveyor A above the shared vss strap, B mirrored below it, the gain
    # mirror on the left of A at the heights of A's Z mirror rows.
    cccii::put gain_mirror 0 $half
    cccii::put cccii $xa $half
    cccii::put cccii $xa $half v

    # GAIN MIRROR TO A
    foreach y {20.4 26.6} {
        cccii::rect metal3 $mirror_width [expr {$half + $y}] $xa [expr {$half + $y + 0.3}]
    }
    cccii::rect metal2 $mirror_width $half $xa [expr {$half + 1.6}]
    cccii::rect metal2 $mirror_width [expr {$half + 47.7}] $xa [expr {2 * $half}]

    # VDD RETURN
    # A's top strap and B's bottom strap meet only on this Metal2 column.
    cccii::rect metal2 [expr {$right + 1.0}] 0 [expr {$right + 3.0}] [expr {2 * $half}]
    cccii::rect metal2 $right 0 [expr {$right + 3.0}] 2.0
    cccii::rect metal2 $right [expr {2 * $half - 2.0}] [expr {$right + 3.0}] [expr {2 * $half}]

    # LOOP NODES
    # n joins A.x and B.z, m joins A.z and B.y, each on one Metal4 riser just
    # outside the conveyors.
    set n_x [expr {$right + 4.0}]
    set m_x [expr {$right + 5.0}]
    foreach {x ys} [list $n_x [list [expr {$half + 13.9}] [expr {$half - 22.75}]] \
                         $m_x [list [expr {$half + 22.75}] [expr {$half - 12.7}]]] {
        foreach y $ys {
            cccii::track $y $right [expr {$x + 0.15}]
        }
        cccii::riser $x $ys
    }
    set n_pin [expr {$half - 5.0}]
    set m_pin [expr {$half + 5.0}]
    cccii::track $n_pin [expr {$n_x - 0.15}] $edge
    cccii::via via3 $n_x $n_pin
    cccii::track $m_pin [expr {$m_x - 0.15}] $edge
    cccii::via via3 $m_x $m_pin

    # BIAS AND GROUND INPUTS
    set inputs [list iba [expr {$half + 11.5}] vagq [expr {$half + 12.7}] \
        ibb [expr {$half - 11.5}] vag [expr {$half - 13.9}]]
    foreach {net y} $inputs {
        cccii::track $y $right $edge
    }

    # PORTS
    foreach {net y} [concat $inputs [list n $n_pin m $m_pin]] {
        cccii::pin $net metal3 [expr {$edge - 0.9}] [expr {$y - 0.1}] [expr {$edge - 0.1}] [expr {$y + 0.1}]
    }
    dict for {net y} $gain::edge_pins {
        if {$net eq "out"} {set net iout}
        set y [expr {$half + $y}]
        cccii::rect metal3 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
        cccii::pin $net metal3 0.1 [expr {$y - 0.1}] 0.9 [expr {$y + 0.1}]
    }
    cccii::rect metal2 [expr {$xa + 2.0}] [expr {2 * $half - 1.6}] [expr {$xa + 4.0}] [expr {2 * $half - 0.4}]
    cccii::pin vdd metal2 [expr {$xa + 2.1}] [expr {2 * $half - 1.5}] [expr {$xa + 3.9}] [expr {2 * $half - 0.5}]
    cccii::rect metal2 [expr {$xa + 2.0}] [expr {$half - 0.8}] [expr {$xa + 4.0}] [expr {$half + 0.8}]
    cccii::pin vss metal2 [expr {$xa + 2.1}] [expr {$half - 0.7}] [expr {$xa + 3.9}] [expr {$half + 0.7}]
}

}

cccii::draw
gain::draw
core::draw
save core
gds write core.gds
quit -noprompt
