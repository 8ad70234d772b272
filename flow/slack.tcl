foreach name {SLACK_LIBERTY SLACK_ODB SLACK_SDC SLACK_SPEF} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        error "$name does not name a readable file"
    }
}

# DESIGN
read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
# The flow extracts with its nominal RC rules, so both corners share one SPEF.
read_spef $::env(SLACK_SPEF)
set_cmd_units -time ns

# CHECKS
check_setup -verbose
report_parasitic_annotation
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3

# FIGURES
# An unconstrained design reports an infinite slack, which must never pass as a figure.
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no constrained path: worst slack $slack"
    }
}
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
