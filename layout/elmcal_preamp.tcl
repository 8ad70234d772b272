units microns
load elmcal_preamp

# FLOOR PLAN
# From the bottom: the VSS rail and the tail row, the input quad in its guard ring with the
# gatep mux on its left and the gaten mux on its right, the two output lines, the load array
# and the VDD rail. Every y below is measured from the bottom rail, every x from the centre line.
# The supply switch and the ENB inverter take a column added at the left edge, beside the heads
# where both loads start.
set load_length 34.6
set width [expr {$load_length + 10.55}]
set switch_column 3.5
set left [expr {-$width / 2 - $switch_column}]
set right [expr {$width / 2}]

set tail_pitch 2.9
set tail_y 3.0
set tail_track_y 3.2
set ipre_y 4.4
set inn_y 5.1

set centre_y 10.9
set pair_pitch 1.5
set top_y [expr {$centre_y + 1.7}]
set bottom_y [expr {$centre_y - 1.7}]
set ring_inner_x 5.5
set ring_outer_x 6.0
set ring_inner_y 4.8
set ring_outer_y 5.3
set riser_x 4.9

set outn_y [expr {$centre_y + 5.6}]
set outp_y [expr {$centre_y + 7.0}]
set load_tap_y [expr {$centre_y + 7.4}]
set load_bottom_y [expr {$centre_y + 9.1}]
set load_pitch 1.2

set vss_edge_x [expr {$width / 2 - 0.7}]
set vdd_edge_x [expr {$width / 2 - 1.5}]

# DRAWING HELPERS
proc at {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.2
    square m3 $x $y 0.2
    square via2 $x $y 0.14
}

# Metal1 to metal3 at x, with the first cut offset by 0.45 um toward the side given
proc stack {x y side} {
    set offset [expr {$x + $side * 0.45}]
    via2 $x $y
    via1 $offset $y
    hwire m2 $x $offset $y 0.16
}

proc hwire {layer x1 x2 y {half 0.15}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Tap strip contacted to li and metal1 along its length
proc tap {kind x1 y1 x2 y2} {
    set contact [dict get {psubdiff psc nsubdiff nsc} $kind]
    rect $kind $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        set middle [expr {($y1 + $y2) / 2.0}]
        set cut [list [expr {min($x1, $x2) + 0.2}] [expr {$middle - 0.085}] [expr {max($x1, $x2) - 0.2}] [expr {$middle + 0.085}]]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        set cut [list [expr {$middle - 0.085}] [expr {min($y1, $y2) + 0.2}] [expr {$middle + 0.085}] [expr {max($y1, $y2) - 0.2}]]
    }
    rect $contact {*}$cut
    rect mcon {*}$cut
}

proc place {cell name x y {orientation 0}} {
    box [at $x] [at $y] [at $x] [at $y]
    if {$orientation eq "0"} {
        getcell $cell child 0 0 parent [at $x] [at $y]
    } else {
        getcell $cell $orientation child 0 0 parent [at $x] [at $y]
    }
    identify $name
}

# DEVICES
# Each device is generated once through a throw-away instance, then placed by name.
# Instances made by gencell_makecell under "units microns" lose their contacts and metal.
proc device {generator parameters} {
    box 0 0 0 0
    magic::gencell $generator prototype {*}$parameters
    set cell [instance list celldef prototype]
    select cell prototype
    delete
    return $cell
}

set parameters [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set parameters w 2.5
dict set parameters l 0.5
dict set parameters guard 0
dict set parameters botc 0
set pair_unit [device sky130::sky130_fd_pr__nfet_01v8 $parameters]

set parameters [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set parameters w 2
dict set parameters l 2
dict set parameters guard 0
dict set parameters botc 0
set tail_unit [device sky130::sky130_fd_pr__nfet_01v8 $parameters]

set parameters [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set parameters guard 0
dict set parameters topc 0
set switch_n [device sky130::sky130_fd_pr__nfet_01v8 $parameters]

set parameters [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set parameters w 0.84
dict set parameters guard 0
dict set parameters botc 0
set switch_p [device sky130::sky130_fd_pr__pfet_01v8 $parameters]

set parameters [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
dict set parameters l $load_length
dict set parameters guard 0
set load_segment [device sky130::sky130_fd_pr__res_high_po_0p69 $parameters]

# The supply switch is three 10 um devices in parallel, each with one gate pad below, because
# fingers at l = 0.25 get alternate pads top and bottom.
set parameters [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set parameters w 10
dict set parameters l 0.25
dict set parameters guard 0
dict set parameters topc 0
set supply_p [device sky130::sky130_fd_pr__pfet_01v8 $parameters]

dict set parameters w 0.84
dict set parameters l 0.15
set inverter_p [device sky130::sky130_fd_pr__pfet_01v8 $parameters]

set parameters [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set parameters guard 0
dict set parameters botc 0
set inverter_n [device sky130::sky130_fd_pr__nfet_01v8 $parameters]

# SUPPLY RAILS
tap psubdiff $left 0.2 $right 0.7
rect m1 $left 0 $right 0.9

# TAIL ROW
# Twelve tail units with the IPRE diode in the middle and a dummy at each end. Sources are
# on the left of every unit, drains on the right, gates joined by one metal1 bus over the pads.
set tail_plan {D T T T T T T R T T T T T T D}
set unit_count 0
set first_gate [expr {(1 - 7) * $tail_pitch}]
set last_gate [expr {(13 - 7) * $tail_pitch}]
hwire m1 [expr {$first_gate - 0.98}] [expr {$last_gate + 0.98}] [expr {$tail_y + 1.12}] 0.115
for {set slot 0} {$slot < 15} {incr slot} {
    set x [expr {($slot - 7) * $tail_pitch}]
    set kind [lindex $tail_plan $slot]
    switch -- $kind {
        D {set name xmtdummy$slot}
        R {set name xmref}
        T {incr unit_count; set name xmt$unit_count}
    }
    place $tail_unit $name $x $tail_y

    # Source to the rail
    rect m1 [expr {$x - 1.26}] 0.5 [expr {$x - 1.03}] [expr {$tail_y - 1.0}]

    switch -- $kind {
        D {
            rect m1 [expr {$x + 1.03}] 0.5 [expr {$x + 1.26}] [expr {$tail_y - 1.0}]
            rect m1 [expr {$x - 1.26}] [expr {$tail_y + 0.7}] [expr {$x - 0.9}] [expr {$tail_y + 1.235}]
        }
        R {
            rect m1 [expr {$x + 1.03}] [expr {$tail_y + 0.7}] [expr {$x + 1.26}] [expr {$tail_y + 1.235}]
        }
        T {
            via1 [expr {$x + 1.145}] $tail_track_y
        }
    }
}
hwire m2 [expr {$first_gate + 1.0}] [expr {$last_gate + 1.3}] $tail_track_y

# IPRE to the left edge
vwire m1 $first_gate [expr {$tail_y + 1.0}] [expr {$ipre_y + 0.16}] 0.16
via1 $first_gate $ipre_y
hwire m2 $left $first_gate $ipre_y

# INPUT QUAD
# Each transistor of the pair is four units of 2.5/0.5, two in each row, ABBA over BAAB with a
# dummy at both ends of both rows. A is xm1 (gatep, drain OUTN), B is xm2 (gaten, drain OUTP).
# The lower row is mirrored so that both rows have their gate contacts on the outside. Each
# output has its track beside the gate contacts in one row, so both couple alike to the gates.
# Drains alternate sides (D S, S D, D S, S D) so that neighbouring units face source to source
# or drain to drain of one net, which keeps the drains away from the tail strips.
set rows [list top $top_y 1 ABBA OUTN OUTP bottom $bottom_y -1 BAAB OUTP OUTN]
set count(A) 0
set count(B) 0
set dummy 0
foreach {row y sign plan outer inner} $rows {
    set orientation [expr {$sign > 0 ? 0 : "v"}]
    set track($outer,$row) [expr {$y + $sign * 0.65}]
    set track(tail,$row) [expr {$y - $sign * 0.15}]
    set track($inner,$row) [expr {$y - $sign * 0.95}]
    set near_track [expr {$y + $sign * 2.0}]
    set far_track [expr {$y + $sign * 2.6}]
    set gate_track(A,$row) [expr {$row eq "top" ? $near_track : $far_track}]
    set gate_track(B,$row) [expr {$row eq "top" ? $far_track : $near_track}]

    set stops(OUTN) -1.0
    set stops(tail) 0
    set stops(OUTP) 1.0
    for {set column 0} {$column < 6} {incr column} {
        set x [expr {($column - 2.5) * $pair_pitch}]
        if {$column == 0 || $column == 5} {
            place $pair_unit xmpdummy$dummy $x $y $orientation
            incr dummy

            # Strips and gate tied together and out to the ring
            rect m1 [expr {$x - 0.51}] [expr {$y + $sign * 0.9}] [expr {$x + 0.51}] [expr {$y + $sign * 1.485}]
            set edge [expr {$column == 0 ? -$ring_inner_x - 0.1 : $ring_inner_x + 0.1}]
            rect m1 $edge [expr {$y + $sign * 0.9}] $x [expr {$y + $sign * 1.3}]
            continue
        }
        set kind [string index $plan [expr {$column - 1}]]
        incr count($kind)
        set name [expr {$kind eq "A" ? "xm1" : "xm2"}]_$count($kind)
        set drain [expr {$kind eq "A" ? "OUTN" : "OUTP"}]
        set side [expr {$column % 2 ? -1 : 1}]
        place $pair_unit $name $x $y $orientation
        via1 [expr {$x - $side * 0.395}] $track(tail,$row)
        via1 [expr {$x + $side * 0.395}] $track($drain,$row)
        lappend stops(tail) [expr {$x - $side * 0.395}]
        lappend stops($drain) [expr {$x + $side * 0.395}]

        # Gate pad out to its track
        set gate $gate_track($kind,$row)
        rect m1 [expr {$x - 0.16}] [expr {$y + $sign * 1.255}] [expr {$x + 0.16}] $gate
        via1 $x $gate
    }

    # Each track ends at its last cut
    foreach net {OUTN tail OUTP} {
        set first [expr {[tcl::mathfunc::min {*}$stops($net)] - 0.16}]
        set last [expr {[tcl::mathfunc::max {*}$stops($net)] + 0.16}]
        hwire m2 $first $last $track($net,$row)
        via2 [lindex $stops($net) 0] $track($net,$row)
    }
}

# Gate tracks run from each riser to the farthest pad of their own side, so that gatep and
# gaten have the same length of track and of riser.
foreach row {top bottom} {
    set plan [expr {$row eq "top" ? "ABBA" : "BAAB"}]
    set a_last [expr {([string last A $plan] - 1.5) * $pair_pitch}]
    set b_first [expr {([string first B $plan] - 1.5) * $pair_pitch}]
    hwire m2 -$riser_x [expr {$a_last + 0.16}] $gate_track(A,$row)
    hwire m2 [expr {$b_first - 0.16}] $riser_x $gate_track(B,$row)
    via2 -$riser_x $gate_track(A,$row)
    via2 $riser_x $gate_track(B,$row)
}
set gatep_ends [list $gate_track(A,top) $gate_track(A,bottom)]
set gaten_ends [list $gate_track(B,top) $gate_track(B,bottom)]
vwire m3 -$riser_x [tcl::mathfunc::min {*}$gatep_ends] [tcl::mathfunc::max {*}$gatep_ends]
vwire m3 $riser_x [tcl::mathfunc::min {*}$gaten_ends] [tcl::mathfunc::max {*}$gaten_ends]

# Pair sources to the tail row, drains up to the output lines
vwire m3 0 $tail_track_y $track(tail,top)
via2 0 $tail_track_y
vwire m3 -1.0 $track(OUTN,bottom) $outn_y
vwire m3 1.0 $track(OUTP,bottom) $outp_y

# Guard ring
set ring_bottom [expr {$centre_y - $ring_outer_y}]
set ring_top [expr {$centre_y + $ring_outer_y}]
tap psubdiff -$ring_outer_x $ring_bottom $ring_outer_x [expr {$centre_y - $ring_inner_y}]
tap psubdiff -$ring_outer_x [expr {$centre_y + $ring_inner_y}] $ring_outer_x $ring_top
tap psubdiff -$ring_outer_x $ring_bottom -$ring_inner_x $ring_top
tap psubdiff $ring_inner_x $ring_bottom $ring_outer_x $ring_top

# CAL MUX
# Each switch is an NMOS under a PMOS with their drains and sources joined on metal1. The
# gatep switches (INP, then INN) are on the left, the gaten switch mirrors the INP switch on
# the right, so both gate lines have the same length to their risers.
set switch_x 7.2
set switch_pitch 1.4
set n_y [expr {$centre_y - 0.95}]
set p_y [expr {$centre_y + 0.75}]
set gate_line_y [expr {$centre_y + 0.55}]
set inp_line_y [expr {$centre_y - 0.25}]
set inn_pad_y [expr {$centre_y - 0.8}]
set lower_line(1) [expr {$centre_y - 1.9}]
set lower_line(2) [expr {$centre_y - 2.5}]
set upper_line(1) [expr {$centre_y + 1.9}]
set upper_line(2) [expr {$centre_y + 2.5}]
set ntap_y [expr {$centre_y + 3.2}]

# Left: x, NMOS name, PMOS name, outer net. Right: the same for the gaten switch.
set switches [list \
    -$switch_x xmuxpn xmuxpp INP \
    [expr {-$switch_x - $switch_pitch}] xmuxrn xmuxrp INN \
    $switch_x xmuxnn xmuxnp INN]
foreach {x n_name p_name outer} $switches {
    place $switch_n $n_name $x $n_y
    place $switch_p $p_name $x $p_y
    rect m1 [expr {$x - 0.335}] [expr {$n_y + 0.3}] [expr {$x - 0.105}] [expr {$p_y - 0.55}]
    rect m1 [expr {$x + 0.105}] [expr {$n_y + 0.3}] [expr {$x + 0.335}] [expr {$p_y - 0.55}]
    set inner_x [expr {$x < 0 ? $x + 0.22 : $x - 0.22}]
    set outer_x [expr {$x < 0 ? $x - 0.22 : $x + 0.22}]
    via1 $inner_x $gate_line_y
    if {$outer eq "INP"} {
        via1 $outer_x $inp_line_y
    } else {
        via1 $outer_x $inn_pad_y
        square m2 $outer_x $inn_pad_y 0.2
        via2 $outer_x [expr {$inn_pad_y - 0.45}]
        vwire m2 $outer_x [expr {$inn_pad_y - 0.45}] $inn_pad_y 0.2
        vwire m3 $outer_x $inn_y [expr {$inn_pad_y - 0.45}]
        via2 $outer_x $inn_y
    }
}

# Switch gates: NMOS pads down, PMOS pads up, each to its own line
proc gate_down {x y line} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] $line
    via1 $x $line
}
proc gate_up {x y line} {
    rect m1 [expr {$x - 0.16}] [expr {$y + 0.5}] [expr {$x + 0.16}] $line
    via1 $x $line
}
set inner_switch -$switch_x
set outer_switch [expr {-$switch_x - $switch_pitch}]
gate_down $inner_switch $n_y $lower_line(1)
gate_down $outer_switch $n_y $lower_line(2)
gate_up $inner_switch $p_y $upper_line(1)
gate_up $outer_switch $p_y $upper_line(2)
gate_down $switch_x $n_y $lower_line(1)
gate_up $switch_x $p_y $upper_line(1)

# CAL and CALB: lower lines to the left edge, upper lines back to them through metal3
set cal_x -10.2
set calb_x -11.0
hwire m2 $left $outer_switch $lower_line(2)
hwire m2 $left $inner_switch $lower_line(1)
hwire m2 $cal_x $inner_switch $upper_line(1)
hwire m2 $calb_x $outer_switch $upper_line(2)
vwire m3 $cal_x $lower_line(2) $upper_line(1)
vwire m3 $calb_x $lower_line(1) $upper_line(2)
via2 $cal_x $lower_line(2)
via2 $cal_x $upper_line(1)
via2 $calb_x $lower_line(1)
via2 $calb_x $upper_line(2)

# INP from the left edge, INN along the bottom of the ring to both sides
hwire m2 $left [expr {-$switch_x - 0.22}] $inp_line_y
hwire m2 $left [expr {$switch_x + 0.22}] $inn_y

# Gate lines from the switches to the risers
hwire m2 [expr {$outer_switch + 0.22}] -$riser_x $gate_line_y
hwire m2 $riser_x [expr {$switch_x - 0.22}] $gate_line_y

# INPUT GATE CONTACTS
# The only joins between each mux output and its side of the pair
via2 -$riser_x $gate_line_y
via2 $riser_x $gate_line_y

# Wells of the PMOS switches
foreach {x1 x2} [list [expr {$outer_switch - 1.0}] [expr {-$switch_x + 0.6}] [expr {$switch_x - 0.6}] [expr {$switch_x + 1.0}]] {
    rect nwell $x1 [expr {$centre_y - 0.2}] $x2 [expr {$ntap_y + 0.55}]
    tap nsubdiff [expr {$x1 + 0.3}] [expr {$ntap_y - 0.2}] [expr {$x2 - 0.3}] [expr {$ntap_y + 0.2}]
}

# Gaten switch gates: NMOS on VDD, PMOS on VSS through the ring
hwire m2 $switch_x $vdd_edge_x $lower_line(1)
hwire m2 [expr {$ring_outer_x - 0.25}] $switch_x $upper_line(1)
via1 [expr {$ring_outer_x - 0.25}] $upper_line(1)

# LOAD ARRAY
# Ten strips of 34.6 um, a dummy at each end and ABBAABBA between, four strips in series
# for each load. Strip 0 is the top one. Strips 1, 4, 5 and 8 are the OUTN load, 2, 3, 6 and
# 7 the OUTP load, joined alternately at the left (L) and right (R) heads. Both loads start at
# the left heads of strips 1 and 2 (loadtop), and the top dummy is tied to the rail at both ends.
set tap_half [expr {$load_length / 2 + 2.875}]
tap psubdiff -$tap_half [expr {$load_tap_y - 0.25}] $tap_half [expr {$load_tap_y + 0.25}]
set head_outer [expr {$load_length / 2 + 2.05}]
set head_inner [expr {$load_length / 2 - 0.055}]
set jump_x [expr {$head_outer - 1.05}]
set outn_exit [expr {-$head_outer + 0.3}]
set outp_exit [expr {-$head_outer + 1.8}]
proc strip_y {index} {
    global load_bottom_y load_pitch
    return [expr {$load_bottom_y + (9 - $index) * $load_pitch}]
}
for {set index 0} {$index < 10} {incr index} {
    switch -- $index {
        0 - 9 {set name xrdummy$index}
        1 - 4 - 5 - 8 {set name xrln_$index}
        default {set name xrlp_$index}
    }
    place $load_segment $name 0 [strip_y $index] 90
}

# Heads joined on metal1 where neighbours, over metal2 where a strip lies between
proc head_fill {side upper lower} {
    global head_outer head_inner
    set x1 [expr {$side eq "L" ? -$head_outer : $head_inner}]
    set x2 [expr {$side eq "L" ? -$head_inner : $head_outer}]
    rect m1 $x1 [expr {[strip_y $lower] + 0.2}] $x2 [expr {[strip_y $upper] - 0.2}]
}
proc head_jump {x upper lower} {
    via1 $x [strip_y $upper]
    via1 $x [strip_y $lower]
    vwire m2 $x [strip_y $lower] [strip_y $upper]
}
set top_rail [expr {[strip_y 0] + 1.0}]
head_fill L 1 2
head_fill R 6 7
head_fill R 2 3
head_fill L 4 5
head_jump $jump_x 1 4
head_jump $jump_x 5 8
head_jump -$jump_x 3 6
rect m1 -$head_outer [strip_y 0] -$head_inner $top_rail
rect m1 $head_inner [strip_y 0] $head_outer $top_rail
rect m1 -$head_outer [expr {$load_tap_y + 0.2}] -$head_inner [strip_y 9]
rect m1 $head_inner [expr {$load_tap_y + 0.2}] $head_outer [strip_y 9]

rect m1 $left $top_rail $right [expr {$top_rail + 1.0}]

# OUTPUT LINES
# The OUTN load ends on strip 8 and the OUTP load on strip 7, both at their left heads
via1 $outn_exit [strip_y 8]
vwire m2 $outn_exit $outn_y [strip_y 8]
via2 $outn_exit $outn_y
hwire m3 $outn_exit -1.0 $outn_y
via2 -1.0 $outn_y

via1 $outp_exit [strip_y 7]
vwire m2 $outp_exit $outp_y [strip_y 7]
via2 $outp_exit $outp_y
hwire m3 $outp_exit 1.0 $outp_y
via2 1.0 $outp_y

# SUPPLY STRAPS
# VSS on metal3 at both edges joins the bottom rail, the ring and the load tap. VDD joins the
# top rail to the wells of the mux and to the gaten switch's NMOS gate.
foreach side {-1 1} {
    set x [expr {$side * $vss_edge_x}]
    vwire m3 $x 0.45 $load_tap_y
    stack $x 0.45 [expr {-$side}]
    rect m1 [expr {$x - 0.3}] [expr {$load_tap_y - 0.25}] [expr {$x + 0.3}] [expr {$load_tap_y + 0.25}]
    hwire m1 [expr {$side * 19.5}] $x $load_tap_y 0.25
    stack $x $load_tap_y [expr {-$side}]
    hwire m2 [expr {$side * ($ring_outer_x - 0.25)}] $x [expr {$ring_bottom + 0.25}]
    via1 [expr {$side * ($ring_outer_x - 0.25)}] [expr {$ring_bottom + 0.25}]
    via2 $x [expr {$ring_bottom + 0.25}]

    set x [expr {$side * $vdd_edge_x}]
    set lowest [expr {$side < 0 ? $ntap_y : $lower_line(1)}]
    vwire m3 $x $lowest [expr {$top_rail + 0.5}]
    stack $x [expr {$top_rail + 0.5}] [expr {-$side}]
    via2 $x $ntap_y
    via2 $x $lowest
}
hwire m2 -$vdd_edge_x [expr {$outer_switch - 0.5}] $ntap_y
via1 [expr {$outer_switch - 0.5}] $ntap_y
hwire m2 [expr {$switch_x + 0.5}] $vdd_edge_x $ntap_y
via1 [expr {$switch_x + 0.5}] $ntap_y

# SUPPLY SWITCH
# Sources up into the rail, drains across to the middle of the loadtop head on metal2, so the
# two loads see the same length from the switch. Every pfet with its pad below has its channel
# 0.18 um above the centre of its bounding box.
set supply_x0 [expr {$left + 1.3}]
set supply_pitch 1.3
set supply_y [expr {$top_rail - 5.4}]
set loadtop_y [expr {([strip_y 1] + [strip_y 2]) / 2}]
set enb_bar_y [expr {$supply_y - 5.32}]
set last_supply [expr {$supply_x0 + 2 * $supply_pitch}]
for {set index 0} {$index < 3} {incr index} {
    set x [expr {$supply_x0 + $index * $supply_pitch}]
    place $supply_p xmsupply$index $x [expr {$supply_y - 0.18}]
    vwire m1 [expr {$x - 0.27}] [expr {$supply_y + 4.9}] [expr {$top_rail + 0.1}] 0.115
    via1 [expr {$x + 0.27}] $loadtop_y
}
hwire m2 [expr {$supply_x0 + 0.11}] [expr {-$head_outer + 1.05}] $loadtop_y 0.16
via1 [expr {-$head_outer + 1.05}] $loadtop_y
rect nwell [expr {$left + 0.4}] [expr {$enb_bar_y - 2.8}] [expr {$last_supply + 0.6}] [expr {$top_rail + 0.85}]
tap nsubdiff [expr {$left + 0.7}] [expr {$top_rail + 0.15}] [expr {$last_supply + 0.3}] [expr {$top_rail + 0.65}]

# ENB INVERTER
# Under the switch, the PMOS in the switch well. Drains on the left, joined on metal2 up to the
# switch gates; sources on the right, to the VSS and VDD straps.
set inverter_x [expr {$left + 1.2}]
set inverter_p_y [expr {$enb_bar_y - 1.7}]
set inverter_n_y [expr {$enb_bar_y - 4.5}]
set en_y [expr {$enb_bar_y - 3.2}]
set enb_x [expr {$inverter_x - 0.22}]
place $inverter_p xmen_p $inverter_x [expr {$inverter_p_y - 0.18}]
place $inverter_n xmen_n $inverter_x [expr {$inverter_n_y + 0.155}]
rect m1 [expr {$enb_x - 0.16}] [expr {$enb_bar_y - 0.115}] [expr {$last_supply + 0.145}] [expr {$enb_bar_y + 0.115}]
via1 $enb_x $inverter_n_y
via1 $enb_x $inverter_p_y
via1 $enb_x $enb_bar_y
vwire m2 $enb_x $inverter_n_y $enb_bar_y 0.1
vwire m1 $inverter_x [expr {$inverter_n_y + 0.37}] [expr {$inverter_p_y - 0.625}] 0.145
hwire m1 $left $inverter_x $en_y
hwire m1 [expr {$inverter_x + 0.22}] [expr {-$vss_edge_x - 0.45}] $inverter_n_y 0.115
stack -$vss_edge_x $inverter_n_y -1
hwire m1 [expr {$inverter_x + 0.22}] [expr {-$vdd_edge_x - 0.45}] $inverter_p_y 0.115
stack -$vdd_edge_x $inverter_p_y -1

# PORTS
proc pin {name layer index x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    label $name center $layer
    port make $index
}
pin VDD metal1 1 [expr {$left + 1.0}] $top_rail [expr {$left + 2.0}] [expr {$top_rail + 1.0}]
pin VSS metal1 2 [expr {$left + 1.0}] 0 [expr {$left + 2.0}] 0.9
pin INP metal2 3 $left [expr {$inp_line_y - 0.15}] [expr {$left + 0.6}] [expr {$inp_line_y + 0.15}]
pin INN metal2 4 $left [expr {$inn_y - 0.15}] [expr {$left + 0.6}] [expr {$inn_y + 0.15}]
pin CAL metal2 5 $left [expr {$lower_line(2) - 0.15}] [expr {$left + 0.6}] [expr {$lower_line(2) + 0.15}]
pin CALB metal2 6 $left [expr {$lower_line(1) - 0.15}] [expr {$left + 0.6}] [expr {$lower_line(1) + 0.15}]
pin OUTP metal3 7 -6.0 [expr {$outp_y - 0.15}] -5.4 [expr {$outp_y + 0.15}]
pin OUTN metal3 8 -6.0 [expr {$outn_y - 0.15}] -5.4 [expr {$outn_y + 0.15}]
pin IPRE metal2 9 $left [expr {$ipre_y - 0.15}] [expr {$left + 0.6}] [expr {$ipre_y + 0.15}]
pin EN metal1 10 $left [expr {$en_y - 0.15}] [expr {$left + 0.6}] [expr {$en_y + 0.15}]

# Inner nets, named for probes
box -$riser_x $centre_y -$riser_x $centre_y
label gatep center metal3
box $riser_x $centre_y $riser_x $centre_y
label gaten center metal3
box 0 [expr {$centre_y - 2.5}] 0 [expr {$centre_y - 2.5}]
label tail center metal3

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/elmcal_preamp.gds
quit -noprompt
