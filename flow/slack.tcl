# ----------------------------------------------------------------------------
# slack.tcl    worst setup and hold slack at one corner
# ----------------------------------------------------------------------------

# One corner's Liberty a session, so that nothing mixes the corners.
foreach name {FLOW_LIB FLOW_ODB FLOW_SDC FLOW_SPEF FLOW_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "slack.tcl: $name is not set"
        exit 1
    }
}
foreach name {FLOW_LIB FLOW_ODB FLOW_SDC FLOW_SPEF} {
    if {![file readable $::env($name)]} {
        puts "slack.tcl: no file at $::env($name)"
        exit 1
    }
}

read_liberty $::env(FLOW_LIB)
read_db      $::env(FLOW_ODB)
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
puts [format "%s setup_slack_ns = %.4f" $::env(FLOW_CORNER) [sta::time_sta_ui $setup]]
puts [format "%s hold_slack_ns = %.4f"  $::env(FLOW_CORNER) [sta::time_sta_ui $hold]]
