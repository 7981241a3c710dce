# TABLE
set bridge_units 60          ;# re-chosen by whinchat/sizing.py from the extracted Cp and Cx
set trim_side 1.59           ;# trim capacitor side in um, re-chosen with the bridge
set trim_gap 3.2            ;# MIM to MIM between trim pieces, for a vss bar 1.4 um from each (capm.11)
set trim_switch 0.42         ;# bit 0's switch width; bit b's is 2^b times it, so its junction follows its capacitor
set trim_loads {1 {1 0.6 2.48} 2 {-1 1.40 7.95} 3 {-1 4.31 7.95}}   ;# bit {side of its row, height, length in um}

set unit_side 1.2
set strip_pitch 2.04         ;# units on one met3 plate, capm.2a
set net_pitch 2.68           ;# plates of different nets, capm.2b and capm.11
set mim_clearance 1.34       ;# capm.11
set rows 32
set ring_pitch 2.07          ;# 37 ring units up each side
set ring_row 37.26

# Subtraction columns from the half's outer side; the mixed column's channel faces the axis.
set outer_columns {9 8 9 7 9 8 9 6 9 8 9 7 9 8 9}
set mixed_pieces {4 8 3 4 2 2 1 1 0 1 d 1 1 1 2 2 3 4 4 8}
set error_columns {5 4 3 5}
set error_pieces {0 4 1 8 2 16}
set trim_pieces {2 4 0 1 3 8 1 2}
set trim_exit {2 0 0 0 3 4 1 0}   ;# unit of each trim piece that its switch line leaves from
set shield_width 3.4
set guard_width 0.4
set track_pitch 0.5
set slot_overhang 0.15       ;# top-plate met4 kept over each end of a split, tuned on the extraction

set bus_top -39.6
set bus_pitch 0.9
set rail_top -49.0
set reset_row -28.0

# PAINT
proc grid {value} { return [expr {round($value / 0.005) * 0.005}] }
proc um {value} { return [format %.3fum [grid $value]] }

proc rect {layer u0 y0 u1 y1 {action paint}} {
    global side
    set x0 [expr {$side * $u0}]
    set x1 [expr {$side * $u1}]
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [um $x0] [um $y0] [um $x1] [um $y1]
    $action $layer
}

proc square {layer u y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$u - $half}] [expr {$y - $half}] [expr {$u + $half}] [expr {$y + $half}]
}

# Contacts are painted after all metal, so that no later wire paints over a cut.
proc contact {layer u y size} {
    global side contacts
    lappend contacts [list $side $layer $u $y $size]
}

proc paint_contacts {} {
    global side contacts
    foreach item $contacts {
        lassign $item side layer u y size
        square $layer $u $y $size
    }
    set contacts {}
}

proc via1 {u y} { square m1 $u $y 0.32; square m2 $u $y 0.32; contact via1 $u $y 0.26 }
proc via2 {u y} { square m2 $u $y 0.38; square m3 $u $y 0.38; contact via2 $u $y 0.28 }
proc via3 {u y} { square m3 $u $y 0.38; square m4 $u $y 0.38; contact via3 $u $y 0.32 }

proc pin {name layer u y} {
    global side
    box [um [expr {$side * $u}]] [um $y] [um [expr {$side * $u}]] [um $y]
    label $name c $layer
    port make
}

# MIM UNITS
# The unit is drawn here, not by the kit's generator, which would raise it to 2 um and add a met4 pad.
proc unit {u y size} {
    global drawn_units
    set half [expr {$size / 2.0}]
    rect mimcap [expr {$u - $half}] $y [expr {$u + $half}] [expr {$y + $size}]
    contact mimcc $u [expr {$y + $half}] [expr {$size - 0.4}]
    lappend drawn_units [list $u $y $size]
}

proc plate {u y0 y1 size} {
    set half [expr {$size / 2.0 + 0.14}]
    rect m3 [expr {$u - $half}] [expr {$y0 - 0.14}] [expr {$u + $half}] [expr {$y1 + 0.14}]
}

# One plate of count units from y upwards; returns the top of the last unit.
proc strip {u y count size} {
    set pitch [expr {$size + 0.84}]
    for {set i 0} {$i < $count} {incr i} { unit $u [expr {$y + $i * $pitch}] $size }
    set top [expr {$y + ($count - 1) * $pitch + $size}]
    plate $u $y $top $size
    return $top
}

proc check_units {} {
    global drawn_units side
    set checked {}
    foreach item $drawn_units {
        lassign $item u y size
        if {[lsearch $checked $size] >= 0} continue
        lappend checked $size
        set side 1
        box [um [expr {$u - $size}]] [um [expr {$y - 0.4}]] [um [expr {$u + $size}]] [um [expr {$y + $size + 0.4}]]
        select area mimcap
        lassign [select bbox] x0 y0 x1 y1
        select clear
        foreach extent [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]] {
            if {abs($extent * 0.005 - $size) > 0.001} { error "a MIM unit is [expr {$extent * 0.005}] um, not $size um" }
        }
    }
}

# DEVICES
# The generator's cell becomes the edit cell in batch mode, so the array cell is loaded again after each one.
proc device {name model width u y} {
    global side
    box 0 0 0 0
    magic::gencell sky130::$model $name w $width l 0.15 nf 1 viagl 100 viagr 100
    load cdac_array
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$side * $u - ($x1 - $x0) * 0.0025}]] [um [expr {$y - ($y1 - $y0) * 0.0025}]]
    select clear
    gate_pads $model $width $u $y
}

proc gate_pad {model width} {
    if {[string match *nfet* $model]} { return [expr {$width / 2.0 + 0.16}] }
    return [expr {$width / 2.0 + 0.205}]
}

proc guard_half {model width} {
    if {[string match *nfet* $model]} { return [expr {$width / 2.0 + 0.76}] }
    return [expr {$width / 2.0 + 0.805}]
}

# Source and drain pads are 0.21 um apart, so their vias take narrow landings.
proc source_drain {u y} {
    rect m1 [expr {$u - 0.13}] [expr {$y - 0.21}] [expr {$u + 0.13}] [expr {$y + 0.21}]
    rect m2 [expr {$u - 0.13}] [expr {$y - 0.16}] [expr {$u + 0.13}] [expr {$y + 0.16}]
    contact via1 $u $y 0.26
}

# The generator's gate pads are under met1's minimum area, so both are lengthened outwards.
proc gate_pads {model width u y} {
    set pad [gate_pad $model $width]
    rect m1 [expr {$u - 0.145}] [expr {$y + $pad}] [expr {$u + 0.145}] [expr {$y + $pad + 0.32}]
    rect m1 [expr {$u - 0.145}] [expr {$y - $pad - 0.32}] [expr {$u + 0.145}] [expr {$y - $pad}]
}

# One switch a line: the p side's PMOS to vrefp with its own inverter, the n side's NMOS to vss.
proc slice {name y line_u input rail_u p_side switch_width} {
    set u 0
    global slice_u
    set u $slice_u
    set pad [gate_pad pfet $switch_width]
    if {$p_side} {
        device ${name}_switch sky130_fd_pr__pfet_01v8 $switch_width $u $y
        device ${name}_invp sky130_fd_pr__pfet_01v8 0.84 [expr {$u + 3.0}] $y
        device ${name}_invn sky130_fd_pr__nfet_01v8 0.42 [expr {$u + 6.0}] $y
        set well [expr {min([guard_half pfet $switch_width], [guard_half pfet 0.84]) + 0.29}]
        rect nwell [expr {$u + 0.9}] [expr {$y - $well}] [expr {$u + 2.1}] [expr {$y + $well}]

        # line to the switch
        rect m2 $line_u [expr {$y - 0.13}] [expr {$u - 0.22}] [expr {$y + 0.13}]
        source_drain [expr {$u - 0.22}] $y

        # vrefp
        source_drain [expr {$u + 0.22}] $y
        rect m2 [expr {$u + 0.09}] $y [expr {$u + 0.35}] [expr {$y + 2.63}]
        rect m2 [expr {$u + 0.09}] [expr {$y + 2.37}] [lindex $rail_u 0] [expr {$y + 2.63}]

        # vdd to wells and the inverter's source
        rect m1 [expr {$u + 0.905}] [expr {$y - 0.16}] [expr {$u + 2.095}] [expr {$y + 0.16}]
        rect m1 [expr {$u + 2.325}] [expr {$y - 0.13}] [expr {$u + 2.665}] [expr {$y + 0.13}]
        via1 [expr {$u + 1.5}] $y
        rect m2 [expr {$u + 1.37}] $y [expr {$u + 1.63}] [expr {$y + 1.93}]
        rect m2 [expr {$u + 1.37}] [expr {$y + 1.67}] [expr {$u + 8.0}] [expr {$y + 1.93}]
        via1 [expr {$u + 8.0}] [expr {$y + 1.8}]
        rect m1 [expr {$u + 8.0}] [expr {$y + 1.685}] [lindex $rail_u 1] [expr {$y + 1.915}]
        via1 [lindex $rail_u 1] [expr {$y + 1.8}]

        # inverter output to the switch gate
        source_drain [expr {$u + 3.22}] $y
        source_drain [expr {$u + 5.78}] $y
        rect m2 [expr {$u + 3.09}] [expr {$y - 0.13}] [expr {$u + 5.91}] [expr {$y + 0.13}]
        set high [expr {$y + max(2.2, [guard_half pfet $switch_width] + 0.45)}]
        rect m1 [expr {$u - 0.115}] [expr {$y + $pad + 0.05}] [expr {$u + 0.115}] [expr {$high + 0.115}]
        rect m1 [expr {$u - 0.115}] [expr {$high - 0.115}] [expr {$u + 4.615}] [expr {$high + 0.115}]
        rect m1 [expr {$u + 4.385}] $y [expr {$u + 4.615}] [expr {$high + 0.115}]
        via1 [expr {$u + 4.5}] $y

        # inverter input
        set low [expr {$y - 2.2}]
        rect m1 [expr {$u + 2.885}] [expr {$y - [gate_pad pfet 0.84] - 0.05}] [expr {$u + 3.115}] [expr {$low - 0.115}]
        rect m1 [expr {$u + 5.885}] [expr {$y - [gate_pad nfet 0.42] - 0.05}] [expr {$u + 6.115}] [expr {$low - 0.115}]
        rect m1 [expr {$u + 2.885}] [expr {$low - 0.115}] $input [expr {$low + 0.115}]
        via1 $input $low

        # vss to the inverter's source and substrate
        rect m1 [expr {$u + 6.335}] [expr {$y - 0.13}] [expr {$u + 6.675}] [expr {$y + 0.13}]
        rect m1 [expr {$u + 6.905}] [expr {$y - 0.115}] [lindex $rail_u 2] [expr {$y + 0.115}]
        via1 [lindex $rail_u 2] $y
    } else {
        device ${name}_switch sky130_fd_pr__nfet_01v8 $switch_width $u $y
        rect m2 $line_u [expr {$y - 0.13}] [expr {$u - 0.22}] [expr {$y + 0.13}]
        source_drain [expr {$u - 0.22}] $y
        rect m1 [expr {$u + 0.335}] [expr {$y - 0.13}] [expr {$u + 0.675}] [expr {$y + 0.13}]
        rect m1 [expr {$u + 0.905}] [expr {$y - 0.115}] [lindex $rail_u 2] [expr {$y + 0.115}]
        via1 [lindex $rail_u 2] $y
        set high [expr {$y + max(2.2, [guard_half nfet $switch_width] + 0.45)}]
        rect m1 [expr {$u - 0.115}] [expr {$y + [gate_pad nfet $switch_width] + 0.05}] [expr {$u + 0.115}] [expr {$high + 0.115}]
        rect m1 [expr {$u - 0.115}] [expr {$high - 0.115}] $input [expr {$high + 0.115}]
        via1 $input $high
    }
}

# TRIM LOADS
# A trim line's wiring outside its capacitor and switch is about 1 fF whatever the bit, so an open bit 3 would
# carry 1/8 of bit 0's wiring a unit, and the step from code 7 to 8 would be about 1.4 times the others. Bits 1 to 3
# get a met3 plate between met2 and met4 sheets on vss beside their slices, about (2^b - 1) fF, so the load is
# wiring and holds at every corner. The sizes were set on the extraction and the gamma bench at tt, and also
# take up bit 0's larger share of junction perimeter and of coupling from the error lines.
proc trim_load {u row where height length ring_u} {
    set near [expr {$row + $where * 3.0}]
    set far [expr {$near + $where * $height}]
    set y0 [expr {min($near, $far)}]
    set y1 [expr {max($near, $far)}]
    set middle [expr {($y0 + $y1) / 2.0}]
    set end [expr {$u - 0.95 + $length}]
    rect m3 [expr {$u - 0.95}] $y0 $end $y1
    rect m3 [expr {$u - 0.95}] [expr {min($row, $near)}] [expr {$u - 0.65}] [expr {max($row, $near)}]
    via2 [expr {$u - 0.8}] $row
    rect m2 [expr {$u - 0.95}] [expr {$y0 - 0.2}] [expr {$end + 1.2}] [expr {$y1 + 0.2}]
    rect m4 [expr {$ring_u - 0.405}] [expr {$y0 - 0.2}] [expr {$end + 1.2}] [expr {$y1 + 0.2}]
    rect m3 [expr {$end + 0.4}] [expr {$middle - 0.3}] [expr {$end + 1.0}] [expr {$middle + 0.3}]
    via2 [expr {$end + 0.7}] $middle
    via3 [expr {$end + 0.7}] $middle
}

# HALF OF THE ARRAY
# Drawn in (u, y) with u measured from the axis outwards; the p half lies at x = -u and the n half at x = u.
proc draw_half {p_side} {
    global side bridge_units trim_side unit_side strip_pitch net_pitch mim_clearance rows ring_pitch ring_row
    global outer_columns mixed_pieces error_columns error_pieces trim_pieces trim_exit shield_width guard_width
    global trim_gap
    global track_pitch slot_overhang
    global bus_top bus_pitch rail_top reset_row slice_u trim_switch trim_loads
    if {$p_side} {
        set side -1; set s p; set top topp; set bridge bridgep
    } else {
        set side 1; set s n; set top topn; set bridge bridgen
    }
    set bit b$s
    set error e$s
    set half_unit [expr {$unit_side / 2.0}]
    set column_bottom [expr {-(($rows - 1) * $strip_pitch + $unit_side) / 2.0}]
    set exit_y [expr {$column_bottom + $unit_side + 0.42}]
    set lines {}

    # column positions
    set ring_in 1.02
    set u [expr {$ring_in + $net_pitch}]
    set columns {}
    foreach b [lreverse $outer_columns] { lappend columns [list $b $u]; set u [expr {$u + $net_pitch}] }
    set shield_in [expr {$u - $net_pitch + $half_unit + $mim_clearance}]
    set shield_out [expr {$shield_in + $shield_width}]
    set mixed_u [expr {$shield_out + $mim_clearance + $half_unit}]
    set u [expr {$mixed_u + $net_pitch}]
    lappend columns [list 5 $u]
    foreach b $outer_columns { set u [expr {$u + $net_pitch}]; lappend columns [list $b $u] }
    set first_u [lindex $columns 0 1]
    set last_u $u
    set dummy_in [expr {$u + $net_pitch}]
    set bridge_a [expr {$dummy_in + $net_pitch}]
    set bridge_b [expr {$bridge_a + $net_pitch}]
    set dummy_out [expr {$bridge_b + $net_pitch}]
    set u $dummy_out
    set error_u {}
    foreach e [concat $error_columns mixed] { set u [expr {$u + $net_pitch}]; lappend error_u $u }
    set error_last $u
    set trim_u [expr {$u + $half_unit + 1.48 + $trim_side / 2.0}]
    set trim_edge [expr {$trim_u + $trim_side / 2.0}]
    set ring_out [expr {$trim_edge + 2.0 + $half_unit}]

    # SUBTRACTION ARRAY
    foreach column $columns {
        lassign $column b u
        strip $u $column_bottom $rows $unit_side
        via2 $u $exit_y
        lappend lines [list $bit$b $u $exit_y]
    }

    # mixed column, small bits about its middle row, channel and shield towards the axis
    set height [expr {$unit_side - $strip_pitch}]
    set previous ""
    foreach {b count} $mixed_pieces {
        if {$previous ne ""} { set height [expr {$height + $net_pitch - $strip_pitch}] }
        set height [expr {$height + $count * $strip_pitch}]
        set previous $b
    }
    set y [expr {-$height / 2.0}]
    set mixed_bottom $y
    set tab [expr {$mixed_u - $half_unit - 0.5}]
    set track_base [expr {$shield_in + $guard_width + 0.3 + 4 * $track_pitch}]
    set track_top {}
    set splits {}
    set first 1
    foreach {b count} $mixed_pieces {
        set low $y
        set y [expr {[strip $mixed_u $y $count $unit_side] + $net_pitch - $unit_side}]
        set high [expr {$y - $net_pitch + $unit_side}]
        set stub [expr {$low + $half_unit}]
        if {$b eq "d"} {
            rect m3 $tab [expr {$low - 0.14}] [expr {$mixed_u - $half_unit}] [expr {$high + 0.14}]
        } elseif {!$first} {
            rect m3 $tab [expr {$stub - 0.3}] [expr {$mixed_u - $half_unit}] [expr {$stub + 0.3}]
        }
        if {$first} {
            set exit [expr {$low + $unit_side + 0.42}]
            via2 $mixed_u $exit
            lappend lines [list ${bit}4 $mixed_u $exit]
        } elseif {$b eq "d"} {
            rect m3 [expr {$shield_out - 0.06}] $low [expr {$tab + 0.05}] [expr {$low + $unit_side}]
        } else {
            set track [expr {$track_base - $b * $track_pitch}]
            via2 [expr {$mixed_u - $half_unit - 0.3}] $stub
            rect m2 [expr {$mixed_u - $half_unit - 1.11}] [expr {$stub - 0.16}] [expr {$mixed_u - $half_unit - 0.3}] [expr {$stub + 0.16}]
            via1 [expr {$mixed_u - $half_unit - 0.95}] $stub
            rect m1 [expr {$track - 0.1}] [expr {$stub - 0.115}] [expr {$mixed_u - $half_unit - 0.95}] [expr {$stub + 0.115}]
            via1 $track $stub
            if {![dict exists $track_top $b] || [dict get $track_top $b] < $stub} { dict set track_top $b $stub }
        }
        if {!$first} { lappend splits [list [expr {$previous_high + 0.14}] [expr {$low - 0.14}]] }
        set previous_high $high
        set first 0
    }
    dict for {b stub} $track_top {
        set track [expr {$track_base - $b * $track_pitch}]
        rect m2 [expr {$track - 0.1}] -38.6 [expr {$track + 0.1}] $stub
        lappend lines [list $bit$b $track -38.6 transfer]
    }
    rect m3 $shield_in [expr {-$ring_row + 0.74}] $shield_out [expr {$ring_row - 0.74}]

    # vss guards beside the tracks
    # Without them a track's edge couples to the top plate's met4 past the shield's edge, about 0.3 fF on bit 0.
    foreach u [list $shield_in [expr {$shield_out - $guard_width}]] {
        rect m2 $u -38.3 [expr {$u + $guard_width}] [expr {$ring_row - 0.74}]
        foreach y {-36.0 36.0} { via2 [expr {$u + $guard_width / 2.0}] $y }
    }

    # DUMMY COLUMNS BESIDE THE BRIDGE
    foreach {u end} [list $dummy_in -$ring_row $dummy_out $ring_row] {
        strip $u $column_bottom $rows $unit_side
        rect m4 [expr {$u - 0.405}] [expr {min($end, $column_bottom + $half_unit)}] [expr {$u + 0.405}] [expr {max($end, -$column_bottom - $half_unit)}]
        via3 $u [expr {$column_bottom + 16 * $strip_pitch - 0.42}]
    }

    # BRIDGE
    # Its plates are the top plate and leave the array upwards, where the top plate's met4 reaches them.
    set count_a [expr {($bridge_units + 1) / 2}]
    set bridge_top [strip $bridge_a $column_bottom $count_a $unit_side]
    strip $bridge_b $column_bottom [expr {$bridge_units / 2}] $unit_side
    set joint [expr {-$column_bottom + 2.92}]
    foreach u [list $bridge_a $bridge_b] {
        rect m3 [expr {$u - 0.74}] $column_bottom [expr {$u + 0.74}] [expr {$joint + 0.1}]
        via3 $u [expr {$joint - 0.62}]
        via3 $u [expr {$joint - 0.12}]
    }

    # ERROR ARRAY
    foreach e $error_columns u [lrange $error_u 0 end-1] {
        strip $u $column_bottom $rows $unit_side
        via2 $u $exit_y
        lappend lines [list $error$e $u $exit_y]
    }
    set u [lindex $error_u end]
    set y $column_bottom
    set offset 0.5
    foreach {e count} $error_pieces {
        set low $y
        set y [expr {[strip $u $y $count $unit_side] + $net_pitch - $unit_side}]
        via2 [expr {$u + $offset}] [expr {$low + $unit_side + 0.42}]
        lappend lines [list $error$e [expr {$u + $offset}] [expr {$low + $unit_side + 0.42}]]
        set offset [expr {$offset - 0.5}]
    }

    # TRIM CAPACITORS
    # A vss bar lies across each gap between pieces and beyond both ends, into the ring's met3. Without the bars
    # the pieces' ends couple 0.1 fF from bit to bit, and a floating bit's load then hangs on the others' states.
    set pitch [expr {$trim_side + 0.84}]
    set y [grid [expr {-(11 * $pitch + 3 * ($trim_side + $trim_gap) + $trim_side) / 2.0}]]
    set trim_rows {}
    set trim_top [expr {-$y}]
    set bars [list [expr {$y - $trim_gap / 2.0}]]
    foreach {k count} $trim_pieces {
        set low $y
        set y [expr {[strip $trim_u $y $count $trim_side] + $trim_gap}]
        rect m3 [expr {$trim_edge + 0.1}] [expr {$low - 0.14}] [expr {$trim_edge + 0.5}] [expr {$y - $trim_gap + 0.14}]
        set row [expr {$low + [dict get $trim_exit $k] * $pitch + $trim_side / 2.0}]
        via2 [expr {$trim_edge + 0.3}] $row
        dict set trim_rows $k $row
        lappend bars [expr {$y - $trim_gap / 2.0}]
    }
    foreach bar $bars {
        rect m3 [expr {$trim_u - $trim_side / 2.0 - 0.14}] [expr {$bar - 0.2}] [expr {$ring_out - 0.5}] [expr {$bar + 0.2}]
    }

    # DUMMY RING
    set ring_units {}
    foreach column $columns { lappend ring_units [lindex $column 1] }
    lappend ring_units $mixed_u $dummy_in $bridge_a $bridge_b $dummy_out {*}$error_u $trim_u
    foreach y [list -$ring_row $ring_row] {
        foreach u $ring_units { unit $u [expr {$y - $half_unit}] $unit_side }
        rect m3 0 [expr {$y - 0.74}] [expr {$ring_out + 0.74}] [expr {$y + 0.74}]
        rect m4 $ring_in [expr {$y - 0.405}] $ring_out [expr {$y + 0.405}]
        foreach u [list [expr {$ring_in + $net_pitch / 2.0}] [expr {$ring_out - 1.34}]] { via3 $u $y }
    }
    foreach u [list $ring_in $ring_out] {
        for {set i 0} {$i <= 36} {incr i} { unit $u [expr {-$ring_row + $i * $ring_pitch - $half_unit}] $unit_side }
        rect m3 [expr {$u - 0.74}] [expr {-$ring_row - 0.74}] [expr {$u + 0.74}] [expr {$ring_row + 0.74}]
        rect m4 [expr {$u - 0.405}] [expr {-$ring_row}] [expr {$u + 0.405}] $ring_row
    }
    rect m3 0 [expr {-$ring_row - 0.74}] [expr {$ring_in}] [expr {$ring_row + 0.74}]
    set ground_u [expr {($trim_u + $ring_out) / 2.0}]
    via2 $ground_u [expr {-$ring_row + 0.3}]
    rect m2 [expr {$ground_u - 0.19}] [expr {-$ring_row - 0.45}] [expr {$ground_u + 0.19}] [expr {-$ring_row + 0.3}]
    via1 $ground_u [expr {-$ring_row - 0.45}]
    rect m1 [expr {$ground_u - 0.15}] $rail_top [expr {$ground_u + 0.15}] [expr {-$ring_row - 0.45}]
    via1 $ground_u $rail_top

    # TOP PLATES
    # One met4 sheet a node: rows this close merge, and a sheet has far less edge than rows to couple to the substrate.
    # The sheet overhangs the outer plates by a micron, so that they see the same fringe as the inner ones.
    set mixed_top [expr {-$mixed_bottom + 0.14}]
    rect m4 [expr {$first_u - 1.74}] [expr {-$mixed_top - 0.6}] [expr {$last_u + 1.74}] [expr {$mixed_top + 0.6}]
    rect m4 [expr {$last_u}] [expr {$joint - 1.14}] [expr {$bridge_b + 0.74}] [expr {$joint + 0.5}]
    pin $top m4 [expr {$first_u}] 0

    # openings over the mixed column's splits
    # Every piece of the mixed column has a tab and a stub that a strip lacks. The openings take about as much
    # coupling off the pieces' ends, so a unit of a small bit sees the top plate as a strip's unit does.
    foreach split $splits {
        lassign $split low high
        rect m4 [expr {$mixed_u - $half_unit - 0.14}] [expr {$low + $slot_overhang}] [expr {$mixed_u + $half_unit + 0.14}] [expr {$high - $slot_overhang}] erase
    }

    rect m4 [expr {$bridge_a - 0.74}] [expr {-$mixed_top}] [expr {$bridge_b + 0.74}] [expr {$bridge_top + 0.14}]
    rect m4 [expr {[lindex $error_u 0] - 0.74}] [expr {-$mixed_top}] [expr {$error_last + 0.74}] [expr {-$column_bottom + 0.14}]
    rect m4 [expr {$error_last}] [expr {$reset_row - 0.2}] [expr {$trim_edge + 0.14}] [expr {$trim_top + 0.14}]
    foreach bar $bars {
        rect m4 [expr {$trim_u - $trim_side / 2.0 - 0.5}] [expr {$bar - 0.9}] [expr {$trim_edge + 0.2}] [expr {$bar + 0.9}] erase
    }
    rect m4 [expr {$bridge_b}] [expr {-$mixed_top}] [lindex $error_u 0] [expr {-$mixed_top + 1.84}]
    pin $bridge m4 [lindex $error_u 0] 0
    rect m3 [expr {$trim_u - 0.3}] [expr {$reset_row - 0.35}] [expr {$trim_u + 0.3}] [expr {$reset_row + 0.65}]
    via3 $trim_u [expr {$reset_row + 0.3}]
    via2 $trim_u $reset_row

    # BIT LINES
    set bus_rows {}
    for {set b 9} {$b >= 0} {incr b -1} { lappend bus_rows $bit$b }
    foreach e {5 4 3 2 1 0} { lappend bus_rows $error$e }
    set span {}
    foreach line $lines {
        lassign $line net u y
        if {[llength $line] < 4} { rect m2 [expr {$u - 0.1}] -38.6 [expr {$u + 0.1}] $y }
        set k [expr {[lsearch $bus_rows $net] % 10}]
        set bus_y [expr {$bus_top - $k * $bus_pitch}]
        via1 $u -38.6
        rect m1 [expr {$u - 0.1}] $bus_y [expr {$u + 0.1}] -38.6
        via1 $u $bus_y
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $u)}] [expr {max($high, $u)}] $bus_y]
        } else {
            dict set span $net [list $u $u $bus_y]
        }
    }
    dict for {net extent} $span {
        lassign $extent low high bus_y
        rect m2 [expr {$low - 0.3}] [expr {$bus_y - 0.225}] [expr {$high + 0.3}] [expr {$bus_y + 0.225}]
        pin $net m2 [expr {$low - 0.2}] $bus_y
    }

    # SWITCHES AND RAILS
    set slice_u [expr {$ring_out + 3.3}]
    set rail_u {}
    for {set i 0} {$i < 8} {incr i} { lappend rail_u [expr {$slice_u + 9.0 + $i}] }
    set slices [list reset $reset_row $trim_u sample [expr {$p_side ? 1.0 : 0.42}]]
    foreach k {0 1 2 3} {
        lappend slices trim$k [dict get $trim_rows $k] [expr {$trim_edge + 0.3}] trim$k [expr {$trim_switch * (1 << $k)}]
    }
    dict for {k load} $trim_loads {
        trim_load $slice_u [dict get $trim_rows $k] {*}$load $ring_out
    }
    set highest -1000
    foreach {name y line_u input width} $slices {
        set input_u [lindex $rail_u [expr {$input eq "sample" ? 3 : 4 + [string index $input end]}]]
        slice ${s}_$name $y $line_u $input_u $rail_u $p_side $width
        set highest [expr {max($highest, $y)}]
    }
    set rail_names {vrefp vdd vss sample trim0 trim1 trim2 trim3}
    for {set i [expr {$p_side ? 0 : 2}]} {$i < 8} {incr i} {
        set u [lindex $rail_u $i]
        set bottom [expr {$i < 2 ? $reset_row - 1.0 : $rail_top - ($i - 2)}]
        rect m2 [expr {$u - 0.25}] [expr {$bottom - 0.25}] [expr {$u + 0.25}] [expr {$highest + 3.0}]
        if {$i < 2} { pin [lindex $rail_names $i] m2 $u [expr {$highest + 2.8}] }
    }
    paint_contacts
    return [lindex $rail_u end]
}

# CELL
proc draw_cdac_array {} {
    global side rail_top contacts drawn_units
    set contacts {}
    set drawn_units {}
    load cdac_array
    draw_half 1
    set rail_u [draw_half 0]
    set side 1
    set names {vss sample trim0 trim1 trim2 trim3}
    for {set i 0} {$i < 6} {incr i} {
        set u [expr {$rail_u - 5 + $i}]
        set y [expr {$rail_top - $i}]
        rect m2 -$u [expr {$y - 0.25}] $u [expr {$y + 0.25}]
        pin [lindex $names $i] m2 0 $y
    }
    check_units
}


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

# BUILD
# Magic reports a script error and still exits 0, so the build step is caught here.
if {[catch {
    draw_cdac_array
    file mkdir build/layout
    gds write build/layout/cdac_array.gds
    drivers::build
    drivers::write build/layout
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
