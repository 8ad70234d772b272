units microns
source layout/draw.tcl
load elmcal_bias

# FLOOR PLAN
# From the bottom: a VSS rail, the degeneration strips, a second VSS rail, the NMOS core row
# with the cascode diode and the bias leg on its right, then the PMOS well with the cascode
# row, the unit row and the VDD rail. The bias column and the filter capacitor follow the
# units. The start-up leg is kept together at the right end, the sense pair and the kick pair
# under the pull-up pair, because every femtofarad on kick delays the start from zero current.
# The power-down pull-downs stand right of the kick pair, and the three EN-gated PMOS devices
# and the ENB inverter fill the right end.
set width 78.4
set rail_low_top 0.8
set rail_mid_bottom 8.4
set rail_mid_top 9.4
set strip_bottom_y 1.5
set strip_pitch 1.2
set resistor_x [expr {$width / 2}]

set core_y 14.7
set core_x0 3.5
set core_pitch 2.0
set degen_y 11.0
set ndrain_y 16.0
set ngate_bus_y1 19.86
set ngate_bus_y2 20.26

set cascode_y 23.2
set unit_y 28.2
set unit_x0 3.5
set unit_pitch 5.2
set cascode_offset 2.79
set pcas_bus_y 20.85
set track(IPRE) 21.7
set track(IDAC) 22.3
set track(pgate) 22.9
set track(ncas) 23.5
set pgate_bus_y1 30.405
set pgate_bus_y2 30.8
set pgate_landing_y 30.6
set vdd_rail_bottom 31.1
set vdd_rail_top 31.9
set via_vdd_y 31.5
set well_bottom 20.5
set well_top 32.1

set sense_x 57.0
set kick_x 60.5
set kick_cas_x 62.5
set kick_row_y 17.5
set kick_join_y 18.15
set kick_pgate_x [expr {$kick_x - 0.645}]
set kick_pcas_x [expr {$kick_cas_x + 0.645}]

# DEVICES

set core_unit [transistor sky130_fd_pr__nfet_01v8 {w 10 l 1 botc 0}]
set sense_pair [transistor sky130_fd_pr__nfet_01v8 {w 10 l 1 nf 2 botc 0}]
set core_dummy [transistor sky130_fd_pr__nfet_01v8 {w 10 l 1 topc 0}]
set cas_diode_n [transistor sky130_fd_pr__nfet_01v8_lvt {w 4 l 1 topc 0}]
set cas_n [transistor sky130_fd_pr__nfet_01v8_lvt {w 2 l 1 topc 0}]
set bias_n [transistor sky130_fd_pr__nfet_01v8 {w 5 l 1 botc 0}]
set kick_n [transistor sky130_fd_pr__nfet_01v8 {w 0.42 l 1 botc 0}]
set mirror_unit [transistor sky130_fd_pr__pfet_01v8_lvt {w 4 l 4 botc 0}]
set cascode_p [transistor sky130_fd_pr__pfet_01v8_lvt {w 4 l 1 topc 0}]
set bias_p [transistor sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 8 topc 0}]
set pull_high [transistor sky130_fd_pr__pfet_01v8 {w 0.42 l 10 topc 0}]
set pull_low [transistor sky130_fd_pr__pfet_01v8 {w 0.42 l 10 botc 0}]
set off_n [transistor sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 botc 0}]
set off_p [transistor sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 topc 0}]
set inverter_p [transistor sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 topc 0}]
set segment [device sky130_fd_pr__res_high_po_0p69 {l 70.25}]
set filter_c [device sky130_fd_pr__cap_mim_m3_1 {w 8 l 8}]

# VSS RAILS
tap psubdiff 0.3 0.15 [expr {$width - 0.3}] 0.65
rect m1 0 0 $width $rail_low_top
tap psubdiff 0.3 8.5 [expr {$width - 0.3}] 9.0
rect m1 0 $rail_mid_bottom $width $rail_mid_top
rect m1 0 0 0.8 $rail_mid_top
rect m1 [expr {$width - 0.8}] 0 $width $rail_mid_top

# DEGENERATION
# Six strips from the bottom: a dummy, segment 4 (deg3 to VSS) up to segment 1 (degen to deg1),
# and a dummy. Heads of neighbouring segments are joined on alternate sides.
set head_inner [expr {35.125 - 0.055}]
set head_outer [expr {35.125 + 2.05}]
proc strip_y {index} {
    return [expr {$::strip_bottom_y + $index * $::strip_pitch}]
}
proc head {side} {
    set sign [expr {$side eq "L" ? -1 : 1}]
    return [list [expr {$::resistor_x + $sign * $::head_inner}] [expr {$::resistor_x + $sign * $::head_outer}]]
}
set names {xrdummy0 xr_deg3 xr_deg2 xr_deg1 xr_deg0 xrdummy5}
for {set index 0} {$index < 6} {incr index} {
    place $segment [lindex $names $index] $resistor_x [strip_y $index] 90
}
proc head_join {side lower upper} {
    lassign [head $side] x1 x2
    rect m1 $x1 [strip_y $lower] $x2 [strip_y $upper]
}
head_join L 0 1
head_join R 1 2
head_join L 2 3
head_join R 3 4
foreach side {L R} {
    lassign [head $side] x1 x2
    rect m1 $x1 [expr {$rail_low_top - 0.1}] $x2 [strip_y 0]
    rect m1 $x1 [strip_y 5] $x2 [expr {$rail_mid_bottom + 0.1}]
}

# Segment 1's free head up to the degen track
set degen_x 3.0
via1 $degen_x [strip_y 4]
vwire m2 $degen_x [strip_y 4] $degen_y

# NMOS CORE ROW
# D W W W W N W W W W D: the diode (N) in the middle, four wide units (W) either side and a
# dummy (D) at each end. Left of the diode the sources are on the left, right of it on the
# right. The dummies have their gate pads below, on the VSS rail.
set plan {D W W W W N W W W W D}
set wide 0
set dummy 0
set strip_bottom [expr {$core_y - 5.0}]
set strip_top [expr {$core_y + 5.0}]
for {set slot 0} {$slot < 11} {incr slot} {
    set x [expr {$core_x0 + $slot * $core_pitch}]
    set kind [lindex $plan $slot]
    set side [expr {$slot < 5 ? -1 : 1}]
    set source [expr {$x + $side * 0.645}]
    set drain [expr {$x - $side * 0.645}]
    switch -- $kind {
        D {
            put $core_dummy xmndummy$dummy $x $core_y
            incr dummy
            rect m1 [expr {$x - 0.76}] [expr {$rail_mid_top - 0.1}] [expr {$x + 0.76}] [expr {$strip_bottom + 0.1}]
        }
        W {
            put $core_unit xmn_wide$wide $x $core_y
            incr wide
            via1 $source $degen_y
            via1 $drain $ndrain_y
        }
        N {
            put $core_unit xmn_diode $x $core_y
            vwire m1 $source [expr {$rail_mid_top - 0.1}] [expr {$strip_bottom + 0.1}] 0.23
            vwire m1 $drain [expr {$strip_top - 0.1}] $ngate_bus_y2 0.23
        }
    }
}
hwire m2 $degen_y $degen_x [expr {$core_x0 + 9 * $core_pitch + 0.645}]

# NMOS BIAS LEG
# The cascode diode and the cascode share one gate line below them, and the bias device hangs
# from the ngate bus.
set cas_diode_x 31.0
set cas_x 33.0
set bias_x 36.0
set leg_y 18.5
set pgate_leg_y 16.5

put $cas_diode_n xmn_casdiode $cas_diode_x 17.0
put $cas_n xmn_cas $cas_x 16.0
put $bias_n xmn_bias $bias_x 17.2

# ngate bus over the gate pads
hwire m1 [expr {($ngate_bus_y1 + $ngate_bus_y2) / 2}] [expr {$core_x0 + $core_pitch - 0.48}] [expr {$sense_x + 1.1}] [expr {$ngate_bus_y2 - $ngate_bus_y1}]
vwire m1 [expr {$cas_diode_x - 0.645}] 18.9 $ngate_bus_y2 0.23

# Cascode diode drain to the shared gate line
rect m1 [expr {$cas_diode_x + 0.3}] 14.61 [expr {$cas_diode_x + 0.76}] 15.1
rect m1 [expr {$cas_diode_x + 0.3}] 14.61 [expr {$cas_x + 0.48}] 14.84
set ncas_x [expr {$cas_diode_x + 0.645}]
via1 $ncas_x $leg_y
via2 $ncas_x $leg_y

# Cascode to ndrain and pgate
via1 [expr {$cas_x - 0.645}] $ndrain_y
hwire m2 $ndrain_y [expr {$core_x0 + $core_pitch + 0.645}] [expr {$cas_x - 0.645}]
set pgate_x 37.855
via1 [expr {$cas_x + 0.645}] $pgate_leg_y
hwire m2 $pgate_leg_y [expr {$cas_x + 0.645}] $pgate_x
via2 $pgate_x $pgate_leg_y

# Bias device to VSS and pcas
set pcas_x 41.145
vwire m1 [expr {$bias_x - 0.645}] [expr {$rail_mid_top - 0.1}] 14.8 0.23
via1 [expr {$bias_x + 0.645}] $leg_y
hwire m2 $leg_y [expr {$bias_x + 0.645}] $pcas_x
via2 $pcas_x $leg_y

# RISERS
vwire m3 $ncas_x $leg_y $track(ncas) 0.3
vwire m3 $pgate_x $pgate_leg_y [expr {$pgate_landing_y + 0.15}] 0.3
vwire m3 $pcas_x $leg_y $pcas_bus_y 0.3

# PMOS WELL AND VDD RAIL
rect nwell 0.6 $well_bottom [expr {$width - 0.6}] $well_top
tap nsubdiff 0.9 31.25 [expr {$width - 0.9}] 31.75
rect m1 0 $vdd_rail_bottom $width $vdd_rail_top

# MIRROR UNITS AND CASCODES
# D P A X C A P D: the diode (X) and core (C) units in the middle, the IDAC units (A) and the
# IPRE units (P) around them, a dummy at each end. Each unit's drain runs straight down into
# the source of its cascode. Units have their gate pads above on the pgate bus, cascodes below
# on the pcas bus.
set plan {D P A X C A P D}
set names {{} pre0 dac0 diode core dac1 pre1 {}}
set outputs {{} IPRE IDAC pgate ncas IDAC IPRE {}}
for {set column 0} {$column < 8} {incr column} {
    set x [expr {$unit_x0 + $column * $unit_pitch}]
    set name [lindex $names $column]
    if {$name eq ""} {
        put $mirror_unit xmpdummy$column $x $unit_y
        rect m1 [expr {$x - 2.26}] [expr {$unit_y + 1.9}] [expr {$x + 2.26}] [expr {$vdd_rail_bottom + 0.1}]
        continue
    }
    put $mirror_unit xmp_$name $x $unit_y
    set source [expr {$x - 2.145}]
    via1 $source [expr {$unit_y + 1.4}]
    vwire m2 $source [expr {$unit_y + 1.4}] $via_vdd_y
    via1 $source $via_vdd_y

    set cascode [expr {$x + $cascode_offset}]
    put $cascode_p xmq_$name $cascode $cascode_y
    vwire m1 [expr {$x + 2.145}] [expr {$cascode_y + 1.9}] [expr {$unit_y - 1.9}] 0.23
    via1 [expr {$cascode + 0.645}] $track([lindex $outputs $column])
}
set first_unit [expr {$unit_x0 + $unit_pitch}]
set last_unit [expr {$unit_x0 + 6 * $unit_pitch}]
rect m1 [expr {$first_unit - 1.98}] $pgate_bus_y1 [expr {$last_unit + 1.98}] $pgate_bus_y2

# Output tracks
proc cascode_drain {column} {
    return [expr {$::unit_x0 + $column * $::unit_pitch + $::cascode_offset + 0.645}]
}
hwire m2 $track(IPRE) 0 [cascode_drain 6]
hwire m2 $track(IDAC) 0 [cascode_drain 5]
hwire m2 $track(pgate) [cascode_drain 3] $kick_pgate_x
hwire m2 $track(ncas) [cascode_drain 4] $ncas_x
via2 $pgate_x $track(pgate)
via2 $ncas_x $track(ncas)

# pcas bus under the cascode pads
rect m1 [expr {[cascode_drain 1] - 1.125}] [expr {$pcas_bus_y - 0.15}] [expr {$kick_pcas_x + 0.16}] [expr {$pcas_bus_y + 0.15}]
via2 $pcas_x $pcas_bus_y
via1 $pcas_x $pcas_bus_y

# pgate riser onto the unit gate bus
set pgate_landing_x [expr {$last_unit + 1.3}]
hwire m3 $pgate_landing_y $pgate_landing_x $pgate_x 0.3
via2 $pgate_landing_x $pgate_landing_y
via1 $pgate_landing_x $pgate_landing_y

# BIAS COLUMN
# The cascode bias device sits right of the unit row, its replica cascode below it. The bias
# device's gate pad is carried over to the replica's drain, which is tied to its own pad.
set bias_p_x 47.5
set bias_q_x [expr {$bias_p_x + 4.145 + 0.645}]
put $bias_p xmp_bias $bias_p_x $unit_y
put $cascode_p xmq_bias $bias_q_x $cascode_y
vwire m1 [expr {$bias_p_x - 4.145}] [expr {$unit_y + 0.1}] [expr {$vdd_rail_bottom + 0.1}] 0.23
via1 [expr {$bias_p_x + 4.145}] $unit_y
vwire m2 [expr {$bias_p_x + 4.145}] [expr {$cascode_y + 1.6}] $unit_y
via1 [expr {$bias_p_x + 4.145}] [expr {$cascode_y + 1.6}]
rect m1 [expr {$bias_q_x + 0.3}] [expr {$pcas_bus_y - 0.15}] [expr {$bias_q_x + 0.76}] [expr {$cascode_y - 1.9}]
rect m1 [expr {$bias_p_x + 3.8}] [expr {$unit_y - 0.645}] [expr {$bias_q_x + 0.76}] [expr {$unit_y - 0.415}]
vwire m1 [expr {$bias_q_x + 0.645}] [expr {$cascode_y + 1.9}] [expr {$unit_y - 0.415}] 0.23

# FILTER CAPACITOR
# Over the bias column. The bottom plate (VDD) is tied to the rail by a tab, the top plate
# (pgate) is reached on metal4 from the top of the pgate riser.
set filter_x 47.5
set filter_y 26.3
place $filter_c xc_filter $filter_x $filter_y
rect m3 45.0 [expr {$filter_y + 4.0}] 46.0 [expr {$via_vdd_y + 0.2}]
via2 45.5 $via_vdd_y
via1 45.5 $via_vdd_y
set pgate_m4_y 29.5
via3 $pgate_x $pgate_m4_y
hwire m4 $pgate_m4_y $pgate_x [expr {$filter_x - 4.0}] 0.4

# START-UP LEG
# The sense pair shares its drain (kick) between its two fingers. The kick pair stands to its
# right, and the pull-up pair above it in the well with the lower device's kick end right
# over the shared drain.
set pull_x [expr {$sense_x + 5.145}]
set pull_high_y $unit_y
set pull_low_y 26.6
put $sense_pair xms_sense $sense_x $core_y
put $kick_n xms_kick $kick_x $kick_row_y
put $kick_n xms_kickcas $kick_cas_x $kick_row_y
put $pull_high xms_pull1 $pull_x $pull_high_y
put $pull_low xms_pull0 $pull_x $pull_low_y

# Sense sources to the rail
foreach x [list [expr {$sense_x - 1.29}] [expr {$sense_x + 1.29}]] {
    vwire m1 $x [expr {$rail_mid_top - 0.1}] [expr {$strip_bottom + 0.2}] 0.23
}

# Kick pair sources and gates
rect m1 [expr {$kick_x + 0.53}] [expr {$rail_mid_top - 0.1}] [expr {$kick_cas_x - 0.53}] [expr {$kick_row_y + 0.21}]
rect m1 [expr {$kick_x - 0.48}] [expr {$kick_row_y + 0.37}] [expr {$kick_cas_x + 0.48}] [expr {$kick_row_y + 0.6}]
set kick_gate_x [expr {($kick_x + $kick_cas_x) / 2}]
via1 $kick_gate_x $kick_join_y
via1 $sense_x $kick_join_y
hwire m2 $kick_join_y $sense_x $kick_gate_x
via2 $sense_x $kick_join_y
vwire m3 $sense_x $kick_join_y $pull_low_y 0.3
via2 $sense_x $pull_low_y
via1 $sense_x $pull_low_y

# Pull-up gates to ENB, source to VDD
rect m1 [expr {$pull_x - 4.98}] [expr {$pull_low_y + 0.415}] [expr {$pull_x + 4.98}] [expr {$pull_high_y - 0.415}]
vwire m1 [expr {$pull_x - 5.145}] [expr {$pull_high_y + 0.1}] [expr {$vdd_rail_bottom + 0.1}] 0.23
via1 [expr {$pull_x + 5.145}] $pull_high_y
via1 [expr {$pull_x + 5.145}] $pull_low_y
vwire m2 [expr {$pull_x + 5.145}] $pull_low_y $pull_high_y
set pull_gate_y [expr {($pull_low_y + $pull_high_y) / 2}]
set enb_x [expr {$pull_x + 3.0}]
via1 $enb_x $pull_gate_y

# KICK DRAINS
# The start-up leg's only joins to pgate and pcas
via1 $kick_pgate_x $kick_row_y
via1 $kick_pcas_x $kick_row_y
via2 $kick_pgate_x $kick_row_y
via2 $kick_pcas_x $kick_row_y
vwire m3 $kick_pgate_x $kick_row_y $track(pgate) 0.3
vwire m3 $kick_pcas_x $kick_row_y $pcas_bus_y 0.3
via2 $kick_pgate_x $track(pgate)
via2 $kick_pcas_x $pcas_bus_y
via1 $kick_pcas_x $pcas_bus_y

# POWER DOWN
# The pull-downs on ngate and kick hang from the pull-ups' ENB line. The PMOS devices have their
# gate pads on one EN bar, sources up to the rail and drains down to pgate, pcas and enb.
set off_n_y 15.0
set off_kick_x 64.4
set off_ngate_x 66.0
set off_p_y 29.5
set off_pgate_x 69.5
set off_pcas_x 71.5
set inverter_x 73.5
set inverter_n_y 18.5
set en_bar_y [expr {$off_p_y - 0.53}]
set en_y 24.0

put $off_n xmoff_kick $off_kick_x $off_n_y
put $off_n xmoff_ngate $off_ngate_x $off_n_y
put $off_p xmoff_pgate $off_pgate_x $off_p_y
put $off_p xmoff_pcas $off_pcas_x $off_p_y
put $inverter_p xmen_p $inverter_x [expr {$off_p_y + 0.21}]
put $off_n xmen_n $inverter_x $inverter_n_y

# Sources
foreach {x y} [list [expr {$off_kick_x + 0.22}] $off_n_y [expr {$off_ngate_x - 0.22}] $off_n_y [expr {$inverter_x + 0.22}] $inverter_n_y] {
    vwire m1 $x [expr {$rail_mid_top - 0.1}] $y 0.23
}
foreach x [list $off_pgate_x $off_pcas_x $inverter_x] {
    vwire m1 [expr {$x + 0.22}] $off_p_y [expr {$vdd_rail_bottom + 0.1}] 0.23
}

# ENB down to the pull-down gates and across to the inverter on metal3
rect m1 [expr {$off_kick_x - 0.145}] [expr {$off_n_y + 0.37}] [expr {$off_ngate_x + 0.145}] [expr {$off_n_y + 0.6}]
vwire m2 $enb_x [expr {$off_n_y + 0.485}] $pull_gate_y
via1 $enb_x [expr {$off_n_y + 0.485}]
via2 $enb_x $pull_gate_y
hwire m3 $pull_gate_y $enb_x [expr {$inverter_x - 0.22}] 0.3
via2 [expr {$inverter_x - 0.22}] $pull_gate_y

# Inverter drains on metal2, gates on metal1 from the EN bar
set inverter_drain [expr {$inverter_x - 0.22}]
via1 $inverter_drain $inverter_n_y
via1 $inverter_drain [expr {$off_p_y + 0.21}]
vwire m2 $inverter_drain $inverter_n_y [expr {$off_p_y + 0.21}]
rect m1 [expr {$off_pgate_x - 0.145}] [expr {$en_bar_y - 0.115}] [expr {$inverter_x + 0.145}] [expr {$en_bar_y + 0.115}]
vwire m1 $inverter_x [expr {$inverter_n_y + 0.37}] $en_bar_y 0.29
hwire m1 $en_y $inverter_x $width 0.3

# Kick, ngate, pgate and pcas drains, pgate on metal3 over the ENB line
set drain [expr {$off_kick_x - 0.22}]
rect m1 [expr {$kick_cas_x + 0.4}] [expr {$kick_row_y + 0.37}] [expr {$drain + 0.16}] [expr {$kick_row_y + 0.6}]
via1 $drain $off_n_y
via1 $drain [expr {$kick_row_y + 0.485}]
vwire m2 $drain $off_n_y [expr {$kick_row_y + 0.485}]

set drain [expr {$off_ngate_x + 0.22}]
set ngate_bus_y [expr {($ngate_bus_y1 + $ngate_bus_y2) / 2}]
hwire m1 $ngate_bus_y [expr {$sense_x + 1.0}] [expr {$drain + 0.16}] [expr {$ngate_bus_y2 - $ngate_bus_y1}]
via1 $drain $off_n_y
via1 $drain $ngate_bus_y
vwire m2 $drain $off_n_y $ngate_bus_y

set drain [expr {$off_pgate_x - 0.22}]
hwire m3 $track(pgate) $kick_pgate_x $drain 0.3
via2 $drain $track(pgate)
via1 $drain $off_p_y
vwire m2 $drain $track(pgate) $off_p_y

set drain [expr {$off_pcas_x - 0.22}]
rect m1 [expr {$kick_pcas_x}] [expr {$pcas_bus_y - 0.15}] [expr {$drain + 0.16}] [expr {$pcas_bus_y + 0.15}]
via1 $drain $off_p_y
via1 $drain $pcas_bus_y
vwire m2 $drain $pcas_bus_y $off_p_y

# PORTS
pin VDD metal1 1 1.0 $vdd_rail_bottom 2.0 $vdd_rail_top
pin VSS metal1 2 1.0 0 2.0 $rail_low_top
pin IPRE metal2 3 0 [expr {$track(IPRE) - 0.1}] 0.6 [expr {$track(IPRE) + 0.1}]
pin IDAC metal2 4 0 [expr {$track(IDAC) - 0.1}] 0.6 [expr {$track(IDAC) + 0.1}]
pin EN metal1 5 [expr {$width - 0.6}] [expr {$en_y - 0.15}] $width [expr {$en_y + 0.15}]

# Inner nets that the start-up bench sets by .ic
foreach {name layer x y} [list \
    ngate metal1 20.0 [expr {($ngate_bus_y1 + $ngate_bus_y2) / 2}] \
    ncas metal2 29.0 $track(ncas) \
    kick metal3 $sense_x 22.0 \
    pgate metal2 30.0 $track(pgate) \
    pcas metal1 45.0 $pcas_bus_y] {
    box [at $x] [at $y] [at $x] [at $y]
    label $name center $layer
}

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/elmcal_bias.gds
quit -noprompt
