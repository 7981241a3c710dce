# comparator layout: the StrongARM comparator with its set-reset latch, an ABBA input pair with end dummies,
# drawn with the kit's MOS generator and written to build/layout/comparator.gds.

# PLACEMENT
# The cell is drawn about its vertical axis at x = 0, the p side (dip, outn, set path) to the left.
# Rows are given by the y of their channel centres in um.

set tail_row 3.0
set pair_row 7.2
set latch_row 9.8
set load_row 12.5
set logic_p_row 14.6
set logic_n_row 17.05

set pair_pitch 1.4           ;# dummy, A, B, B, A, dummy
set pair_width 2.0           ;# a finger, two a device
set pair_length 0.3
set tail_x 1.62
set latch_x 0.65
set latch_width 0.7
set reset_x {1.75 2.85}      ;# outp and outn reset, then dip and din reset
set logic_x {0.75 1.85 2.95 4.05}

set din_trim 0.79            ;# din's bar runs on past its riser, tuned on the extraction for no offset at tt

set cap_side 3.4             ;# xcdip and xcdin, about 21 fF at tt
set cap_gap 1.0
set cap_bottom 2.0

set rail_bottom {0.3 0.8}
set rail_vdd {13.3 13.9}
set rail_top {17.8 18.4}
set strap_x 5.3              ;# vss straps joining the two vss rails
set clock_x 4.3              ;# clk rises on both sides to the reset gates
set input_x 0.5
set tap_x 4.3

# PAINT
proc um {value} { return [format %.3fum [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Mirrored pair of rectangles, the second at -x.
proc both {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {-$x0}] $y0 [expr {-$x1}] $y1
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc via2 {x y} { square m2 $x $y 0.38; square m3 $x $y 0.38; square via2 $x $y 0.28 }
proc via3 {x y} { square m3 $x $y 0.38; square m4 $x $y 0.38; square via3 $x $y 0.32 }

proc label_at {name layer x y {port 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port} { port make }
}

# DEVICES
# The generator's cell is placed by its channel centre, read back from the cell, because a device with one
# gate contact is centred on its bounding box.
set devices [dict create]

proc device {model width length contacts} {
    global devices
    set key "$model $width $length $contacts"
    if {![dict exists $devices $key]} {
        set top [expr {$contacts eq "top"}]
        set cell [magic::gencell_makecell sky130::$model w $width l $length nf 1 guard 0 \
            topc $top botc [expr {!$top}]]
        load $cell
        box values -20um -20um 20um 20um
        select area [expr {[string match *pfet* $model] ? "pmos" : ([string match *lvt* $model] ? "nmoslvt" : "nmos")}]
        lassign [select bbox] x0 y0 x1 y1
        select clear
        dict set devices $key [list $cell [expr {($x0 + $x1) * 0.0025}] [expr {($y0 + $y1) * 0.0025}]]
        load comparator
    }
    return [dict get $devices $key]
}

proc place {model width length contacts x y} {
    lassign [device $model $width $length $contacts] cell cx cy
    box values [um [expr {$x - $cx}]] [um [expr {$y - $cy}]] [um [expr {$x - $cx}]] [um [expr {$y - $cy}]]
    getcell $cell child 0 0
}

# Both of a mirrored pair.
proc place_pair {model width length contacts x y} {
    place $model $width $length $contacts $x $y
    place $model $width $length $contacts [expr {-$x}] $y
}

proc terminal {x length side} { return [expr {$x + $side * ($length / 2.0 + 0.145)}] }

# Gate pad centre above (top) or below (bottom) the channel.
proc gate_pad {model width y contacts} {
    set gap [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    if {$contacts eq "top"} { return [expr {$y + $width / 2.0 + $gap}] }
    return [expr {$y - $width / 2.0 - $gap}]
}

# TAPS
proc tap {kind x0 x1 y} {
    if {$kind eq "p"} { set diffusion psd; set contact psc } else { set diffusion nsd; set contact nsc }
    rect $diffusion $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect locali [expr {$x0 + 0.1}] [expr {$y - 0.165}] [expr {$x1 - 0.1}] [expr {$y + 0.165}]
    rect $contact [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
}

# CELL
proc draw_comparator {} {
    global tail_row pair_row latch_row load_row logic_p_row logic_n_row
    global pair_pitch pair_width pair_length tail_x latch_x latch_width reset_x logic_x
    global din_trim cap_side cap_gap cap_bottom rail_bottom rail_vdd rail_top strap_x clock_x input_x tap_x
    set lvt sky130_fd_pr__nfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    load comparator

    # RAILS, STRAPS AND TAPS
    set edge [expr {$strap_x + 0.13}]
    rect m1 -$edge [lindex $rail_bottom 0] $edge [lindex $rail_bottom 1]
    rect m1 -$edge [lindex $rail_top 0] $edge [lindex $rail_top 1]
    both m1 [expr {$strap_x - 0.13}] [lindex $rail_bottom 0] $edge [lindex $rail_top 1]
    rect m1 [expr {-$strap_x + 0.5}] [lindex $rail_vdd 0] [expr {$strap_x - 0.5}] [lindex $rail_vdd 1]
    foreach rail [list $rail_bottom $rail_top] {
        tap p -$tap_x $tap_x [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
    }
    set vdd_y [expr {([lindex $rail_vdd 0] + [lindex $rail_vdd 1]) / 2.0}]
    tap n -$tap_x $tap_x $vdd_y
    rect nwell -4.7 10.55 4.7 15.8

    # TAIL
    # Two devices mirrored about the axis, tail bridged between them on metal1, clk along their gate pads.
    place_pair $nfet 2 0.15 top $tail_x $tail_row
    set tail_in [terminal $tail_x 0.15 -1]
    set tail_out [terminal $tail_x 0.15 1]
    both m1 [expr {$tail_out - 0.115}] [lindex $rail_bottom 1] [expr {$tail_out + 0.115}] [expr {$tail_row - 1.0}]
    rect m1 -$tail_in [expr {$tail_row - 0.25}] $tail_in [expr {$tail_row + 0.25}]
    set clock_y [gate_pad $nfet 2 $tail_row top]
    rect m1 [expr {-$clock_x - 0.13}] [expr {$clock_y - 0.115}] [expr {$clock_x + 0.13}] [expr {$clock_y + 0.115}]

    # INPUT PAIR
    # Common-centroid row: dummy, A (inp), B (inn), B, A, dummy, each finger on its own diffusion. The
    # neighbouring pads of A and B are bridged on metal1 (tail, and din between the two B fingers).
    set pair_xs {}
    foreach k {-2.5 -1.5 -0.5 0.5 1.5 2.5} { lappend pair_xs [expr {$k * $pair_pitch}] }
    foreach x $pair_xs { place $lvt $pair_width $pair_length bottom $x $pair_row }
    set a_x [expr {1.5 * $pair_pitch}]
    set b_x [expr {0.5 * $pair_pitch}]
    set dummy_x [expr {2.5 * $pair_pitch}]
    set dip_pad [terminal $a_x $pair_length 1]
    set tail_pad [terminal $a_x $pair_length -1]
    set din_pad [terminal $b_x $pair_length -1]
    set low [expr {$pair_row - 0.25}]
    set high [expr {$pair_row + 0.25}]
    both m1 [expr {$tail_pad + 0.1}] $low [terminal $b_x $pair_length 1] $high
    rect m1 -$din_pad $low $din_pad $high

    # tail drops on metal1 between the gate pads and steps to metal2 above the inp bar
    set tail_step 5.55
    foreach side {-1 1} {
        set x [expr {$side * $tail_in}]
        via1 $x $tail_row
        via1 $x $tail_step
        rect m2 [expr {$x - 0.13}] $tail_row [expr {$x + 0.13}] $tail_step
        rect m1 [expr {$x - 0.13}] $tail_step [expr {$x + 0.13}] $pair_row
    }

    # gates: inp on a metal1 bar under the A fingers, inn on a metal2 bar under the B fingers
    set gate_y [gate_pad $lvt $pair_width $pair_row bottom]
    set inp_y 5.0
    set inn_y 5.6
    both m1 [expr {$a_x - 0.13}] $inp_y [expr {$a_x + 0.13}] $gate_y
    rect m1 [expr {-$a_x - 0.13}] [expr {$inp_y - 0.13}] [expr {$a_x + 0.13}] [expr {$inp_y + 0.13}]
    foreach x [list -$b_x $b_x] {
        rect m1 [expr {$x - 0.13}] [expr {$inn_y - 0.16}] [expr {$x + 0.13}] $gate_y
        via1 $x $inn_y
    }
    rect m2 [expr {-$b_x - 0.13}] [expr {$inn_y - 0.13}] [expr {$b_x + 0.13}] [expr {$inn_y + 0.13}]

    # inputs and clk enter from the bottom edge, inp and inn mirrored about clk
    rect m2 [expr {-$input_x - 0.13}] 0 [expr {-$input_x + 0.13}] $inp_y
    via1 -$input_x $inp_y
    rect m2 [expr {$input_x - 0.13}] 0 [expr {$input_x + 0.13}] $inn_y
    rect m2 -0.13 0 0.13 $clock_y
    via1 0 $clock_y

    # dummies: every terminal on vss
    foreach x [list -$dummy_x $dummy_x] {
        rect m1 [expr {$x - 0.41}] [expr {$gate_y - 0.115}] [expr {$x + 0.41}] [expr {$pair_row - 0.7}]
        via1 $x $gate_y
        via1 $x [expr {([lindex $rail_bottom 0] + [lindex $rail_bottom 1]) / 2.0}]
        rect m2 [expr {$x - 0.13}] [expr {([lindex $rail_bottom 0] + [lindex $rail_bottom 1]) / 2.0}] [expr {$x + 0.13}] $gate_y
    }

    # DRAINS OF THE PAIR
    # dip joins the two outer pads on a metal2 strap above the row's centre and din rises from its bridge on
    # metal1. Each node then gets a copy of the other's wiring, a din strap below the centre and a dip bar
    # beside din's, because 0.8 fF more on dip gave 3.3 mV of offset.
    set strap_y [expr {$pair_row + 0.5}]
    set twin_y [expr {$pair_row - 0.5}]
    set dip_x [terminal [lindex $reset_x 1] 0.15 1]
    foreach x [list -$dip_pad $dip_pad] { via1 $x $strap_y }
    rect m2 [expr {-$dip_x - 0.13}] [expr {$strap_y - 0.13}] [expr {$dip_pad + 0.13}] [expr {$strap_y + 0.13}]
    via1 0 $twin_y
    rect m2 [expr {-$dip_pad - 0.13}] [expr {$twin_y - 0.13}] [expr {$dip_x + 0.13}] [expr {$twin_y + 0.13}]
    set din_y 8.9
    rect m1 -0.13 $twin_y 0.13 $latch_row
    rect m1 -0.13 [expr {$din_y - 0.13}] [expr {$dip_x + 0.13 + $din_trim}] [expr {$din_y + 0.13}]
    rect m1 [expr {-$dip_x - 0.13}] [expr {$din_y - 0.13}] -0.4 [expr {$din_y + 0.13}]
    foreach x [list -$dip_x $dip_x] { via1 $x $din_y }
    rect m2 [expr {-$dip_x - 0.13}] $strap_y [expr {-$dip_x + 0.13}] $load_row
    rect m2 [expr {$dip_x - 0.13}] $twin_y [expr {$dip_x + 0.13}] $load_row

    # CROSS-COUPLED PAIRS
    # nlatp (source dip, drain outn) and platp (drain outn) share the gate column at -latch_x; the right side
    # mirrors it. Each gate column reaches the other side's output on its own metal2 bar.
    place_pair $nfet $latch_width 0.15 top $latch_x $latch_row
    place_pair $pfet 0.5 0.15 bottom $latch_x $load_row
    set inner [terminal $latch_x 0.15 -1]
    set outer [terminal $latch_x 0.15 1]
    set out_x 1.2
    set latch_gate [gate_pad $nfet $latch_width $latch_row top]
    set load_gate [gate_pad $pfet 0.5 $load_row bottom]
    both m1 [expr {$latch_x - 0.13}] $latch_gate [expr {$latch_x + 0.13}] $load_gate

    # sources on dip and din
    via1 -$inner $latch_row
    rect m2 [expr {-$inner - 0.13}] $strap_y [expr {-$inner + 0.13}] $latch_row
    rect m1 0 [expr {$latch_row - 0.2}] $inner [expr {$latch_row + 0.2}]

    # outputs
    both m1 [expr {$outer - 0.1}] [expr {$latch_row - 0.2}] [expr {$out_x + 0.13}] [expr {$latch_row + 0.2}]
    foreach side {-1 1} {
        set x [expr {$side * $out_x}]
        via1 $x $latch_row
        rect m2 [expr {$x - 0.13}] $latch_row [expr {$x + 0.13}] $load_row
        via1 $x $load_row
        via2 $x $load_row
    }
    set cross_low 10.85
    set cross_high 11.35
    via1 -$latch_x $cross_low
    rect m2 [expr {-$latch_x - 0.13}] [expr {$cross_low - 0.13}] [expr {$out_x + 0.13}] [expr {$cross_low + 0.13}]
    via1 $latch_x $cross_high
    rect m2 [expr {-$out_x - 0.13}] [expr {$cross_high - 0.13}] [expr {$latch_x + 0.13}] [expr {$cross_high + 0.13}]

    # RESET DEVICES
    # From the axis out: the cross-coupled pfet, the output reset and the dip or din reset. Their clk
    # gates sit on one metal1 bar a side, fed by that side's clk riser.
    lassign $reset_x out_reset drain_reset
    place_pair $pfet 0.5 0.15 bottom $out_reset $load_row
    place_pair $pfet 0.5 0.15 bottom $drain_reset $load_row
    set low [expr {$load_row - 0.25}]
    set high [expr {$load_row + 0.25}]
    both m1 [expr {$outer - 0.1}] $low [terminal $out_reset 0.15 -1] $high
    foreach x [list $inner [terminal $out_reset 0.15 1] [terminal $drain_reset 0.15 -1]] {
        both m1 [expr {$x - 0.115}] $load_row [expr {$x + 0.115}] [lindex $rail_vdd 0]
    }
    foreach x [list -$dip_x $dip_x] { via1 $x $load_row }
    both m1 [expr {$out_reset - 0.145}] [expr {$load_gate - 0.115}] [expr {$clock_x + 0.13}] [expr {$load_gate + 0.115}]
    foreach side {-1 1} {
        set x [expr {$side * $clock_x}]
        via1 $x $clock_y
        via1 $x $load_gate
        rect m2 [expr {$x - 0.13}] $clock_y [expr {$x + 0.13}] $load_gate
    }

    # INTEGRATION CAPACITORS
    # Side by side over the tail and the pair, bottom plates on one vss plate that drops to the lower rail.
    set cap_top [expr {$cap_bottom + $cap_side}]
    set plate_x [expr {$cap_gap / 2.0 + $cap_side + 0.14}]
    rect m3 -$plate_x [lindex $rail_bottom 0] $plate_x [expr {$cap_top + 0.14}]
    foreach side {-1 1} {
        set x0 [expr {$side * $cap_gap / 2.0}]
        set x1 [expr {$side * ($cap_gap / 2.0 + $cap_side)}]
        rect mimcap $x0 $cap_bottom $x1 $cap_top
        rect m4 $x0 $cap_bottom $x1 $cap_top
        rect mimcc [expr {$x0 + $side * 0.2}] [expr {$cap_bottom + 0.2}] [expr {$x1 - $side * 0.2}] [expr {$cap_top - 0.2}]
        set x [expr {$side * $dip_x}]
        rect m4 [expr {$x - 0.19}] [expr {$cap_top - 0.5}] [expr {$x + 0.19}] $din_y
        square m3 $x $din_y 0.5
        via3 $x $din_y
        via2 $x $din_y
        set x [expr {$side * 2.5}]
        set y [expr {([lindex $rail_bottom 0] + [lindex $rail_bottom 1]) / 2.0}]
        via1 $x $y
        via2 $x $y
    }

    # LOGIC
    # Two inverters and a NAND a side, columns from the axis out: the NAND's feedback input, its set_n
    # input, the second inverter and the first. pfets above the vdd rail, nfets below the top rail.
    lassign $logic_x feedback nand second first
    foreach x $logic_x {
        place_pair $pfet 0.42 0.15 top $x $logic_p_row
        place_pair $nfet 0.42 0.15 bottom $x $logic_n_row
        set column_low [gate_pad $pfet 0.42 $logic_p_row top]
        set column_high [gate_pad $nfet 0.42 $logic_n_row bottom]
        both m1 [expr {$x - 0.13}] $column_low [expr {$x + 0.13}] $column_high
    }

    # supply pads
    foreach x [list [terminal $first 0.15 1] [terminal $second 0.15 1] [terminal $nand 0.15 1] [terminal $feedback 0.15 -1]] {
        both m1 [expr {$x - 0.115}] [lindex $rail_vdd 1] [expr {$x + 0.115}] $logic_p_row
    }
    foreach x [list [terminal $first 0.15 1] [terminal $second 0.15 1] [terminal $feedback 0.15 -1]] {
        both m1 [expr {$x - 0.115}] $logic_n_row [expr {$x + 0.115}] [lindex $rail_top 0]
    }

    # inverter outputs and their next gates
    # The output jogs to midway between the columns before it drops to metal1, clear of its own gate column.
    set setx_y 15.6
    set set_n_y 16.1
    foreach {x next y} [list $first $second $setx_y $second $nand $set_n_y] {
        set trunk [terminal $x 0.15 -1]
        both m2 [expr {$trunk - 0.13}] $logic_p_row [expr {$trunk + 0.13}] $logic_n_row
        set jog [expr {$x - 0.55}]
        foreach side {-1 1} {
            via1 [expr {$side * $trunk}] $logic_p_row
            via1 [expr {$side * $trunk}] $logic_n_row
            via1 [expr {$side * $jog}] $y
        }
        both m2 [expr {$jog - 0.13}] [expr {$y - 0.16}] [expr {$trunk + 0.13}] [expr {$y + 0.16}]
        both m1 [expr {$jog + 0.13}] [expr {$y - 0.13}] [expr {$next - 0.13}] [expr {$y + 0.13}]
    }

    # NAND: pfet drains bridged, nfets in series through setmid, output riser between the columns
    set dec_x [expr {($nand + $feedback) / 2.0}]
    foreach y [list $logic_p_row $logic_n_row] {
        both m1 [terminal $feedback 0.15 1] [expr {$y - 0.21}] [terminal $nand 0.15 -1] [expr {$y + 0.21}]
    }
    set series [terminal $nand 0.15 1]
    foreach side {-1 1} {
        via1 [expr {$side * $series}] $logic_n_row
        via1 [expr {$side * $dec_x}] $logic_p_row
    }
    both m2 [expr {$dec_x - 0.13}] [expr {$logic_n_row - 0.16}] [expr {$series + 0.13}] [expr {$logic_n_row + 0.16}]
    both m2 [expr {$dec_x - 0.13}] $logic_p_row [expr {$dec_x + 0.13}] $logic_n_row

    # feedback: each NAND's second input from the other side's output
    via1 -$feedback $setx_y
    rect m2 [expr {-$feedback - 0.13}] [expr {$setx_y - 0.13}] [expr {$dec_x + 0.13}] [expr {$setx_y + 0.13}]
    via1 $feedback $set_n_y
    rect m2 [expr {-$dec_x - 0.13}] [expr {$set_n_y - 0.13}] [expr {$feedback + 0.13}] [expr {$set_n_y + 0.13}]

    # outn and outp rise on metal3 to the first inverters, entering their gates from outside
    set entry [expr {$first + 0.55}]
    foreach side {-1 1} {
        set x [expr {$side * $out_x}]
        rect m3 [expr {$x - 0.19}] $load_row [expr {$x + 0.19}] $set_n_y
        set x [expr {$side * $entry}]
        via1 $x $set_n_y
        via2 $x $set_n_y
    }
    both m3 [expr {$out_x - 0.19}] [expr {$set_n_y - 0.19}] [expr {$entry + 0.19}] [expr {$set_n_y + 0.19}]
    both m1 [expr {$first - 0.13}] [expr {$set_n_y - 0.13}] [expr {$entry + 0.13}] [expr {$set_n_y + 0.13}]

    # LABELS
    set rail_y [expr {([lindex $rail_bottom 0] + [lindex $rail_bottom 1]) / 2.0}]
    label_at inp m2 -$input_x 0.1 1
    label_at inn m2 $input_x 0.1 1
    label_at clk m2 0 0.1 1
    label_at dec m2 -$dec_x 15.0 1
    label_at vdd m1 4.6 $vdd_y 1
    label_at vss m1 4.8 $rail_y 1
    label_at decb m2 $dec_x 15.0
    label_at dip m2 -$dip_x 10.0
    label_at din m2 $dip_x 10.0
    label_at outn m2 -$out_x 11.0
    label_at outp m2 $out_x 11.0
    label_at tail m2 -$tail_in 4.8
}

# BUILD
# Magic reports a script error and still exits 0, so the build step is caught here.
if {[catch {
    draw_comparator
    load comparator
    select top cell
    file mkdir build/layout
    gds write build/layout/comparator.gds
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
