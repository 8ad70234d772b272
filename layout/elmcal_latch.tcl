units microns
load elmcal_latch

# FLOOR PLAN
# The axis is x = 0. The left half carries the INP side (stagen, drainn, latchn, winn, state,
# OUTB) and the right half is its mirror image. Rows from the bottom: input stage, VSS rail,
# StrongARM NMOS, crossover channel, StrongARM PMOS, VDD rail, logic PMOS, logic channel,
# logic NMOS, VSS rail, power-down NMOS, enb track, power-down PMOS, VDD rail. The loads stand
# in the outer columns.
set y_stage -3.75
set y_rail_low -2.2
set y_arm_n 0.0
set y_arm_p 3.8
set y_rail_vdd 4.9
set y_logic_p 6.3
set y_logic_n 10.0
set y_rail_high 10.95
set y_enable_n 11.9
set y_enable_track 12.385
set y_enable_pad 12.95
set y_rail_enable 15.15
set y_bottom -5.8
set y_top 15.7
set y_load 3.0
set x_load 11.565
set rail_end 7.5
set well_end 7.7
set x_vss_strap 7.6
set x_vdd_strap 8.1
set x_cap 10.83
set y_cap 2.6

# Channel levels
set y_latch_join 1.7
set y_cross_n 2.3
set y_cross_p 2.8
set y_clock_via 3.3
set track(1) 7.5
set track(2) 8.0
set track(3) 8.5
set track(4) 9.0

# DRAWING HELPERS
# Every helper takes left-half coordinates and draws at x times ::mirror.
set mirror 1

proc at {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$::mirror * $x1}]
    set x2 [expr {$::mirror * $x2}]
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc hwire {layer y x1 x2 {width 0.2}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc mcon {x y} {
    square li $x $y 0.085
    square m1 $x $y 0.145
    square mcon $x $y 0.085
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

# The metal3 is widened to the minimum area, as the via3 landing stands alone.
proc via3 {x y} {
    square m3 $x $y 0.25
    square m4 $x $y 0.2
    square via3 $x $y 0.16
}

# Substrate or well tap along x, contacted to li and metal1
proc tap {kind x1 y1 x2 y2} {
    set contact [dict get {psubdiff psc nsubdiff nsc} $kind]
    rect $kind $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    set middle [expr {($y1 + $y2) / 2.0}]
    rect $contact [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
}

# Gate of a logic column, from the pfet pad (w 0.84) down to the nfet pad (w 0.42) in li.
# The pads' metal1 is widened to the minimum area, as nothing else lands on it.
proc gate {x p n} {
    vwire li $x [expr {$p + 0.655}] [expr {$n - 0.4}] 0.17
    hwire m1 [expr {$p + 0.74}] [expr {$x - 0.21}] [expr {$x + 0.21}] 0.23
    hwire m1 [expr {$n - 0.485}] [expr {$x - 0.21}] [expr {$x + 0.21}] 0.23
}

# Place a device with its channel centre at (x, y); names are {left right}
proc place {cell names x y {orientation ""}} {
    set name [lindex $names [expr {$::mirror > 0 ? 0 : 1}]]
    set x [expr {$::mirror * $x}]
    set y [expr {$y + $::centre($cell)}]
    box [at $x] [at $y] [at $x] [at $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [at $x] [at $y]
    } else {
        getcell $cell $orientation child 0 0 parent [at $x] [at $y]
    }
    identify $name
}

# DEVICES
# Each device is generated once through a throw-away instance, then placed by name. Gate pads
# sit on one side only, so source and drain strips can leave on the other side in metal1.
# The generator centres the bounding box, which moves the channel away from the pad by
# 0.155 um (nfet) or 0.18 um (pfet); place puts the channel centre on the given point.
proc device {generator settings} {
    set parameters [sky130::${generator}_defaults]
    if {[dict exists $parameters guard]} {dict set parameters guard 0}
    foreach {key value} $settings {dict set parameters $key $value}
    box 0 0 0 0
    magic::gencell sky130::$generator prototype {*}$parameters
    set cell [instance list celldef prototype]
    select cell prototype
    delete
    set shift [expr {[string match *pfet* $generator] ? 0.18 : 0.155}]
    set ::centre($cell) 0.0
    if {[dict exists $parameters topc] && ![dict get $parameters topc]} {set ::centre($cell) -$shift}
    if {[dict exists $parameters botc] && ![dict get $parameters botc]} {set ::centre($cell) $shift}
    return $cell
}

set stage_n [device sky130_fd_pr__nfet_01v8 {w 2 l 0.5 topc 0}]
set tail_n [device sky130_fd_pr__nfet_01v8 {w 2 l 2 topc 0}]
set switch_n [device sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 botc 0}]
set pair_n [device sky130_fd_pr__nfet_01v8 {w 2 l 0.3 nf 2 topc 0}]
set regen_n [device sky130_fd_pr__nfet_01v8 {w 1.5 l 0.3 topc 0}]
set regen_p [device sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 topc 0}]
set reset_p [device sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 botc 0}]
set logic_p [device sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 botc 0}]
set clock_p [device sky130_fd_pr__pfet_01v8 {w 0.63 l 0.15 botc 0}]
set buffer_p [device sky130_fd_pr__pfet_01v8 {w 1.68 l 0.15 botc 0}]
set logic_n [device sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 topc 0}]
set buffer_n [device sky130_fd_pr__nfet_01v8 {w 0.84 l 0.15 topc 0}]
set enable_n [device sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 botc 0}]
set enable_p [device sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 topc 0}]
set supply_p [device sky130_fd_pr__pfet_01v8 {w 1.26 l 0.15 topc 0}]

# The snake's length per segment is set so that Magic extracts 100 um in all.
set load_r [device sky130_fd_pr__res_high_po_0p35 {l 14.77 nx 7 snake 1}]
set stage_c [device sky130_fd_pr__cap_mim_m3_1 {w 5 l 5}]

# HALF OF THE CORE
# Strips sit at l/2 + 0.145 either side of the gate, gate pads at w/2 + 0.275 (nfet) or
# w/2 + 0.32 (pfet) above or below the device centre.
proc core_half {} {
    global y_stage y_rail_low y_arm_n y_arm_p y_rail_vdd y_logic_p y_logic_n y_rail_high
    global y_bottom y_latch_join track x_load
    global stage_n tail_n switch_n pair_n regen_n regen_p reset_p logic_p logic_n

    # Input stage
    set y $y_stage
    place $tail_n {xm34 xm35} -2.95 $y
    place $stage_n {xm32 xm33} -0.8 $y
    vwire m1 -4.095 [expr {$y + 1.0}] $y_rail_low 0.23
    hwire m1 $y -1.805 -1.195
    via1 -1.195 [expr {$y - 0.5}]
    rect m1 -3.11 [expr {$y - 1.39}] -2.79 [expr {$y - 1.5}]
    via1 -2.95 [expr {$y - 1.6}]
    vwire m1 -0.8 [expr {$y - 1.16}] $y_bottom 0.23

    # Stage output to the StrongARM gate and out to the load
    set load_end [expr {2.49 - $x_load}]
    via1 -0.405 [expr {$y + 0.5}]
    vwire m2 -0.405 [expr {$y + 0.5}] -1.6
    hwire m2 -1.6 -0.405 $load_end
    vwire m2 $load_end -1.6 -3.3
    via1 $load_end -3.3
    mcon $load_end -3.3

    # Tail switch, half of the schematic's device on each side
    set y $y_arm_n
    place $switch_n {xm5a xm5b} -0.5 $y
    vwire m1 -0.72 [expr {$y - 0.25}] $y_rail_low 0.23

    # Input pair, drains outside, tail in the middle
    place $pair_n {xm7 xm6} -1.9 $y
    rect m1 -2.34 [expr {$y - 1.16}] -1.46 [expr {$y - 1.39}]
    rect m1 -2.06 [expr {$y - 1.39}] -1.74 [expr {$y - 1.6}]
    via1 -1.9 [expr {$y - 1.6}]
    via1 -1.9 $y
    foreach x {-2.49 -1.31} {vwire m1 $x [expr {$y + 1.0}] [expr {$y + 1.39}] 0.23}
    rect m1 -2.605 [expr {$y + 1.16}] -1.195 [expr {$y + 1.39}]

    # Regeneration nfet
    place $regen_n {xm9 xm8} -3.35 $y
    hwire m1 $y -3.055 -2.49
    rect m1 -3.51 [expr {$y - 0.96}] -3.19 [expr {$y - 1.26}]
    via1 -3.35 [expr {$y - 1.1}]
    vwire m1 -3.645 [expr {$y + 0.75}] $y_latch_join 0.23
    hwire m1 $y_latch_join -3.76 -2.305 0.23

    # StrongARM PMOS: drain reset, latch reset, regeneration pfet
    set y $y_arm_p
    place $reset_p {xm15 xm14} -1.09 $y
    place $reset_p {xm13 xm12} -2.2 $y
    place $regen_p {xm11 xm10} -3.35 $y
    vwire m1 -1.31 [expr {$y_arm_n + 1.39}] [expr {$y - 0.21}] 0.23
    vwire m1 -2.42 $y_latch_join [expr {$y - 0.21}] 0.23
    hwire m1 $y -3.13 -2.42
    vwire m1 -3.57 [expr {$y + 0.42}] $y_rail_vdd 0.23
    foreach x {-0.87 -1.98} {
        via1 $x $y
        vwire m2 $x $y $y_rail_vdd 0.26
        via1 $x $y_rail_vdd
    }

    # Cross-coupled gates of the regeneration pair, one metal2 line from nfet to pfet
    rect m1 -3.51 [expr {$y - 0.58}] -3.19 [expr {$y - 0.9}]
    via1 -3.35 [expr {$y - 0.74}]
    vwire m2 -3.35 [expr {$y_arm_n - 1.1}] [expr {$y - 0.74}]

    # Latch node up to the output inverter, jogging outwards over the VDD rail
    via1 -3.13 $y
    vwire m2 -3.13 $y $y_rail_vdd
    hwire m2 $y_rail_vdd -3.13 -5.0
    vwire m2 -5.0 $y_rail_vdd $track(3)
    via1 -5.0 $track(3)

    # Logic columns: SR half, inverter from the latch node
    set p $y_logic_p
    set n $y_logic_n
    place $logic_p {xm27 xm23} -3.0 $p
    place $logic_n {xm25 xm21} -3.0 $n
    place $logic_p {xm26 xm22} -4.2 $p
    place $logic_n {xm24 xm20} -4.2 $n
    place $logic_p {xm19 xm17} -5.7 $p
    place $logic_n {xm18 xm16} -5.7 $n

    # Sources to the rails
    foreach x {-4.42 -5.92} {vwire m1 $x [expr {$p - 0.42}] $y_rail_vdd 0.23}
    foreach x {-3.22 -3.98 -5.92} {vwire m1 $x [expr {$n + 0.21}] $y_rail_high 0.23}

    # Gates, pfet pad to nfet pad in li
    foreach x {-3.0 -4.2 -5.7} {gate $x $p $n}

    # Stack node and state node
    hwire m1 $p -3.98 -3.22
    via1 -2.78 $p
    via1 -2.78 $n
    vwire m2 -2.78 $p $n 0.26
    via1 -4.42 $n

    # Inverter output to the SR gate, latch node to the inverter gate
    via1 -5.48 $p
    via1 -5.48 $n
    vwire m2 -5.48 $p $n 0.26
    via1 -5.48 $track(4)
    hwire m1 $track(4) -5.48 -4.2
    mcon -4.2 $track(4)
    hwire m1 $track(3) -5.7 -5.0
    mcon -5.7 $track(3)
}

set mirror 1
core_half
set mirror -1
core_half
set mirror 1

# AXIS
# Stage tail, StrongARM tail and clock
hwire m2 [expr {$y_stage - 0.5}] -1.195 1.195
hwire m2 [expr {$y_stage - 1.6}] -2.95 2.95 0.3
vwire m2 0 [expr {$y_stage - 1.6}] $y_bottom 0.3
rect m1 -0.395 -0.16 0.395 0.16
via1 0 $y_arm_n
hwire m2 $y_arm_n -1.9 1.9
rect m1 -0.645 0.41 0.645 0.64
vwire m1 0 0.64 $y_clock_via 0.23
via1 0 $y_clock_via
vwire m2 0 $y_clock_via $y_logic_n
rect m1 -2.345 [expr {$y_arm_p + 0.415}] 2.345 [expr {$y_arm_p + 0.645}]
via1 0 [expr {$y_arm_p + 0.53}]

# Strobe buffer: first inverter left of the axis, clock driver on it
set p $y_logic_p
set n $y_logic_n
place $logic_p {xm2 xm2} -1.6 $p
place $logic_n {xm1 xm1} -1.6 $n
place $clock_p {xm4a xm4a} -0.5 $p
place $clock_p {xm4b xm4b} 0.5 $p
place $logic_n {xm3 xm3} 0 $n
vwire m1 -1.82 [expr {$p - 0.315}] $y_rail_vdd 0.23
foreach x {-1.82 0.22} {vwire m1 $x [expr {$n + 0.21}] $y_rail_high 0.23}
rect m1 -0.395 [expr {$p - 0.16}] 0.395 [expr {$p + 0.16}]
via1 0 $p
via1 -0.22 $n
rect m1 -0.645 [expr {$p + 0.52}] 0.645 [expr {$p + 0.75}]
rect li -0.665 [expr {$p + 0.55}] 0.665 [expr {$p + 0.72}]
vwire li 0 [expr {$p + 0.55}] [expr {$n - 0.4}] 0.17
hwire m1 [expr {$n - 0.485}] -0.21 0.21 0.23
gate -1.6 $p $n
via1 -1.38 $p
via1 -1.38 $n
vwire m2 -1.38 $p $y_top 0.26
via1 -1.38 $track(3)
hwire m1 $track(3) -1.38 0
mcon 0 $track(3)
vwire m2 -2.2 $y_top $track(4)
via1 -2.2 $track(4)
hwire m1 $track(4) -2.2 -1.6
mcon -1.6 $track(4)

# Output buffers, OUTB on the left and the larger OUT buffer on the right
place $logic_p {xm31 xm31} -6.9 $p
place $logic_n {xm30 xm30} -6.9 $n
place $buffer_p {xm29 xm29} 6.9 $p
place $buffer_n {xm28 xm28} 6.9 $n
foreach x {-7.12 7.12} {vwire m1 $x [expr {$p - 0.42}] $y_rail_vdd 0.23}
vwire m1 -7.12 [expr {$n + 0.21}] $y_rail_high 0.23
vwire m1 7.12 [expr {$n + 0.42}] $y_rail_high 0.23
gate -6.9 $p $n
vwire li 6.9 [expr {$p + 1.075}] [expr {$n - 0.61}] 0.17
hwire m1 [expr {$p + 1.16}] 6.69 7.11 0.23
hwire m1 [expr {$n - 0.695}] 6.69 7.11 0.23
foreach x {-6.68 6.68} {
    via1 $x $p
    via1 $x $n
    vwire m2 $x $p $y_top 0.26
}

# POWER-DOWN
# The NMOS stand on the upper VSS rail with their pads on the enb track, the PMOS hang from a
# VDD rail of their own. The clock driver's sources rise to clocksupply on metal2, clear of the
# clock line on the axis.
set n $y_enable_n
set level $y_enable_track
set pad $y_enable_pad
set p_inverter [expr {$pad + 0.53}]
set p_supply [expr {$pad + 0.95}]
place $enable_n {xm38 xm38} -4.5 $n
place $enable_n {xm40 xm40} -3.0 $n
place $enable_n {xm37 xm37} -0.22 $n
place $enable_p {xm39 xm39} -4.5 $p_inverter
place $supply_p {xm36a xm36a} -0.5 $p_supply
place $supply_p {xm36b xm36b} 0.5 $p_supply
foreach x {-4.72 -3.22 -0.44} {vwire m1 $x $y_rail_high $n 0.23}
vwire m1 -4.72 $p_inverter $y_rail_enable 0.23
foreach x {-0.28 0.28} {vwire m1 $x $p_supply $y_rail_enable 0.23}

# Clock and state down to their NMOS
vwire m2 0 $y_logic_n $n
via1 0 $n
vwire m2 -2.78 $y_logic_n $n 0.26
via1 -2.78 $n

# clocksupply
foreach x {-0.72 0.72} {
    via1 $x $p
    vwire m2 $x $p $p_supply
    via1 $x $p_supply
}
hwire m2 $p_supply -0.72 0.72

# EN inverter, its output jogging onto the enb track
vwire li -4.5 $level $pad 0.17
hwire m1 $pad -4.71 -4.29 0.23
via1 -4.28 $n
via1 -4.28 $p_inverter
vwire m2 -4.28 $n $p_inverter 0.26
hwire m2 $level -4.28 -3.8
via1 -3.8 $level
hwire m1 $level -5.2 -4.5 0.23
via1 -5.2 $level
vwire m2 -5.2 $level $y_top 0.26

# enb track over the NMOS pads, up to the pads of the supply switch
hwire m1 $level -3.8 0 0.23
vwire m1 0 $level $pad 0.23
rect m1 -0.645 [expr {$pad - 0.115}] 0.645 [expr {$pad + 0.115}]

# CROSSOVERS
# Each cross-coupled pair uses two parallel tracks of equal length, so the two nets differ
# only by one track pitch in their taps.
hwire m2 $y_cross_n -2.42 3.35
via1 -2.42 $y_cross_n
hwire m2 $y_cross_p -3.35 2.42
via1 2.42 $y_cross_p

# SR state track on level 1, its complement on level 2
hwire m1 $track(1) -6.9 3.0
foreach x {-4.42 -2.78} {via1 $x $track(1)}
vwire m2 -4.42 $y_logic_n $track(1)
foreach x {-6.9 3.0} {mcon $x $track(1)}
hwire m1 $track(2) -3.0 6.9
foreach x {4.42 2.78} {via1 $x $track(2)}
vwire m2 4.42 $y_logic_n $track(2)
foreach x {-3.0 6.9} {mcon $x $track(2)}

# RAILS AND WELL
rect nwell [expr {-$well_end}] 2.9 $well_end 7.9
rect nwell [expr {-$well_end}] 12.6 $well_end 15.6
foreach y [list $y_rail_vdd $y_rail_enable] {
    tap nsubdiff [expr {-$rail_end}] [expr {$y - 0.25}] $rail_end [expr {$y + 0.25}]
    hwire m1 $y [expr {-$x_vdd_strap - 0.16}] [expr {$x_vdd_strap + 0.16}] 0.5
}
foreach y [list $y_rail_low $y_rail_high] {
    tap psubdiff [expr {-$rail_end}] [expr {$y - 0.25}] $rail_end [expr {$y + 0.25}]
    hwire m1 $y [expr {-$x_vss_strap - 0.16}] [expr {$x_vss_strap + 0.16}] 0.5
}

# LOADS
# The snake ends at opposite corners, so the left copy is flipped to keep its stage end on
# the inner side. The supply end is reached over the top of the load.
place $load_r {xr2 xr2} [expr {-$x_load}] $y_load h
place $load_r {xr1 xr1} $x_load $y_load
set top_end [expr {$x_load + 2.49}]
foreach side {-1 1} {
    set mirror $side

    # Ground strap between the VSS rails
    foreach y [list $y_rail_low $y_rail_high] {
        via1 [expr {-$x_vss_strap}] $y
        via2 [expr {-$x_vss_strap}] $y
    }
    vwire m3 [expr {-$x_vss_strap}] $y_rail_low $y_rail_high 0.4

    # Supply to the far end of the load and to the power-down rail
    via1 [expr {-$x_vdd_strap}] $y_rail_vdd
    via1 [expr {-$x_vdd_strap}] $y_rail_enable
    vwire m2 [expr {-$x_vdd_strap}] $y_rail_vdd $y_rail_enable
    hwire m2 9.3 [expr {-$x_vdd_strap}] [expr {-$top_end}]
    via1 [expr {-$top_end}] 9.3
    mcon [expr {-$top_end}] 9.3
}
set mirror 1

# STAGE CAPACITORS
# The capacitors stand over the loads, where only the VSS plate faces the resistor bodies and
# the plate laps the ground strap. The right copy is flipped to keep its contact strip inside.
place $stage_c {xc2 xc2} [expr {-$x_cap}] $y_cap
place $stage_c {xc1 xc1} $x_cap $y_cap h
set stage_end [expr {$x_load - 2.49}]
foreach side {-1 1} {
    set mirror $side

    # Top plate down to the stage output
    via2 [expr {-$stage_end}] -1.6
    via3 [expr {-$stage_end}] -1.6
    rect m4 [expr {-$stage_end + 0.2}] -1.8 [expr {-$stage_end - 0.58}] [expr {$y_cap - 2.0}]
}
set mirror 1

# PORTS
proc pin {name layer index x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    label $name center $layer
    port make $index
}
pin VDD metal1 1 -7.0 [expr {$y_rail_vdd - 0.25}] -6.5 [expr {$y_rail_vdd + 0.25}]
pin VSS metal1 2 -7.0 [expr {$y_rail_high - 0.25}] -6.5 [expr {$y_rail_high + 0.25}]
pin INP metal1 3 -0.915 $y_bottom -0.685 [expr {$y_bottom + 0.3}]
pin INN metal1 4 0.685 $y_bottom 0.915 [expr {$y_bottom + 0.3}]
pin STROBE metal2 5 -2.3 [expr {$y_top - 0.3}] -2.1 $y_top
pin OUT metal2 6 6.55 [expr {$y_top - 0.3}] 6.81 $y_top
pin OUTB metal2 7 -6.81 [expr {$y_top - 0.3}] -6.55 $y_top
pin STROBEB metal2 8 -1.51 [expr {$y_top - 0.3}] -1.25 $y_top
pin IPRE metal2 9 -0.15 $y_bottom 0.15 [expr {$y_bottom + 0.3}]
pin EN metal2 10 -5.33 [expr {$y_top - 0.3}] -5.07 $y_top

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/elmcal_latch.gds
quit -noprompt
