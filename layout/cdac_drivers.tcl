namespace eval drivers {

    # PLACEMENT
    # One slice a bit line and side: output, input, last-stage pfet and nfet, pre-stage pfet and nfet (um).
    # The p row runs from the outer edge of the p half towards the axis, and the n row mirrors it.
    variable p_row {
        {ep5 err5 2 0.42 0.84 0.42}
        {ep4 err4 1 0.42 0.84 0.42}
        {ep3 err3 1 0.42 0.84 0.42}
        {ep2 err2 0.6 0.42 0.84 0.42}
        {ep1 err1 0.42 0.42 0.84 0.42}
        {ep0 err0 0.42 0.42 0.84 0.42}
        {bp9 sub9 9 1.5 2 1}
        {bp8 sub8 6 1 1.4 0.7}
        {bp7 sub7 4 0.7 1 0.5}
        {bp6 sub6 2 0.42 0.84 0.42}
        {bp5 sub5 1 0.42 0.84 0.42}
        {bp4 sub4 0.6 0.42 0.84 0.42}
        {bp3 sub3 0.42 0.42 0.84 0.42}
        {bp2 sub2 0.42 0.42 0.84 0.42}
        {bp1 sub1 0.42 0.42 0.84 0.42}
        {bp0 sub0 0.42 0.42 0.84 0.42}
    }
    variable n_row {
        {bn0 sub0 0.42 0.42 0.84 0.42}
        {bn1 sub1 0.42 0.42 0.84 0.42}
        {bn2 sub2 0.42 0.42 0.84 0.42}
        {bn3 sub3 0.42 0.42 0.84 0.42}
        {bn4 sub4 0.6 0.42 0.84 0.42}
        {bn5 sub5 1 0.42 0.84 0.42}
        {bn6 sub6 2 0.42 0.84 0.42}
        {bn7 sub7 4 0.7 1 0.5}
        {bn8 sub8 6 1 1.4 0.7}
        {bn9 sub9 9 1.5 2 1}
        {en0 err0 0.42 0.42 0.84 0.42}
        {en1 err1 0.42 0.42 0.84 0.42}
        {en2 err2 0.6 0.42 0.84 0.42}
        {en3 err3 1 0.42 0.84 0.42}
        {en4 err4 1 0.42 0.84 0.42}
        {en5 err5 2 0.42 0.84 0.42}
    }
    variable inputs {sub9 sub8 sub7 sub6 sub5 sub4 sub3 sub2 sub1 sub0 err5 err4 err3 err2 err1 err0}

    # CELL OUTLINE
    variable width 222.0
    variable p_row_x 4.0            ;# first input slot of the p row
    variable n_row_end 218.0        ;# last output slot of the n row
    variable edge_strap 2.0         ;# vdd and vss straps at both sides

    # DECOUPLING
    # 21 vref units (vrefp over vrefn) in three rows over 6 vdd units (vdd over vss) beneath them, 7 columns.
    variable columns 7
    variable column_x 3.4
    variable unit_w 30.0
    variable unit_pitch 30.84
    variable vdd_units 6
    variable vdd_unit_l 30.0
    variable vref_units 21
    variable vref_unit_l 32.0
    variable vdd_plate {0.0 30.4}
    variable vref_plate {31.8 129.88}

    # INPUT BUS AND ROW
    variable bus_top 140.5
    variable bus_pitch 0.5
    variable row_y 141.5

    # ROW GEOMETRY, um above the bottom of the vrefn rail
    variable vrefn_rail {0.0 0.75}
    variable vss_rail {1.05 1.8}
    variable vdd_rail {9.2 9.95}
    variable vrefp_rail {10.25 11.0}
    variable row_top 11.5
    variable n_top 4.0
    variable p_bottom 5.4
    variable gate_y 5.08            ;# bottom gate contacts of the pfets
    variable drain_y 4.72           ;# drain bus of each stage
    variable low_jumper 2.2         ;# vrefn sources step onto metal2 here
    variable high_jumper 8.78       ;# vrefp sources step onto metal2 here
    variable nwell {4.8 10.1}
    variable finger_max 3.0
    variable finger_pitch 1.1
    variable stage_gap 0.75         ;# from a slot to the next finger

    # The generator centres a device on its bounding box, so with one gate contact the gate sits off the
    # cell's origin by these amounts.
    variable p_offset 0.18
    variable n_offset -0.155

    variable devices [dict create]
}

# DRAWING PRIMITIVES

proc drivers::um {value} {
    return [format %.3fum $value]
}

proc drivers::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc drivers::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Cuts are centred on (x, y). The lower metal is stretched along y, which every via here sits on.
proc drivers::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc drivers::stack {x y top} {
    rect metal1 [expr {$x - 0.35}] [expr {$y - 0.3}] [expr {$x + 0.35}] [expr {$y + 0.3}]
    rect metal2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect via1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    if {$top == "metal4"} {
        rect metal4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        rect via3 [expr {$x - 0.32}] [expr {$y - 0.32}] [expr {$x + 0.32}] [expr {$y + 0.32}]
    }
}

proc drivers::device {kind w bottom top} {
    variable devices
    set key "$kind $w $bottom $top"
    if {![dict exists $devices $key]} {
        dict set devices $key [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 \
            w $w l 0.15 nf 1 guard 0 botc $bottom topc $top]
    }
    return [dict get $devices $key]
}

proc drivers::place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# STAGE
# An inverter whose pfet is split into fingers of at most finger_max. The pfets take their gate contact
# below, the nfet above, so the channel between them holds the gate strip, the drain bus and the links.
# Returns the centre of the last finger.

proc drivers::stage {x y0 wp wn high low strip_from bus_to} {
    variable finger_max
    variable finger_pitch
    variable p_bottom
    variable n_top
    variable gate_y
    variable drain_y
    variable low_jumper
    variable high_jumper
    variable vss_rail
    variable vdd_rail
    variable vrefn_rail
    variable vrefp_rail
    variable p_offset
    variable n_offset

    set fingers [expr {int(ceil($wp / $finger_max - 1e-9))}]
    set wf [expr {$wp / $fingers}]
    set pfet [device pfet $wf 1 0]
    set nfet [device nfet $wn 0 1]
    set gate [expr {$y0 + $gate_y}]
    set bus [expr {$y0 + $drain_y}]

    # pfet fingers
    for {set j 0} {$j < $fingers} {incr j} {
        set xc [expr {$x + $j * $finger_pitch}]
        set bottom [expr {$y0 + $p_bottom}]
        place $pfet $xc [expr {$bottom + $wf / 2.0 - $p_offset}]

        via1 [expr {$xc - 0.22}] [expr {$bottom + 0.16}]
        rect metal2 [expr {$xc - 0.35}] [expr {$bus - 0.13}] [expr {$xc - 0.09}] [expr {$bottom + 0.32}]

        set middle [expr {$bottom + $wf / 2.0}]
        if {$high == "vdd"} {
            rect metal1 [expr {$xc + 0.105}] $middle [expr {$xc + 0.335}] [expr {$y0 + [lindex $vdd_rail 0] + 0.1}]
        } else {
            set jump [expr {$y0 + $high_jumper}]
            set rail [expr {$y0 + ([lindex $vrefp_rail 0] + [lindex $vrefp_rail 1]) / 2.0}]
            rect metal1 [expr {$xc + 0.105}] $middle [expr {$xc + 0.335}] $jump
            via1 [expr {$xc + 0.22}] $jump
            via1 [expr {$xc + 0.22}] $rail
            rect metal2 [expr {$xc + 0.09}] $jump [expr {$xc + 0.35}] $rail
        }
    }
    set last [expr {$x + ($fingers - 1) * $finger_pitch}]

    # nfet under the first finger
    set top [expr {$y0 + $n_top}]
    set middle [expr {$top - $wn / 2.0}]
    place $nfet $x [expr {$middle - $n_offset}]
    via1 [expr {$x - 0.22}] [expr {$top - 0.16}]
    rect metal2 [expr {$x - 0.35}] [expr {$top - 0.32}] [expr {$x - 0.09}] [expr {$bus + 0.13}]
    rect metal1 [expr {$x - 0.115}] [expr {$top + 0.16}] [expr {$x + 0.115}] [expr {$gate + 0.115}]
    if {$low == "vss"} {
        rect metal1 [expr {$x + 0.105}] [expr {$y0 + [lindex $vss_rail 1] - 0.1}] [expr {$x + 0.335}] $middle
    } else {
        set jump [expr {$y0 + $low_jumper}]
        set rail [expr {$y0 + ([lindex $vrefn_rail 0] + [lindex $vrefn_rail 1]) / 2.0}]
        rect metal1 [expr {$x + 0.105}] $jump [expr {$x + 0.335}] $middle
        via1 [expr {$x + 0.22}] $jump
        via1 [expr {$x + 0.22}] $rail
        rect metal2 [expr {$x + 0.09}] $rail [expr {$x + 0.35}] $jump
    }

    # gate strip from the slot on the left, drain bus to the slot on the right
    rect metal1 [expr {$strip_from - 0.13}] [expr {$gate - 0.115}] [expr {$last + 0.145}] [expr {$gate + 0.115}]
    rect metal2 [expr {$x - 0.35}] [expr {$bus - 0.13}] [expr {$bus_to + 0.13}] [expr {$bus + 0.13}]
    return $last
}

# SLICE
# Stages in order (the p row's first inverter, pre-stage and last stage, or the n row's pre-stage and last
# stage), with an input slot before them, a link slot between each pair and an output slot after.
# Returns the input slot, the first link slot and the output slot.

proc drivers::slice {x y0 side output wp wn wpp wnp} {
    variable stage_gap
    variable gate_y
    variable drain_y
    variable row_top

    if {$side == "p"} {
        set stages [list [list 0.84 0.42 vdd vss] [list $wpp $wnp vdd vss] [list $wp $wn vrefp vrefn]]
    } else {
        set stages [list [list $wpp $wnp vdd vss] [list $wp $wn vrefp vrefn]]
    }

    set slot $x
    set slots [list $x]
    set count [llength $stages]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stages $i] p n high low
        set first [expr {$slot + $stage_gap}]
        set fingers [expr {int(ceil($p / $drivers::finger_max - 1e-9))}]
        set next [expr {$first + ($fingers - 1) * $drivers::finger_pitch + $stage_gap}]
        stage $first $y0 $p $n $high $low $slot $next
        if {$i > 0} {
            # link from the previous stage's drain bus to this gate strip
            via1 $slot [expr {$y0 + $gate_y}]
            rect metal2 [expr {$slot - 0.13}] [expr {$y0 + $drain_y - 0.13}] [expr {$slot + 0.13}] [expr {$y0 + $gate_y}]
        }
        set slot $next
        lappend slots $slot
    }

    # output to the top edge
    rect metal2 [expr {$slot - 0.13}] [expr {$y0 + $drain_y - 0.13}] [expr {$slot + 0.13}] [expr {$y0 + $row_top}]
    pin $output metal2 [expr {$slot - 0.13}] [expr {$y0 + $row_top - 0.4}] [expr {$slot + 0.13}] [expr {$y0 + $row_top}]
    return [list [lindex $slots 0] [lindex $slots 1] $slot]
}

proc drivers::slice_width {side wp} {
    variable stage_gap
    variable finger_max
    variable finger_pitch
    set extra [expr {(int(ceil($wp / $finger_max - 1e-9)) - 1) * $finger_pitch}]
    set stages [expr {$side == "p" ? 3 : 2}]
    return [expr {2 * $stage_gap * $stages + $extra}]
}

# ROW RAILS AND TAPS
# Both rows share the four rails, the substrate tap under vss and the well tap under vdd.

proc drivers::rails {y0} {
    variable width
    variable vrefn_rail
    variable vss_rail
    variable vdd_rail
    variable vrefp_rail
    variable nwell

    foreach rail [list $vrefn_rail $vss_rail $vdd_rail $vrefp_rail] {
        rect metal1 0 [expr {$y0 + [lindex $rail 0]}] $width [expr {$y0 + [lindex $rail 1]}]
    }
    rect nwell 0.5 [expr {$y0 + [lindex $nwell 0]}] [expr {$width - 0.5}] [expr {$y0 + [lindex $nwell 1]}]

    foreach {rail diffusion contact} [list $vss_rail psd psc $vdd_rail nsd nsc] {
        set middle [expr {$y0 + ([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
        rect $diffusion 1.0 [expr {$middle - 0.25}] [expr {$width - 1.0}] [expr {$middle + 0.25}]
        rect locali 1.1 [expr {$middle - 0.165}] [expr {$width - 1.1}] [expr {$middle + 0.165}]
        rect $contact 1.2 [expr {$middle - 0.085}] [expr {$width - 1.2}] [expr {$middle + 0.085}]
        rect mcon 1.2 [expr {$middle - 0.085}] [expr {$width - 1.2}] [expr {$middle + 0.085}]
    }

    pin vrefn metal1 0 [expr {$y0 + [lindex $vrefn_rail 0]}] 0.6 [expr {$y0 + [lindex $vrefn_rail 1]}]
    pin vss metal1 0 [expr {$y0 + [lindex $vss_rail 0]}] 0.6 [expr {$y0 + [lindex $vss_rail 1]}]
    pin vdd metal1 0 [expr {$y0 + [lindex $vdd_rail 0]}] 0.6 [expr {$y0 + [lindex $vdd_rail 1]}]
    pin vrefp metal1 0 [expr {$y0 + [lindex $vrefp_rail 0]}] 0.6 [expr {$y0 + [lindex $vrefp_rail 1]}]
}

# DECOUPLING
# Hand-drawn MIM units on one metal3 plate a net, with one metal4 sheet over all units of that net.

proc drivers::mim_units {count l y_first} {
    variable columns
    variable column_x
    variable unit_w
    variable unit_pitch
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$column_x + ($i % $columns) * $unit_pitch}]
        set y [expr {$y_first + ($i / $columns) * ($l + 0.84)}]
        rect mimcap $x $y [expr {$x + $unit_w}] [expr {$y + $l}]
        rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $unit_w - 0.2}] [expr {$y + $l - 0.2}]
    }
}

proc drivers::decoupling {} {
    variable width
    variable column_x
    variable columns
    variable unit_w
    variable unit_pitch
    variable vdd_units
    variable vdd_unit_l
    variable vref_units
    variable vref_unit_l
    variable vdd_plate
    variable vref_plate

    # vdd over vss across the whole width, the side straps rising from it
    lassign $vdd_plate bottom top
    rect metal3 0 $bottom $width $top
    rect metal4 0 $bottom $width $top
    set x_last [expr {$column_x + ($columns - 1) * $unit_pitch + $unit_w}]
    set gap [expr {($x_last - $column_x - $vdd_units * $unit_w) / ($vdd_units - 1)}]
    for {set i 0} {$i < $vdd_units} {incr i} {
        set x [expr {$column_x + $i * ($unit_w + $gap)}]
        set y [expr {$bottom + 0.2}]
        rect mimcap $x $y [expr {$x + $unit_w}] [expr {$y + $vdd_unit_l}]
        rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $unit_w - 0.2}] [expr {$y + $vdd_unit_l - 0.2}]
    }

    # vrefp over vrefn, inset from the straps
    lassign $vref_plate bottom top
    rect metal3 [expr {$column_x - 0.14}] $bottom [expr {$x_last + 0.14}] $top
    rect metal4 [expr {$column_x - 0.14}] $bottom [expr {$x_last + 0.14}] $top
    mim_units $vref_units $vref_unit_l [expr {$bottom + 0.2}]
}

# STRAPS
# vss (metal3) and vdd (metal4) rise at both sides from the vdd decoupling to their rails. vrefn (metal3)
# and vrefp (metal4) rise from the reference decoupling at the first link slot of every slice.

proc drivers::straps {y0 links} {
    variable width
    variable edge_strap
    variable vdd_plate
    variable vref_plate
    variable vss_rail
    variable vdd_rail
    variable vrefn_rail
    variable vrefp_rail

    set vss_y [expr {$y0 + ([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
    set vdd_y [expr {$y0 + ([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
    foreach x0 [list 0 [expr {$width - $edge_strap}]] {
        set x1 [expr {$x0 + $edge_strap}]
        set middle [expr {($x0 + $x1) / 2.0}]
        rect metal3 $x0 [lindex $vdd_plate 1] $x1 [expr {$vss_y + 0.4}]
        stack $middle $vss_y metal3
        rect metal4 $x0 [lindex $vdd_plate 1] $x1 [expr {$vdd_y + 0.4}]
        stack $middle $vdd_y metal4
    }

    set vrefn_y [expr {$y0 + ([lindex $vrefn_rail 0] + [lindex $vrefn_rail 1]) / 2.0}]
    set vrefp_y [expr {$y0 + ([lindex $vrefp_rail 0] + [lindex $vrefp_rail 1]) / 2.0}]
    foreach x $links {
        rect metal3 [expr {$x - 0.5}] [lindex $vref_plate 1] [expr {$x + 0.5}] [expr {$vrefn_y + 0.4}]
        stack $x $vrefn_y metal3
        rect metal4 [expr {$x - 0.5}] [lindex $vref_plate 1] [expr {$x + 0.5}] [expr {$vrefp_y + 0.4}]
        stack $x $vrefp_y metal4
    }
}

# CELL

proc drivers::build {} {
    variable p_row
    variable n_row
    variable inputs
    variable p_row_x
    variable n_row_end
    variable row_y
    variable bus_top
    variable bus_pitch
    variable gate_y
    variable devices

    set devices [dict create]
    load dac_drivers
    box values 0 0 0 0

    rails $row_y

    # p row from the left, n row ending at the right
    set taps [dict create]
    set links {}
    set x $p_row_x
    foreach entry $p_row {
        lassign $entry output input wp wn wpp wnp
        lassign [slice $x $row_y p $output $wp $wn $wpp $wnp] in link out
        dict lappend taps $input $in
        lappend links $link
        set x [expr {$out + 0.75}]
    }
    set n_width 0
    foreach entry $n_row {
        set n_width [expr {$n_width + [slice_width n [lindex $entry 2]] + 0.75}]
    }
    set x [expr {$n_row_end - $n_width + 0.75}]
    foreach entry $n_row {
        lassign $entry output input wp wn wpp wnp
        lassign [slice $x $row_y n $output $wp $wn $wpp $wnp] in link out
        dict lappend taps $input $in
        lappend links $link
        set x [expr {$out + 0.75}]
    }

    # input bus: one metal1 track an input, metal2 up to both gate strips and down to the bottom edge
    set gate [expr {$row_y + $gate_y}]
    set index 0
    foreach input $inputs {
        set track [expr {$bus_top - 0.13 - $index * $bus_pitch}]
        lassign [dict get $taps $input] p_x n_x
        rect metal1 [expr {$p_x - 0.2}] [expr {$track - 0.13}] [expr {$n_x + 0.2}] [expr {$track + 0.13}]
        foreach x [list $p_x $n_x] {
            rect via1 [expr {$x - 0.13}] [expr {$track - 0.13}] [expr {$x + 0.13}] [expr {$track + 0.13}]
            rect metal2 [expr {$x - 0.13}] [expr {$track - 0.16}] [expr {$x + 0.13}] $gate
            via1 $x $gate
        }
        rect metal2 [expr {$p_x - 0.13}] 0 [expr {$p_x + 0.13}] $track
        pin $input metal2 [expr {$p_x - 0.13}] 0 [expr {$p_x + 0.13}] 0.4
        incr index
    }

    decoupling
    straps $row_y $links
}

proc drivers::write {folder} {
    file mkdir $folder
    load dac_drivers
    select top cell
    gds write [file join $folder dac_drivers.gds]
}
