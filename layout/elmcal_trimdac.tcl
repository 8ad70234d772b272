units microns
load elmcal_trimdac

# ARRAY PLAN
# Rows from top to bottom, three columns each. Digits are bit units, R the reference diodes,
# H and L the upper and lower units of the half unit, a, b and c the hysteresis groups, D a
# dummy. Every bit is point-symmetric about the bit 0 unit in the middle. H faces L, and the
# odd reference unit faces a dummy. The hysteresis rows sit above the DAC's own, so its common
# centroid is kept, and every column holds units of all three groups to keep the channels
# either side of the middle column equally wide. A slot holds the unit's two devices side by
# side, the drain side on the right. The ring columns hold only the device that faces the array.
set plan {
    bca
    cac
    acb
    cbc
    bca
    cac
    acb
    cbc
    bca
    cac
    acb
    cbc
    bca
    DcD
    DRD
    R45
    554
    523
    45R
    2R5
    R45
    554
    533
    45R
    1R5
    R45
    554
    5R3
    L0H
    3D5
    455
    54R
    5R1
    R54
    335
    455
    54R
    5R2
    R54
    325
    455
    54R
    DRD
}

# PITCHES
# Pad and strip offsets further down are those of the kit generator's drawing, measured from
# the slot's lower left for units and from the device origin for inverters and switches. Check
# them when the PDK is updated.
set device_width 20.58
set device_gap 1.11  ;# a tap strip with its spacing
set device_pitch [expr {$device_width + $device_gap}]
set unit_height 1.38
set row_pitch 1.7
set track_pitch 0.6
set rows [expr {[llength $plan] + 2}]
set columns 5
set array_left 2.0
set array_bottom 21.8
set bus_bottom 8.8
set bus_pitch 0.8
set slice_left 2.0
set slice_width 5.0

# DRAWING HELPERS
proc at {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Tap strip contacted to li along its length, and to metal1 unless told otherwise
proc tap {kind x1 y1 x2 y2 {metal 1}} {
    set contact [dict get {psubdiff psc nsubdiff nsc} $kind]
    rect $kind $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        set cut [list [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        set cut [list [expr {$middle - 0.085}] [expr {$y1 + 0.2}] [expr {$middle + 0.085}] [expr {$y2 - 0.2}]]
    }
    rect $contact {*}$cut
    if {$metal} {
        rect m1 $x1 $y1 $x2 $y2
        rect mcon {*}$cut
    }
}

proc place {cell name x y} {
    box [at $x] [at $y] [at $x] [at $y]
    getcell $cell child 0 0 parent [at $x] [at $y]
    identify $name
}

# DEVICES
# Each device is generated once through a throw-away instance, then placed by name.
proc device {generator parameters} {
    box 0 0 0 0
    magic::gencell $generator prototype {*}$parameters
    set cell [instance list celldef prototype]
    select cell prototype
    delete
    return $cell
}

set parameters [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set parameters w 0.5
dict set parameters l 20
dict set parameters guard 0
set unit [device sky130::sky130_fd_pr__nfet_01v8 $parameters]

set parameters [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set parameters w 0.42
dict set parameters l 0.15
dict set parameters guard 0
dict set parameters topc 0
set small_n [device sky130::sky130_fd_pr__nfet_01v8 $parameters]

set parameters [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set parameters w 0.84
dict set parameters l 0.15
dict set parameters guard 0
dict set parameters botc 0
set small_p [device sky130::sky130_fd_pr__pfet_01v8 $parameters]

set parameters [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set parameters w 1
dict set parameters l 0.15
dict set parameters guard 0
dict set parameters topc 0
set wide_n [device sky130::sky130_fd_pr__nfet_01v8 $parameters]

# UNITS OF EACH BIT AND GROUP
# Each bit and hysteresis group gets as many units as the generated netlist gives it, and a
# planned slot beyond that count is drawn as a dummy, so the array always follows
# cells/elmcal_trimdac.py.
set handle [open build/elmcal_trimdac.spice]
set netlist [read $handle]
close $handle
set groups {0 1 2 3 4 5 a b c}
foreach group $groups {
    if {[string is digit $group]} {
        set wanted($group) [regexp -all -line "^xmu${group}_\[0-9\]+a " $netlist]
    } else {
        set wanted($group) [regexp -all -line "^xmy${group}_\[0-9\]+a " $netlist]
    }
    set planned($group) 0
}

# NETS OF EACH SLOT
# Grid row 0 and the last row, and grid columns 0 and 4, are the dummy ring.
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set kind D
        if {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1} {
            set kind [string index [lindex $plan [expr {$rows - 2 - $row}]] [expr {$column - 1}]]
        }
        if {[info exists wanted($kind)]} {
            if {$planned($kind) >= $wanted($kind)} {
                set kind D
            } else {
                incr planned($kind)
            }
        }
        set slot($row,$column) $kind
    }
}
foreach group $groups {
    if {$planned($group) != $wanted($group)} {
        error "$group has $wanted($group) units in the netlist and $planned($group) slots in the plan"
    }
}

proc drain_net {kind} {
    switch -- $kind {
        R {return IDAC}
        H {return steerh}
        L {return halfmid}
        D {return ""}
        a - b - c {return hsteer$kind}
        default {return steer$kind}
    }
}

proc source_net {kind} {
    if {$kind eq "H"} {return halfmid}
    return VSS
}

proc slot_devices {column} {
    global columns
    if {$column == 0 || $column == $columns - 1} {return 1}
    return 2
}

# CHANNELS
# The channel right of grid column c carries the drains of column c and the sources of
# column c + 1 on metal2 tracks, then a VSS track and a substrate tap strip.
set track_order {IDAC steer5 steer4 steer3 steer2 steer1 steer0 steerh hsteera hsteerb hsteerc halfmid}
set column_left(0) $array_left
for {set column 0} {$column < $columns - 1} {incr column} {
    set nets {}
    for {set row 0} {$row < $rows} {incr row} {
        set net [drain_net $slot($row,$column)]
        if {$net ne ""} {lappend nets $net}
        set net [source_net $slot($row,[expr {$column + 1}])]
        if {$net ne "VSS"} {lappend nets $net}
    }
    set tracks($column) {}
    foreach net $track_order {
        if {$net in $nets} {lappend tracks($column) $net}
    }
    set channel_left [expr {$column_left($column) + $device_pitch * [slot_devices $column] - $device_gap}]
    set index 0
    foreach net $tracks($column) {
        incr index
        set track_x($column,$net) [expr {$channel_left + $track_pitch * $index}]
    }
    set track_x($column,VSS) [expr {$channel_left + $track_pitch * ($index + 1)}]
    set column_left([expr {$column + 1}]) [expr {$track_x($column,VSS) + 1.15}]
}
set array_right [expr {$column_left([expr {$columns - 1}]) + $device_width}]
set array_top [expr {$array_bottom + $row_pitch * ($rows - 1) + $unit_height}]

# GUARD RING
set ring_left [expr {$array_left - 1.5}]
set ring_right [expr {$array_right + 1.5}]
set ring_bottom [expr {$array_bottom - 1.2}]
set ring_top [expr {$array_top + 1.2}]
tap psubdiff $ring_left $ring_bottom [expr {$ring_left + 0.5}] $ring_top
tap psubdiff [expr {$ring_right - 0.5}] $ring_bottom $ring_right $ring_top
tap psubdiff $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.5}]
tap psubdiff $ring_left [expr {$ring_top - 0.5}] $ring_right $ring_top

# UNITS
set count(D) 0
set count(R) 0
foreach group $groups {set count($group) 0}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set kind $slot($row,$column)
        set left $column_left($column)
        set bottom [expr {$array_bottom + $row_pitch * $row}]
        set middle [expr {$bottom + 0.69}]
        switch -- $kind {
            D {set name xdummy$count(D)}
            R {set name xmref$count(R)}
            H {set name xmh1}
            L {set name xmh2}
            a - b - c {set name xmy${kind}_$count($kind)}
            default {set name xmu${kind}_$count($kind)}
        }
        if {[info exists count($kind)]} {incr count($kind)}
        set devices [slot_devices $column]
        set right [expr {$left + $device_pitch * ($devices - 1)}]
        if {$devices == 1} {
            place $unit $name [expr {$left + 10.29}] $middle
        } else {
            place $unit ${name}b [expr {$left + 10.29}] $middle
            place $unit ${name}a [expr {$right + 10.29}] $middle
            rect m1 [expr {$left + 20.32}] [expr {$middle - 0.16}] [expr {$right + 0.26}] [expr {$middle + 0.16}]
        }

        # Source pad to its track, or to the ring for the left dummy column
        if {$column == 0} {
            rect m1 [expr {$ring_left + 0.5}] [expr {$middle - 0.16}] [expr {$left + 0.26}] [expr {$middle + 0.16}]
        } else {
            set channel [expr {$column - 1}]
            set net [source_net $kind]
            set x $track_x($channel,$net)
            rect m1 [expr {$x - 0.16}] [expr {$middle - 0.16}] [expr {$left + 0.26}] [expr {$middle + 0.16}]
            via1 $x $middle
            if {$net eq "VSS"} {mcon [expr {$left - 0.555}] $middle}
            lappend track_rows($channel,$net) $middle
        }

        # Dummies have drain, source and gate strapped together on metal1
        if {$kind eq "D"} {
            for {set device 0} {$device < $devices} {incr device} {
                set x [expr {$left + $device_pitch * $device}]
                rect m1 [expr {$x + 0.03}] [expr {$bottom + 0.44}] [expr {$x + 0.45}] [expr {$bottom + 1.33}]
                rect m1 [expr {$x + 20.13}] [expr {$bottom + 0.44}] [expr {$x + 20.55}] [expr {$bottom + 1.33}]
            }
            continue
        }

        # Drain pad to its track
        set net [drain_net $kind]
        set x $track_x($column,$net)
        rect m1 [expr {$right + 20.32}] [expr {$middle - 0.16}] [expr {$x + 0.16}] [expr {$middle + 0.16}]
        via1 $x $middle
        lappend track_rows($column,$net) $middle

        # The two gate lines split here. A reference unit is strapped on metal1 into a diode on
        # IDAC, and every other unit's gates go to the unitgate lines over the column.
        if {$kind eq "R"} {
            rect m1 [expr {$left + 20.2}] [expr {$bottom + 1.1}] [expr {$right + 0.4}] [expr {$bottom + 1.33}]
            rect m1 [expr {$right + 20.13}] [expr {$bottom + 0.44}] [expr {$right + 20.55}] [expr {$bottom + 1.33}]
            continue
        }
        via1 [expr {$left + 10.29}] [expr {$bottom + 1.215}]
        via1 [expr {$right + 10.29}] [expr {$bottom + 1.215}]
        lappend gate_rows($column) [expr {$bottom + 1.215}]
    }
}

# BUS
# One metal3 line for each net below the ring. The gate lines are on top so that they stop
# before the slices' verticals start.
set bus_order {hsteer hcommon hsteera hsteerb hsteerc halfmid steerh steer0 steer1 steer2 steer3 steer4 steer5 IDAC unitgate}
set index 0
foreach net $bus_order {
    set bus_y($net) [expr {$bus_bottom + $bus_pitch * $index}]
    set bus_x($net) {}
    incr index
}

# Channel tracks
for {set channel 0} {$channel < $columns - 1} {incr channel} {
    set x $track_x($channel,VSS)
    rect m2 [expr {$x - 0.2}] [expr {$ring_bottom + 0.25}] [expr {$x + 0.2}] [expr {$ring_top - 0.25}]
    via1 $x [expr {$ring_bottom + 0.25}]
    via1 $x [expr {$ring_top - 0.25}]
    set tap_x [expr {$column_left([expr {$channel + 1}]) - 0.555}]
    tap psubdiff [expr {$tap_x - 0.225}] $ring_bottom [expr {$tap_x + 0.225}] $ring_top 0
    foreach net $tracks($channel) {
        set x $track_x($channel,$net)
        set top [tcl::mathfunc::max {*}$track_rows($channel,$net)]
        rect m2 [expr {$x - 0.15}] [expr {$bus_y($net) - 0.2}] [expr {$x + 0.15}] [expr {$top + 0.16}]
        via2 $x $bus_y($net)
        lappend bus_x($net) $x
    }
}

# Slot taps
# A slot of two 20 um devices is too long for the 15 um latch-up distance from the channel
# taps alone (LU.2), so another strip runs between its devices.
for {set column 1} {$column < $columns - 1} {incr column} {
    set tap_x [expr {$column_left($column) + $device_width + $device_gap / 2.0}]
    tap psubdiff [expr {$tap_x - 0.225}] $ring_bottom [expr {$tap_x + 0.225}] $ring_top 0
}

# Gate lines
for {set column 1} {$column < $columns - 1} {incr column} {
    set top [tcl::mathfunc::max {*}$gate_rows($column)]
    foreach device {0 1} {
        set x [expr {$column_left($column) + $device_pitch * $device + 10.29}]
        rect m2 [expr {$x - 0.15}] [expr {$bus_y(unitgate) - 0.2}] [expr {$x + 0.15}] [expr {$top + 0.16}]
        via2 $x $bus_y(unitgate)
        lappend bus_x(unitgate) $x
    }
}

# SLICES
# One slice per steering pair with its two inverters, bits 0 to 5 then the half unit, and the
# hysteresis pair driven by DEC to the left of bit 0. The left switch takes the first
# inverter's output and the right switch the second's. Further left, clear of the ground
# strap to the ring, are the switches of the hysteresis groups with their dump switches, and
# the hold switch.
set slices_right [expr {$slice_left + 7 * $slice_width}]

# Hysteresis row, right to left: name, gate, left net, right net
set switches {
    xmdumpc hcb hsteerc dump
    xmsyc HC hcommon hsteerc
    xmdumpb hbb hsteerb dump
    xmsyb HB hcommon hsteerb
    xmdumpa hab hsteera dump
    xmsya HA hcommon hsteera
    xmsyen EN hsteer hcommon
    xmdumpen EN VDD dump
}
set row_right [expr {$slice_left - 2.0 - $slice_width - 1.5}]
set row_left [expr {$row_right - 2.0 * ([llength $switches] / 4 - 1)}]
set hysteresis_left [expr {$row_left - 3.5}]
set rail_y(OUTN) 6.65
set rail_y(OUTP) 7.65
set p_y 1.6
set n_y 3.4
set switch_y 5.5
set pad_y [expr {$switch_y + 0.155}]
set gate_y [expr {$switch_y - 0.4}]
set via_y 2.615
set dump_y $rail_y(OUTP)

rect nwell [expr {$hysteresis_left - 0.5}] -0.25 [expr {$slices_right + 0.5}] 2.4
tap nsubdiff [expr {$hysteresis_left - 0.2}] 0.05 [expr {$slices_right + 0.2}] 0.55
tap psubdiff [expr {$hysteresis_left - 0.2}] 4.15 $slices_right 4.65

# An inverter below the switch at x, driving its gate
proc inverter {name x} {
    global small_p small_n p_y n_y via_y gate_y
    place $small_p ${name}p $x $p_y
    place $small_n ${name}n $x $n_y
    rect m1 [expr {$x - 0.335}] 0.3 [expr {$x - 0.105}] 1.2
    rect m1 [expr {$x - 0.335}] 3.6 [expr {$x - 0.105}] 4.4
    rect m1 [expr {$x - 0.07}] 2.1 [expr {$x + 0.07}] 3.1
    rect m1 [expr {$x + 0.105}] 1.2 [expr {$x + 0.7}] 1.6
    rect m1 [expr {$x + 0.5}] 1.2 [expr {$x + 0.7}] 3.7
    rect m1 [expr {$x + 0.105}] 3.4 [expr {$x + 0.7}] 3.7
    via1 [expr {$x + 0.6}] $via_y
    rect m2 [expr {$x + 0.45}] $via_y [expr {$x + 0.75}] $gate_y
    rect m2 [expr {$x - 0.15}] [expr {$gate_y - 0.15}] [expr {$x + 0.75}] [expr {$gate_y + 0.15}]
    via1 $x $gate_y
}

foreach slice {0 1 2 3 4 5 6 -1} {
    set x0 [expr {$slice_left + $slice_width * $slice}]
    if {$slice < 0} {set x0 [expr {$x0 - 2.0}]}
    set first [expr {$x0 + 1.5}]
    set second [expr {$x0 + 3.5}]
    if {$slice < 0} {
        set names {xminvda xminvdb xmsyp xmsyn}
        set outputs {OUTP OUTN}
        set steer hsteer
        set input DEC
    } elseif {$slice < 6} {
        set names [list xminva${slice} xminvb${slice} xmsn${slice} xmsp${slice}]
        set outputs {OUTN OUTP}
        set steer steer$slice
        set input T$slice
    } else {
        set names {xminvca xminvcb xmshp xmshn}
        set outputs {OUTP OUTN}
        set steer steerh
        set input CAL
    }
    lassign $names inverter_a inverter_b switch_left switch_right
    place $small_n $switch_left $first $switch_y
    place $small_n $switch_right $second $switch_y

    # Inverters
    inverter $inverter_a $first
    inverter $inverter_b $second
    rect m1 [expr {$first + 0.5}] [expr {$via_y - 0.1}] [expr {$second + 0.07}] [expr {$via_y + 0.1}]
    via1 $first $via_y
    rect m2 [expr {$first - 0.15}] -0.6 [expr {$first + 0.15}] $via_y
    set input_x($input) $first

    # Steering pair
    rect m1 [expr {$first + 0.105}] [expr {$pad_y - 0.15}] [expr {$second - 0.105}] [expr {$pad_y + 0.15}]
    via1 [expr {$x0 + 2.5}] $pad_y
    rect m2 [expr {$x0 + 2.35}] $pad_y [expr {$x0 + 2.65}] $bus_y($steer)
    via2 [expr {$x0 + 2.5}] $bus_y($steer)
    lappend bus_x($steer) [expr {$x0 + 2.5}]
    rect m1 [expr {$first - 0.66}] [expr {$pad_y - 0.16}] [expr {$first - 0.105}] [expr {$pad_y + 0.16}]
    rect m1 [expr {$second + 0.105}] [expr {$pad_y - 0.16}] [expr {$second + 0.66}] [expr {$pad_y + 0.16}]
    foreach x [list [expr {$first - 0.5}] [expr {$second + 0.5}]] output $outputs {
        via1 $x $pad_y
        rect m2 [expr {$x - 0.15}] $pad_y [expr {$x + 0.15}] $rail_y($output)
        via2 $x $rail_y($output)
    }
}

# HYSTERESIS SWITCHES
# One row at a 2 um pitch, where neighbours on the same net share a pad. The group and EN
# switches take their gates straight from the ports, and xmdumpen takes EN from xmsyen beside
# it. Each dump switch has its inverter below it, fed from the port of the group switch on its
# left. The dump node is joined on metal3 in line with OUTP, left of the rails.
proc drop {x net} {
    global bus_y bus_x pad_y dump_y dump_x
    via1 $x $pad_y
    switch -- $net {
        VDD {
            rect m2 [expr {$x - 0.15}] 0.3 [expr {$x + 0.15}] $pad_y
            via1 $x 0.3
        }
        dump {
            rect m2 [expr {$x - 0.15}] $pad_y [expr {$x + 0.15}] $dump_y
            via2 $x $dump_y
            lappend dump_x $x
        }
        default {
            rect m2 [expr {$x - 0.15}] $pad_y [expr {$x + 0.15}] $bus_y($net)
            via2 $x $bus_y($net)
            lappend bus_x($net) $x
        }
    }
}

set index 0
foreach {name gate left right} $switches {
    set x [expr {$row_right - 2.0 * $index}]
    place $small_n $name $x $switch_y

    # Pads
    if {$right ne [lindex $switches [expr {4 * $index - 2}]]} {
        rect m1 [expr {$x + 0.105}] [expr {$pad_y - 0.16}] [expr {$x + 0.66}] [expr {$pad_y + 0.16}]
        drop [expr {$x + 0.5}] $right
    }
    if {$left eq [lindex $switches [expr {4 * $index + 7}]]} {
        rect m1 [expr {$x - 1.895}] [expr {$pad_y - 0.15}] [expr {$x - 0.105}] [expr {$pad_y + 0.15}]
        drop [expr {$x - 1.0}] $left
    } else {
        rect m1 [expr {$x - 0.66}] [expr {$pad_y - 0.16}] [expr {$x - 0.105}] [expr {$pad_y + 0.16}]
        drop [expr {$x - 0.5}] $left
    }

    # Gate
    if {[string match h?b $gate]} {
        inverter xminvh[string index $gate 1] $x
        via1 [expr {$x - 2.0}] $via_y
        rect m1 [expr {$x - 2.0}] [expr {$via_y - 0.1}] [expr {$x + 0.07}] [expr {$via_y + 0.1}]
    } elseif {[info exists input_x($gate)]} {
        via1 $x $gate_y
        rect m2 [expr {$x - 0.15}] [expr {$gate_y - 0.15}] [expr {$input_x($gate) + 0.15}] [expr {$gate_y + 0.15}]
    } else {
        via1 $x $gate_y
        rect m2 [expr {$x - 0.15}] -0.6 [expr {$x + 0.15}] $gate_y
        set input_x($gate) $x
    }
    incr index
}
rect m3 [expr {[tcl::mathfunc::min {*}$dump_x] - 0.2}] [expr {$dump_y - 0.2}] [expr {[tcl::mathfunc::max {*}$dump_x] + 0.2}] [expr {$dump_y + 0.2}]

# Hold switch
# The wider device is set 0.3 um higher than the others so that its gate contact clears the
# substrate tap below it, and its pads still cover the pad row.
set x0 $hysteresis_left
set first [expr {$x0 + 1.5}]
set channel_y [expr {$pad_y + 0.3}]
set wide_gate_y [expr {$channel_y - 0.845}]
place $wide_n xmhold $first [expr {$channel_y - 0.155}]
rect m1 [expr {$first + 0.105}] [expr {$pad_y - 0.15}] [expr {$x0 + 2.66}] [expr {$pad_y + 0.15}]
rect m1 [expr {$first - 0.66}] [expr {$pad_y - 0.16}] [expr {$first - 0.105}] [expr {$pad_y + 0.16}]
drop [expr {$first - 0.5}] IDAC
drop [expr {$x0 + 2.5}] unitgate
via1 $first $wide_gate_y
rect m2 [expr {$first - 0.15}] -0.2 [expr {$first + 0.15}] $wide_gate_y
via2 $first 0.0
via2 $input_x(EN) 0.0
rect m3 [expr {$first - 0.2}] -0.2 [expr {$input_x(EN) + 0.2}] 0.2

# RAILS
# IDAC and the outputs are taken to the left edge for the level above
foreach net {OUTN OUTP} {
    rect m3 [expr {$slice_left - 2.0 - $slice_width + 0.5}] [expr {$rail_y($net) - 0.25}] [expr {$slices_right - 0.5}] [expr {$rail_y($net) + 0.25}]
}
lappend bus_x(IDAC) [expr {$ring_left + 0.2}]
foreach net $bus_order {
    set xs $bus_x($net)
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$bus_y($net) - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$bus_y($net) + 0.2}]
}

# Slice ground to the guard ring
set x [expr {$ring_left + 0.25}]
rect m2 [expr {$x - 0.2}] 4.4 [expr {$x + 0.2}] [expr {$ring_bottom + 0.25}]
via1 $x 4.4
via1 $x [expr {$ring_bottom + 0.25}]

# PORTS
proc pin {name layer index x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    label $name center $layer
    port make $index
}
pin VDD metal1 1 [expr {$slice_left - 0.2}] 0.05 [expr {$slice_left + 0.8}] 0.55
pin VSS metal1 2 $ring_left 4.15 [expr {$ring_left + 1.0}] 4.65
set index 3
foreach input {T0 T1 T2 T3 T4 T5 CAL} {
    set x $input_x($input)
    pin $input metal2 $index [expr {$x - 0.15}] -0.6 [expr {$x + 0.15}] -0.3
    incr index
}
foreach net {OUTP OUTN} {
    pin $net metal3 $index $ring_left [expr {$rail_y($net) - 0.25}] [expr {$ring_left + 1.0}] [expr {$rail_y($net) + 0.25}]
    incr index
}
pin IDAC metal3 12 $ring_left [expr {$bus_y(IDAC) - 0.2}] [expr {$ring_left + 1.0}] [expr {$bus_y(IDAC) + 0.2}]
set index 13
foreach input {EN DEC HA HB HC} {
    set x $input_x($input)
    pin $input metal2 $index [expr {$x - 0.15}] -0.6 [expr {$x + 0.15}] -0.3
    incr index
}

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/elmcal_trimdac.gds
quit -noprompt
