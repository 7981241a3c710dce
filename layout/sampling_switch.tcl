# sampling_switch layout: one bootstrapped switch cell, drawn with the kit's MOS generator and hand-drawn MIM
# plates, written to build/layout/sampling_switch.gds. The core places it twice, the n side mirrored.

# TABLE
# One device a line: name, kind, w, l, x, the side its gate contact faces, left and right diffusion, gate.
# NMOS hang from n_top with their bodies on vss; PMOS stand on p_bottom, body last.
set nmos {
    xinvn          nfet 0.5  0.15  1.375  up   vss           sample_b     sample
    xdelayn        nfet 0.42 0.5   3.9    up   sample_late_b vss          sample
    xbottom        nfet 4    0.15  6.425  up   vss           bottom       sample_late_b
    xkick          nfet 0.42 0.15  8.775  up   bottom        control      sample
    xpulldown      nfet 1    0.15  11.125 down vss           pulldown     sample_b
    xcascode_lower nfet 2    0.15  13.475 down pulldown      cascode      vdd
    xcascode_upper nfet 1    0.15  15.825 down cascode       gate         boost
    xhold          nfet 0.42 0.5   18.35  up   bottom        control      gate
    xinput         nfet 0.42 1     21.3   up   bottom        vin          gate
}
set pmos {
    xinvp          pfet 1    0.15  1.375  down sample_b      vdd          sample   vdd
    xdelayp        pfet 0.42 0.5   3.9    down sample_late_b vdd          sample   vdd
    xrelease       pfet 1    0.15  6.425  down control       vdd          sample   vdd
    xcharge_a      pfet 4    0.15  16.6   down vdd           boost        gate     boost
    xtop           pfet 2    0.15  19.2   up   gate          boost        control  boost
    xcharge_b      pfet 4    0.15  21.8   down vdd           boost        gate     boost
}
set switch_x 24.335          ;# xswitch, two fingers of 5 um about the top-plate drain
set width 26.0

# Channels: C below the NMOS row, B between the rows, A above the PMOS row. The gate's track lies in B
# alone, between cascode and boost, so vin and top in C stay a row away from it.
set n_top 11.4
set p_bottom 15.6
set track_pitch 0.5
set track_base [dict create C 0.45 B 11.95 A 21.55]
set track_nets [dict create \
    C {vin vss bottom control sample_b sample_late_b boost vdd} \
    B {sample_late_b vss pulldown cascode gate boost sample} \
    A {control sample_b sample_late_b vdd boost}]

# Metal3 jumpers between channels, and the capacitor plates that two of them reach.
set jumpers {
    sample_b       0.9  {C A}
    vss_plate      2.6  {C}
    sample_late_b  4.6  {C B A}
    vss            10.2 {C B}
    bottom         12.0 {C}
    vdd            13.1 {C A}
    control        14.6 {C A}
    boost          17.1 {C B A}
}
set via3_y 24.2
set mim_bottom 26.0
set delay_side 6.9           ;# 100 fF
set delay_x 0.8
set boost_side 7.8           ;# four plates, 0.5 pF
set boost_x 9.3

# PAINT
proc um {value} { return [format %.3fum [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Contacts are painted after all metal, so that no later wire paints over a cut.
proc contact {layer x y size} {
    global contacts
    lappend contacts [list $layer $x $y $size]
}

proc paint_contacts {} {
    global contacts
    foreach item $contacts {
        lassign $item layer x y size
        set half [expr {$size / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set contacts {}
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    contact via1 $x $y 0.26
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    contact via2 $x $y 0.28
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    contact via3 $x $y 0.32
}

proc name_net {name layer x y {port 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port} { port make }
}

# TRACKS
# Every connection is a met1 stub straight from a device terminal to its net's met2 track in the channel.
proc track_y {channel net} {
    global track_base track_nets track_pitch
    set index [lsearch [dict get $track_nets $channel] $net]
    if {$index < 0} { error "no track for $net in channel $channel" }
    return [expr {[dict get $track_base $channel] + $index * $track_pitch}]
}

proc tap {channel net x} {
    global taps
    dict lappend taps "$channel $net" $x
}

proc stub {channel net x y} {
    set track [track_y $channel $net]
    if {$track < $y} {
        rect m1 [expr {$x - 0.13}] [expr {$track - 0.16}] [expr {$x + 0.13}] $y
    } else {
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$track + 0.16}]
    }
    via1 $x $track
    tap $channel $net $x
}

proc draw_tracks {} {
    global taps
    dict for {key points} $taps {
        lassign $key channel net
        set y [track_y $channel $net]
        set low [expr {[tcl::mathfunc::min {*}$points] - 0.25}]
        set high [expr {[tcl::mathfunc::max {*}$points] + 0.25}]
        rect m2 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
    }
}

# DEVICES
proc device_cell {kind w l side} {
    global device_cells
    set key "$kind $w $l $side"
    if {![dict exists $device_cells $key]} {
        set up [expr {$side eq "up"}]
        dict set device_cells $key [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 \
            w $w l $l nf 1 topc $up botc [expr {!$up}] viagl 100]
    }
    return [dict get $device_cells $key]
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# The generator centres each device on its box, so the diffusion sits off the origin by the gate contact's
# share, and its guard ring keeps fixed distances from the diffusion.
proc mos {kind w l x side left right gate body} {
    global n_top p_bottom
    if {$kind eq "nfet"} {
        set ring [expr {$w / 2.0 + 0.715}]
        set y [expr {$n_top - $ring}]
        set shift 0.155
        set pad 0.275
        set outward [expr {$side eq "up" ? "B" : "C"}]
        set inward [expr {$side eq "up" ? "C" : "B"}]
        set body_channel C
    } else {
        set ring [expr {$w / 2.0 + 0.74}]
        set y [expr {$p_bottom + $ring}]
        set shift 0.18
        set pad 0.32
        set outward [expr {$side eq "up" ? "A" : "B"}]
        set inward [expr {$side eq "up" ? "B" : "A"}]
        set body_channel A
    }
    place [device_cell $kind $w $l $side] $x $y
    set middle [expr {$side eq "up" ? $y - $shift : $y + $shift}]
    set reach [expr {$l / 2.0 + 0.145}]

    # source and drain towards one channel, the gate towards the other
    stub $inward $left [expr {$x - $reach}] $middle
    stub $inward $right [expr {$x + $reach}] $middle
    set edge [expr {$side eq "up" ? $middle + $w / 2.0 + $pad : $middle - $w / 2.0 - $pad}]
    stub $outward $gate $x $edge

    # guard ring to the body
    set stripe [expr {$x - $l / 2.0 - 0.715}]
    stub $body_channel $body $stripe $y
}

# SWITCH
# Two fingers with the top plate on the shared middle drain. The generator contacts one finger's gate at
# each end, so a poly bar joins the left finger to the upper contact. The lower contact stays unused, its
# pad lengthened to met1's minimum area. The sources meet over the drain on met2, and the drain leaves to
# the right edge on met2.
proc switch_device {x} {
    global n_top width
    set y [expr {$n_top - 3.37}]
    place [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2 viagl 100] $x $y
    rect poly [expr {$x - 0.315}] [expr {$y + 2.61}] [expr {$x + 0.405}] [expr {$y + 2.94}]
    stub B gate [expr {$x + 0.24}] [expr {$y + 2.775}]
    rect m1 [expr {$x - 0.385}] [expr {$y - 3.19}] [expr {$x - 0.095}] [expr {$y - 2.66}]

    set sources [expr {$y + 1.2}]
    via1 [expr {$x - 0.48}] $sources
    via1 [expr {$x + 0.48}] $sources
    rect m2 [expr {$x - 0.61}] [expr {$sources - 0.15}] [expr {$x + 0.61}] [expr {$sources + 0.15}]
    stub C vin [expr {$x + 0.48}] $y

    set drain [expr {$y - 1.2}]
    via1 $x $drain
    rect m2 [expr {$x - 0.13}] [expr {$drain - 0.15}] $width [expr {$drain + 0.15}]
    name_net top m2 [expr {$width - 0.15}] $drain 1

    stub C vss [expr {$x - 1.05}] $y
}

# CAPACITORS
# The plates are drawn here as in the array's units: capm, its contact, met3 enclosing by 0.14 um and met4.
proc mim {x y side} {
    rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
    contact mimcc [expr {$x + $side / 2.0}] [expr {$y + $side / 2.0}] [expr {$side - 0.4}]
}

proc capacitors {} {
    global mim_bottom delay_side delay_x boost_side boost_x
    set pitch [expr {$boost_side + 0.84}]

    # delay capacitor, bottom plate on vss
    mim $delay_x $mim_bottom $delay_side
    rect m3 [expr {$delay_x - 0.14}] [expr {$mim_bottom - 0.14}] [expr {$delay_x + $delay_side + 0.14}] [expr {$mim_bottom + $delay_side + 0.14}]
    rect m4 $delay_x $mim_bottom [expr {$delay_x + $delay_side}] [expr {$mim_bottom + $delay_side}]

    # boost capacitor, bottom plate on the node that the input drives
    foreach column {0 1} {
        foreach row {0 1} {
            mim [expr {$boost_x + $column * $pitch}] [expr {$mim_bottom + $row * $pitch}] $boost_side
        }
    }
    set span [expr {$pitch + $boost_side}]
    rect m3 [expr {$boost_x - 0.14}] [expr {$mim_bottom - 0.14}] [expr {$boost_x + $span + 0.14}] [expr {$mim_bottom + $span + 0.14}]
    rect m4 $boost_x $mim_bottom [expr {$boost_x + $span}] [expr {$mim_bottom + $span}]
}

# JUMPERS
# vss_plate and bottom rise into the bottom plates; boost and sample_late_b end on a via3 under a met4
# tab from their top plates, far enough from every capm for capm.11.
proc jumper {net x channels} {
    global via3_y mim_bottom
    set net_name [expr {$net eq "vss_plate" ? "vss" : $net}]
    set ys {}
    foreach channel $channels {
        set y [track_y $channel $net_name]
        via2 $x $y
        tap $channel $net_name $x
        lappend ys $y
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    if {$net in {vss_plate bottom}} { set high $mim_bottom }
    if {$net_name in {boost sample_late_b}} {
        via3 $x $via3_y
        rect m4 [expr {$x - 0.3}] [expr {$via3_y - 0.3}] [expr {$x + 0.3}] [expr {$mim_bottom + 0.5}]
        set high [expr {$via3_y + 0.2}]
    }
    rect m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
}

# CELL
proc draw_sampling_switch {} {
    global nmos pmos switch_x jumpers contacts taps device_cells p_bottom
    set contacts {}
    set taps [dict create]
    set device_cells [dict create]
    load sampling_switch

    foreach {name kind w l x side left right gate} $nmos { mos $kind $w $l $x $side $left $right $gate vss }
    foreach {name kind w l x side left right gate body} $pmos { mos $kind $w $l $x $side $left $right $gate $body }
    switch_device $switch_x

    # one n-well for each body net
    set wells [dict create]
    foreach {name kind w l x side left right gate body} $pmos {
        set half [expr {$l / 2.0 + 0.8 + 0.18}]
        set high [expr {$p_bottom + $w + 2 * 0.74 + 0.18}]
        if {[dict exists $wells $body]} {
            lassign [dict get $wells $body] low_x high_x top
            dict set wells $body [list [expr {min($low_x, $x - $half)}] [expr {max($high_x, $x + $half)}] [expr {max($top, $high)}]]
        } else {
            dict set wells $body [list [expr {$x - $half}] [expr {$x + $half}] $high]
        }
    }
    dict for {body extent} $wells {
        lassign $extent low_x high_x top
        rect nwell $low_x [expr {$p_bottom - 0.18}] $high_x $top
    }

    capacitors
    foreach {net x channels} $jumpers { jumper $net $x $channels }

    # ports at the left edge
    foreach {channel net} {C vin C vss B sample A vdd} { tap $channel $net 0.25 }
    draw_tracks
    foreach {channel net} {C vin C vss B sample A vdd} {
        name_net $net m2 0.15 [track_y $channel $net] 1
    }

    # inner nets that the benches probe
    foreach {channel net} {B gate A boost C bottom C control B cascode B pulldown C sample_b C sample_late_b} {
        set points [dict get $taps "$channel $net"]
        name_net $net m2 [expr {([tcl::mathfunc::min {*}$points] + [tcl::mathfunc::max {*}$points]) / 2.0}] [track_y $channel $net]
    }
    paint_contacts
}

# BUILD
# Magic reports a script error and still exits 0, so the build step is caught here.
if {[catch {
    draw_sampling_switch
    file mkdir build/layout
    select top cell
    gds write build/layout/sampling_switch.gds
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
