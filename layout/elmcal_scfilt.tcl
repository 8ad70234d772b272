units microns
source layout/draw.tcl
load elmcal_scfilt

# FLOOR PLAN
# The anti-alias capacitors fill the lower left and the 3 x 3 capacitor array the lower right.
# Above the array stand the sampling and sharing switches of each half, each over its own side,
# then the phase generator, with the power-down inverter and supply switch at its right end, and
# the range switches. The eight resistor snakes run along the top, and their tracks to the
# blocks below pass over the top of the anti-alias capacitors.
set width 100.0
set rail_top 0.8

# C array: six 50 fF units a row, two to a position
set pitch_x 8.2
set pitch_y 6.2
set centre_x 74.855
set row_y0 4.0
set plate_outer 2.96       ;# top plate edge away from the bottom-plate strip
set plate_inner 1.5        ;# top plate edge toward the strip
set unit_half_x 3.355      ;# metal3 of a unit
set unit_half_y 2.625
set sheet_left 50.6
set sheet_right 99.0
set sheet_top [expr {$row_y0 + 2 * $pitch_y + $unit_half_y}]

# Switch rows. sample_x is the C1 node of half 1, in the middle of its channel to the grid.
set sample_x [expr {$centre_x - $pitch_x + 0.19}]
set nrow_y 21.5
set prow_y 26.05
set antialias_track_y 27.95
set vdd_low 28.45
set vdd_high 29.25
set well_x1 63.0
set well_x2 90.5
set well_bottom 23.8
set well_top 31.35

# Gate levels: L1 under the NMOS row, L2 and L3 between the rows, L4 over the PMOS row. A C1
# node's wiring couples to the gates of its own switches, and a net difference of 3 aF between
# the nets that switch at one edge is already 0.1 mV at OUT. The S1 gates of both rows are on
# tracks between the rows, each crossing the C1 node's metal2 once, which balances the S1 edge.
# At the S2 edges the S2 and dummy gates balance as drawn (S2 NMOS and PMOS dummy against S2 PMOS
# and NMOS dummy), with no metal4 over the PMOS row. The S1 tracks of the two halves overlap and
# take one track each (a for half 1, b for half 2); near tracks take the dummies, and at L1 and
# L4 the S2 gates.
set level(1,near) [expr {$nrow_y - 1.0}]
set level(2,near) [expr {$nrow_y + 1.0}]
set level(2,a) [expr {$nrow_y + 1.5}]
set level(2,b) [expr {$nrow_y + 2.0}]
set level(3,b) [expr {$prow_y - 2.05}]
set level(3,a) [expr {$prow_y - 1.55}]
set level(3,near) [expr {$prow_y - 1.05}]
set level(4,near) [expr {$prow_y + 1.05}]

# Phase generator: PMOS row over the VDD rail, gate pads facing the NMOS row across six tracks
set ppad_y 30.75
set npad_y 34.45
set riser_top 31.05
set track(local) 31.35
set track(phase) 31.85
set track(nor) 32.35
set track(clock) 32.85
set track(delay1) 33.35
set track(delay2) 33.85
set vss_low 35.55
set vss_high 36.35
set supply_y 29.6              ;# phasesupply, between the VDD rail and the PMOS row
set powerdown_nchannel 36.95   ;# xpd1 and xpd2, over the VSS rail

# Range row: NMOS over the VSS rail, PMOS under its own VDD rail
set range_npad_y 38.05
set range_ppad_y 39.75
set slowb_track_y 38.65
set slow_track_y 39.15
set range_vdd_low 42.35
set range_vdd_high 43.15
set range_well_bottom 39.35
set range_well_top 43.55
set range1_x 53.5
set range2_x 96.0
set slow_x 56.0
set vdd_strap_x 51.6
set rail_left 51.2
set rail_right 99.0

# Anti-alias capacitors, snakes and the tracks between them
set cap_x(1) 13.03
set cap_x(2) 37.53
set cap_y 25.0
set cap_top 48.8
set tap_track_y 49.3
set antialias_m4(2) 49.3
set antialias_m4(1) 50.0
set snake_bottom 50.5
set snake_pitch 12.14
set snake_half 5.57
set snake_x0 [expr {($width - 7 * $snake_pitch) / 2.0}]
set terminal_y [expr {$snake_bottom + 1.0}]
set feed_x 99.3

# DEVICES

# A gate pad reached in li only, grown away from its device (side 1 up, -1 down) to the metal1
# minimum area
proc pad_area {x y side} {
    rect m1 [expr {$x - 0.145}] [expr {$y - $side * 0.115}] [expr {$x + 0.145}] [expr {$y + $side * 0.185}]
}

# A wire through a list of corners, each segment run past its ends by half the width
proc route {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

set chain_n [device sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 3}]
set chain_p [device sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 nf 3}]
set inverter_p [transistor sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 botc 0}]
set nor_p [transistor sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 botc 0}]
set delay_p [transistor sky130_fd_pr__pfet_01v8 {w 0.42 l 0.5 botc 0}]
set inverter_n [transistor sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 topc 0}]
set delay_n [transistor sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 topc 0}]
set range_p [transistor sky130_fd_pr__pfet_01v8_lvt {w 1.68 l 0.35 topc 0}]
set range_n [transistor sky130_fd_pr__nfet_01v8 {w 0.84 l 0.15 botc 0}]
set slow_p [transistor sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 topc 0}]
set slow_n [transistor sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 botc 0}]
set unit_c [device sky130_fd_pr__cap_mim_m3_1 {w 4.85 l 4.85}]
set section_c [device sky130_fd_pr__cap_mim_m3_1 {w 22.2 l 22.2 ny 2}]
# The length of a segment is set so that Magic extracts 222 um in all.
set snake [device sky130_fd_pr__res_high_po_0p35 {l 16.05 nx 14 snake 1}]

# VSS RAIL
tap psubdiff 0.3 0.15 [expr {$width - 0.3}] 0.65
rect m1 0 0 $width $rail_top
for {set x 2.0} {$x < $sheet_right} {set x [expr {$x + 3.0}]} {
    via1 $x 0.4
    via2 $x 0.4
}

# C ARRAY
# Units left of the axis have their bottom-plate strip on the right, those right of it are
# mirrored. Each C1 half then has its top plate toward its own channel, between two units of
# the top row, where its sample wire comes down.
proc unit_x {column} {
    return [expr {$::centre_x + ($column - 2.5) * $::pitch_x}]
}
proc row_y {row} {
    return [expr {$::row_y0 + $row * $::pitch_y}]
}
proc plate_x {column} {
    set offset [expr {($::plate_inner - $::plate_outer) / 2.0}]
    return [expr {[unit_x $column] + ($column < 3 ? $offset : -$offset)}]
}

set unit_names(1,2) xc1a
set unit_names(1,3) xc1b
set c2_names {xc2a1 xc2a2 xc2b1 xc2b2 xc2c1 xc2c2 xc2d1 xc2d2 xc2e1 xc2e2 xc2f1 xc2f2 xc2g1 xc2g2 xc2h1 xc2h2}
set c2_index 0
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        if {[info exists unit_names($row,$column)]} {
            set name $unit_names($row,$column)
        } else {
            set name [lindex $c2_names $c2_index]
            incr c2_index
        }
        place $unit_c $name [unit_x $column] [row_y $row] [expr {$column < 3 ? "" : "h"}]
    }
}

# Bottom plates: one metal3 sheet, open under the sample channels to keep the C1 nodes light
set slot_bottom [expr {[row_y 1] + $unit_half_y}]
set slot_left [expr {[unit_x 1] + $unit_half_x}]
set slot_right [expr {[unit_x 2] - $unit_half_x}]
rect m3 $sheet_left 0.2 $sheet_right $slot_bottom
rect m3 $sheet_left $slot_bottom $slot_left $sheet_top
rect m3 $slot_right $slot_bottom [expr {2 * $centre_x - $slot_right}] $sheet_top
rect m3 [expr {2 * $centre_x - $slot_left}] $slot_bottom $sheet_right $sheet_top

# C2 top plates: metal5 along the outer rows, metal4 up the four outer columns
foreach row {0 2} {
    set y [row_y $row]
    rect m5 [expr {[plate_x 0] - 0.8}] [expr {$y - 0.8}] [expr {[plate_x 5] + 0.8}] [expr {$y + 0.8}]
    for {set column 0} {$column < 6} {incr column} {
        square via4 [plate_x $column] $y 0.59
    }
}
foreach column {0 1 4 5} {
    foreach row {0 1} {
        vwire m4 [plate_x $column] [expr {[row_y $row] + 2.0}] [expr {[row_y [expr {$row + 1}]] - 2.0}] 1.0
    }
}

# OUT leaves by the right edge from the middle row
set out_y [row_y 1]
hwire m4 $out_y [expr {[plate_x 5] + 1.5}] $width 0.6

# SWITCH CHAINS
# Half 1 samples on phase1 and half 2 on phase2, half 2 being the mirror image of half 1. Along
# each chain: antialias2, S1, the C1 node, S2, OUT, the OUT dummy, OUT. The NMOS chains are
# flipped, so that the S1 and dummy pads of both rows face each other between the rows.
#   half sign chain_n orientation chain_p orientation
set halves {1 1 xchain1n v xchain1p "" 2 -1 xchain2n 180 xchain2p h}
foreach {half sign nname norient pname porient} $halves {
    set x [expr {$centre_x - $sign * ($centre_x - $sample_x)}]
    set sample($half) $x
    set chain_x [expr {$x + $sign * 0.24}]
    place $chain_n $nname $chain_x $nrow_y $norient
    place $chain_p $pname $chain_x $prow_y $porient

    # C1 node: the two rows joined between them, then metal4 from the PMOS row down the
    # channel onto the C1 plate, so that the S1 pads of both rows see the same via stack
    foreach y [list $nrow_y $prow_y] {
        via1 $x $y
        via2 $x $y
        via3 $x $y
    }
    vwire m2 $x $nrow_y $prow_y
    set landing_y [expr {[row_y 1] + 1.8}]
    route m4 0.3 [list $x $prow_y $x $landing_y [expr {$centre_x - $sign * ($pitch_x / 2.0 + $plate_outer - 0.3)}] $landing_y]

    # antialias2 from the outer end, OUT from the inner end and down onto the C2 unit below
    set outer [expr {$x - $sign * 1.2}]
    set inner [expr {$x + $sign * 1.6}]
    set antialias_x($half) $outer
    foreach y [list $nrow_y $prow_y] {
        hwire m1 $y [expr {$x - $sign * 0.48}] $outer 0.23
        via1 $outer $y
        hwire m1 $y [expr {$x + $sign * 0.48}] $inner 0.23
        via1 $inner $y
    }
    vwire m2 $outer $nrow_y $antialias_track_y
    vwire m2 $inner $nrow_y $prow_y
    via2 $inner $nrow_y
    via3 $inner $nrow_y
    vwire m4 $inner [expr {[row_y 2] + 1.9}] $nrow_y 0.4

    # Substrate tap beside the NMOS chain, down to the sheet
    set tap_x [expr {$x - $sign * 2.15}]
    tap psubdiff [expr {$tap_x - 0.25}] [expr {$nrow_y - 1.0}] [expr {$tap_x + 0.25}] [expr {$nrow_y + 1.0}]
    via1 $tap_x [expr {$nrow_y - 0.7}]
    vwire m2 $tap_x [expr {$sheet_top + 0.6}] [expr {$nrow_y - 0.7}]
    via2 $tap_x [expr {$sheet_top + 0.6}]
    vwire m3 $tap_x [expr {$sheet_top - 0.2}] [expr {$sheet_top + 0.6}] 0.4

    # gate pads: A (S1), B (S2), C (dummy)
    set pad(A,$half) [expr {$x - $sign * 0.24}]
    set pad(B,$half) [expr {$x + $sign * 0.24}]
    set pad(C,$half) [expr {$x + $sign * 0.72}]
}
set sample1_x $sample(1)
set sample2_x $sample(2)

# antialias2 along the top of the switch rows to the feed at the right edge
hwire m2 $antialias_track_y $antialias_x(1) $feed_x
via2 $feed_x $antialias_track_y

# SWITCH GATES
# Risers come down from the drains of the phase driver columns further on.
set riser(phase2_late) [expr {$centre_x - 3.03}]
set riser(phase2) [expr {$centre_x - 2.17}]
set riser(phase2_b) [expr {$centre_x - 0.87}]
set riser(phase1_b) [expr {$centre_x + 0.87}]
set riser(phase1) [expr {$centre_x + 2.17}]
set riser(phase1_late) [expr {$centre_x + 3.03}]

# The risers stop short of the array, whose bottom plates want 1.2 um of room around them; the
# last step down to L1 is on metal2.
set riser_bottom [expr {$nrow_y - 0.6}]

# pad y: NMOS pads A and C over the row, PMOS pads A and C under it
proc pad_y {row gate} {
    set offset [expr {$row eq "n" ? 0.485 : 0.53}]
    set centre [expr {$row eq "n" ? $::nrow_y : $::prow_y}]
    set below [expr {($gate eq "B") == ($row eq "n")}]
    return [expr {$centre + ($below ? -$offset : $offset)}]
}

# level, its track, net, then the pads it joins as gate half row
set gates {
    1 near phase2 {B 1 n}
    1 near phase1 {B 2 n}
    2 near phase2_late {C 1 n}
    2 near phase1_late {C 2 n}
    2 a phase1 {A 1 n}
    2 b phase2 {A 2 n}
    3 near phase2 {C 1 p}
    3 near phase1 {C 2 p}
    3 a phase1_b {A 1 p}
    3 b phase2_b {A 2 p}
    4 near phase2_b {B 1 p}
    4 near phase1_b {B 2 p}
}
foreach {index name net pads} $gates {
    set y $level($index,$name)
    set xs [list $riser($net)]
    foreach {gate half row} $pads {
        set x $pad($gate,$half)
        lappend xs $x
        vwire m1 $x [pad_y $row $gate] $y 0.23
    }
    hwire m1 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] 0.23
    via1 $riser($net) $y
    if {$index == 1} {
        vwire m2 $riser($net) $y $riser_bottom 0.4
        set y $riser_bottom
    }
    via2 $riser($net) $y
    lappend landings($net) $y
}
foreach net [array names riser] {
    vwire m3 $riser($net) [tcl::mathfunc::min {*}$landings($net)] $riser_top 0.3
}

# SUPPLIES OF THE SWITCH ROWS AND PHASE GENERATOR
rect nwell $well_x1 $well_bottom $well_x2 $well_top
rect m1 $rail_left $vdd_low $rail_right $vdd_high
tap nsubdiff [expr {$well_x1 + 0.5}] [expr {$vdd_low + 0.15}] [expr {$well_x2 - 0.5}] [expr {$vdd_high - 0.15}]
rect m1 [expr {$sheet_left - 0.8}] $vss_low $rail_right $vss_high
tap psubdiff $rail_left [expr {$vss_low + 0.15}] [expr {$rail_right - 0.5}] [expr {$vss_high - 0.15}]
via1 50.1 [expr {($vss_low + $vss_high) / 2}]
via2 50.1 [expr {($vss_low + $vss_high) / 2}]

# PHASE GENERATOR
# Sixteen columns, each a PMOS under an NMOS joined by a gate line of li across the tracks.
# The phase drivers sit in the middle, over the gap between the two switch halves, so that
# their risers drop straight to the gate levels.
proc pad_offset {cell} {
    return [dict get {0.42 0.53 0.84 0.74} $::width_of($cell)]
}
set width_of($inverter_p) 0.42
set width_of($nor_p) 0.84
set width_of($delay_p) 0.42
set nchannel_y [expr {$npad_y + 0.485}]

# column: x offset from the axis, PMOS, NMOS, names, gate track, contact offset
set columns {
    nor2a  -9.35 nor   xnor2pa xnor2na clock  0.22
    nor2b  -8.05 nor   xnor2pb xnor2nb delay1 0.22
    dl2b   -6.45 delay xdl2bp  xdl2bn  local  0.395
    dl2a   -4.85 delay xdl2ap  xdl2an  phase  0.395
    ph2c   -3.25 inv   xph2cp  xph2cn  phase  0.22
    ph2b   -1.95 inv   xph2bp  xph2bn  local  0.22
    ph2a   -0.65 inv   xph2ap  xph2an  nor    0.22
    ph1a    0.65 inv   xph1ap  xph1an  nor    0.22
    ph1b    1.95 inv   xph1bp  xph1bn  local  0.22
    ph1c    3.25 inv   xph1cp  xph1cn  phase  0.22
    dl1a    4.85 delay xdl1ap  xdl1an  phase  0.395
    dl1b    6.45 delay xdl1bp  xdl1bn  local  0.395
    nor1b   8.05 nor   xnor1pb xnor1nb delay2 0.22
    nor1a   9.35 nor   xnor1pa xnor1na local  0.22
    buf2   10.65 inv   xbuf2p  xbuf2n  local  0.22
    buf1   11.95 inv   xbuf1p  xbuf1n  clock  0.22
    pd     13.25 inv   xpdp    xpdn    delay2 0.22
}
foreach {column offset kind pname nname input contact} $columns {
    set x [expr {$centre_x + $offset}]
    set column_x($column) $x
    set column_contact($column) $contact
    switch -- $kind {
        nor {set pcell $nor_p; set ncell $inverter_n}
        delay {set pcell $delay_p; set ncell $delay_n}
        default {set pcell $inverter_p; set ncell $inverter_n}
    }
    set pchannel($column) [expr {$ppad_y - [pad_offset $pcell]}]
    put $pcell $pname $x $pchannel($column)
    put $ncell $nname $x $nchannel_y
    vwire li $x $ppad_y $npad_y 0.17
    pad_area $x $ppad_y 1
    pad_area $x $npad_y -1
    mcon $x $track($input)
}

# A contact of a column: side -1 is left, 1 is right
proc contact_x {column side} {
    return [expr {$::column_x($column) + $side * $::column_contact($column)}]
}
proc to_vdd {column side} {
    vwire m1 [contact_x $column $side] [expr {$::vdd_high - 0.1}] $::pchannel($column) 0.23
}
proc to_vss {column side} {
    vwire m1 [contact_x $column $side] $::nchannel_y [expr {$::vss_low + 0.1}] 0.23
}
# An output: both drains joined on metal2, and onto the tracks it drives
proc output {column side tracks} {
    set x [contact_x $column $side]
    via1 $x $::pchannel($column)
    via1 $x $::nchannel_y
    vwire m2 $x $::pchannel($column) $::nchannel_y
    foreach name $tracks {
        via1 $x $::track($name)
    }
    return $x
}

# Inverters: output side, then the tracks that the output drives
set inverters {
    dl2b -1 delay2
    dl2a -1 local
    ph2c 1 {}
    ph2b -1 phase
    ph2a -1 local
    ph1a 1 local
    ph1b 1 phase
    ph1c -1 {}
    dl1a 1 local
    dl1b 1 delay1
    buf2 -1 clock
    buf1 -1 local
    pd 1 nor
}
foreach {column side tracks} $inverters {
    set drain($column) [output $column $side $tracks]
    if {$column ni {ph1a ph2a}} {to_vdd $column [expr {-$side}]}
    to_vss $column [expr {-$side}]
}

# Each NOR has its series PMOS pair and parallel NMOS pair joined where the two columns face.
foreach {a b side} {nor2a nor2b 1 nor1a nor1b -1} {
    set join_x [expr {([contact_x $a $side] + [contact_x $b [expr {-$side}]]) / 2}]
    hwire m1 $pchannel($a) [contact_x $a $side] [contact_x $b [expr {-$side}]] 0.23
    hwire m1 $nchannel_y [contact_x $a $side] [contact_x $b [expr {-$side}]] 0.23
    via1 $join_x $nchannel_y
    vwire m2 $join_x $track(nor) $nchannel_y
    via1 $join_x $track(nor)
    to_vdd $a [expr {-$side}]
    to_vss $a [expr {-$side}]
    to_vss $b $side
    set x [contact_x $b $side]
    via1 $x $pchannel($b)
    vwire m2 $x $pchannel($b) $track(nor)
    via1 $x $track(nor)
    set nor_join($a) $join_x
}

# Tracks
proc span {y from to} {
    hwire m1 $y [expr {min($from, $to) - 0.16}] [expr {max($from, $to) + 0.16}] 0.23
}
span $track(nor) $nor_join(nor2a) $column_x(ph2a)
span $track(nor) $nor_join(nor1a) $column_x(ph1a)
span $track(clock) $drain(buf2) $column_x(nor2a)
hwire m1 $track(clock) [expr {$column_x(buf1) - 0.16}] $width 0.23
hwire m1 $track(delay2) [expr {$column_x(pd) - 0.16}] $width 0.23
span $track(delay1) $drain(dl1b) $column_x(nor2b)
span $track(delay2) $drain(dl2b) $column_x(nor1b)
span $track(local) $column_x(dl2b) $drain(dl2a)
span $track(local) $column_x(ph2b) $drain(ph2a)
span $track(local) $drain(ph1a) $column_x(ph1b)
span $track(local) $drain(dl1a) $column_x(dl1b)
span $track(local) $column_x(nor1a) $drain(buf1)
span $track(phase) $column_x(dl2a) $drain(ph2b)
span $track(phase) $drain(ph1b) $column_x(dl1a)

# Risers of the phase outputs
foreach net {phase2_late phase2 phase2_b phase1_b phase1 phase1_late} {
    via2 $riser($net) $riser_top
}

# POWER-DOWN
# The first inverters of both phase drivers take their supply from a bar under their sources,
# fed on metal2 by xpds at the right end of the generator. xpd1 and xpd2 stand over the VSS
# rail on the drain lines of those inverters, so the two phases see the same extra load.
set left [contact_x ph2a 1]
set right [contact_x ph1a -1]
foreach x [list $left $right] {vwire m1 $x $supply_y $pchannel(ph2a) 0.23}
hwire m1 $supply_y $left $right 0.23
set middle [expr {($left + $right) / 2}]
via1 $middle $supply_y
set supply_x [expr {$column_x(pd) + 1.3}]
set supply_channel [expr {$ppad_y - 0.74}]
put $nor_p xpds $supply_x $supply_channel
pad_area $supply_x $ppad_y 1
vwire m1 [expr {$supply_x + 0.22}] [expr {$vdd_high - 0.1}] $supply_channel 0.23
via1 [expr {$supply_x - 0.22}] $supply_y
hwire m2 $supply_y $middle [expr {$supply_x - 0.22}]

# powerdown to the gate of xpds, and along the top of the VSS rail to xpd1 and xpd2
vwire li $supply_x $ppad_y $track(nor) 0.17
mcon $supply_x $track(nor)
span $track(nor) $drain(pd) $supply_x
set gate_y [expr {$powerdown_nchannel + 0.485}]
foreach {column name} {ph2a xpd2 ph1a xpd1} {
    put $slow_n $name $column_x($column) $powerdown_nchannel
    vwire m1 [expr {2 * $column_x($column) - $drain($column)}] [expr {$vss_high - 0.1}] $powerdown_nchannel 0.23
    via1 $drain($column) $powerdown_nchannel
    vwire m2 $drain($column) $nchannel_y $powerdown_nchannel
}
hwire m1 $gate_y [expr {$column_x(ph2a) - 0.145}] [expr {$drain(pd) + 0.16}] 0.23
via1 $drain(pd) $gate_y
vwire m2 $drain(pd) $nchannel_y $gate_y

# RANGE ROW
# Each range switch is an NMOS under a low-Vt PMOS with their tap sides aligned on the left.
# The NMOS contacts are too close for two via pads side by side, so they are staggered.
set range_nchannel [expr {$range_npad_y - 0.695}]
set range_pchannel [expr {$range_ppad_y + 1.16}]
set slow_nchannel [expr {$range_npad_y - 0.485}]
set slow_pchannel [expr {$range_ppad_y + 0.53}]
foreach {x nname pname} [list $range1_x xbn1 xbp1 $range2_x xbn2 xbp2] {
    put $range_n $nname $x $range_nchannel
    put $range_p $pname [expr {$x + 0.1}] $range_pchannel
    vwire m1 $x $range_npad_y $slowb_track_y 0.23
    vwire m1 [expr {$x + 0.1}] $range_ppad_y $slow_track_y 0.23
    via1 [expr {$x - 0.22}] [expr {$range_nchannel - 0.25}]
    via1 [expr {$x + 0.22}] [expr {$range_nchannel + 0.25}]
    via1 [expr {$x - 0.22}] $range_pchannel
    via1 [expr {$x + 0.42}] $range_pchannel
    vwire m2 [expr {$x + 0.22}] [expr {$range_nchannel + 0.25}] $range_pchannel
    set tap_side($nname) [expr {$x - 0.22}]
    set antialias_side($nname) [expr {$x + 0.42}]
}
hwire m1 $slowb_track_y [expr {$range1_x - 0.115}] [expr {$range2_x + 0.115}] 0.23
hwire m1 $slow_track_y [expr {$range1_x - 0.015}] $width 0.23

put $slow_n xslown $slow_x $slow_nchannel
put $slow_p xslowp $slow_x $slow_pchannel
vwire li $slow_x $range_npad_y $range_ppad_y 0.17
pad_area $slow_x $range_npad_y 1
pad_area $slow_x $range_ppad_y -1
mcon $slow_x $slow_track_y
set x [expr {$slow_x + 0.22}]
via1 $x $slow_nchannel
via1 $x $slow_pchannel
vwire m2 $x $slow_nchannel $slow_pchannel
via1 $x $slowb_track_y
vwire m1 [expr {$slow_x - 0.22}] [expr {$vss_high - 0.1}] $slow_nchannel 0.23
vwire m1 [expr {$slow_x - 0.22}] $slow_pchannel [expr {$range_vdd_low + 0.1}] 0.23

rect nwell [expr {$rail_left + 0.4}] $range_well_bottom $rail_right $range_well_top
rect m1 $rail_left $range_vdd_low $rail_right $range_vdd_high
tap nsubdiff [expr {$rail_left + 0.8}] [expr {$range_vdd_low + 0.15}] [expr {$rail_right - 0.5}] [expr {$range_vdd_high - 0.15}]
via1 $vdd_strap_x [expr {($vdd_low + $vdd_high) / 2}]
via1 $vdd_strap_x [expr {($range_vdd_low + $range_vdd_high) / 2}]
vwire m2 $vdd_strap_x [expr {($vdd_low + $vdd_high) / 2}] [expr {($range_vdd_low + $range_vdd_high) / 2}] 0.3

# ANTI-ALIAS CAPACITORS
# Two 1 pF units stacked in each cell, top plates joined by the generator. Both cells are
# mirrored, and their bottom plates merge with the array's sheet through one metal3 fill.
place $section_c xca1 $cap_x(1) $cap_y h
place $section_c xca2 $cap_x(2) $cap_y h
rect m3 0.8 0.2 $sheet_left [expr {$cap_top - 0.3}]

# SNAKES
# Both terminals of a snake are at its foot. Neighbours are joined in li, except where a tap,
# antialias1 or the input is taken off in metal.
set snake_names {xra1a xra1b xra1c xra1d xra2a xra2b xra2c xra2d}
for {set index 0} {$index < 8} {incr index} {
    set x [expr {$snake_x0 + $index * $snake_pitch}]
    place $snake [lindex $snake_names $index] $x [expr {$snake_bottom + 8.025}]
    set left_end($index) [expr {$x - $snake_half + 0.175}]
    set right_end($index) [expr {$x + $snake_half - 0.175}]
}
for {set index 0} {$index < 7} {incr index} {
    rect li $right_end($index) [expr {$terminal_y - 0.3}] $left_end([expr {$index + 1}]) [expr {$terminal_y + 0.3}]
    set junction($index) [expr {($right_end($index) + $left_end([expr {$index + 1}])) / 2}]
}

# IN
mcon $left_end(0) $terminal_y
hwire m1 $terminal_y 0 $left_end(0) 0.3

# tap1 and tap2 on metal2 to the tap sides of the range switches
foreach {index switch} {0 xbn1 4 xbn2} {
    set x $junction($index)
    mcon $x $terminal_y
    via1 $x $terminal_y
    vwire m2 $x $tap_track_y $terminal_y
    hwire m2 $tap_track_y $x $tap_side($switch)
    vwire m2 $tap_side($switch) [expr {$range_nchannel - 0.25}] $tap_track_y
}

# antialias1: to its capacitor on metal4, to range switch 1 on metal3
set x $junction(3)
mcon $x $terminal_y
via1 $x $terminal_y
via2 $x $terminal_y
via3 $x $terminal_y
set tab_x(1) [expr {$cap_x(1) + 0.73}]
set tab_x(2) [expr {$cap_x(2) + 0.73}]
route m4 0.3 [list $x $terminal_y $x $antialias_m4(1) $tab_x(1) $antialias_m4(1) $tab_x(1) [expr {$cap_top - 0.3}]]
route m3 0.3 [list $x $terminal_y $antialias_side(xbn1) $terminal_y $antialias_side(xbn1) $range_pchannel]
via2 $antialias_side(xbn1) $range_pchannel

# antialias2: to its capacitor on metal4, down the right edge to the switches on metal3
set x $right_end(7)
mcon $x $terminal_y
via1 $x $terminal_y
via2 $x $terminal_y
via3 $x $terminal_y
route m4 0.3 [list $x $terminal_y $x $antialias_m4(2) $tab_x(2) $antialias_m4(2) $tab_x(2) [expr {$cap_top - 0.3}]]
route m3 0.3 [list $x $terminal_y $feed_x $terminal_y $feed_x $antialias_track_y]
hwire m2 $range_pchannel $antialias_side(xbn2) $feed_x
via2 $feed_x $range_pchannel

# PORTS
pin VDD metal1 1 $rail_left $vdd_low [expr {$rail_left + 1.0}] $vdd_high
pin VSS metal1 2 1.0 0 2.0 $rail_top
pin IN metal1 3 0 [expr {$terminal_y - 0.15}] 0.6 [expr {$terminal_y + 0.15}]
pin OUT metal4 4 [expr {$width - 0.6}] [expr {$out_y - 0.3}] $width [expr {$out_y + 0.3}]
pin FCLK metal1 5 [expr {$width - 0.6}] [expr {$track(clock) - 0.115}] $width [expr {$track(clock) + 0.115}]
pin SLOW metal1 6 [expr {$width - 0.6}] [expr {$slow_track_y - 0.115}] $width [expr {$slow_track_y + 0.115}]
pin EN metal1 7 [expr {$width - 0.6}] [expr {$track(delay2) - 0.115}] $width [expr {$track(delay2) + 0.115}]

# Inner nets that the benches probe or set by .ic
foreach {name layer x y} [list \
    sample1 metal4 $sample1_x [expr {$sheet_top + 0.2}] \
    sample2 metal4 $sample2_x [expr {$sheet_top + 0.2}] \
    antialias1 metal4 30.0 $antialias_m4(1) \
    antialias2 metal2 90.0 $antialias_track_y \
    phase1 metal3 $riser(phase1) 28.0 \
    phase2 metal3 $riser(phase2) 28.0] {
    box [at $x] [at $y] [at $x] [at $y]
    label $name center $layer
}

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/elmcal_scfilt.gds
quit -noprompt
