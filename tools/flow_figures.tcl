#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# flow_figures.tcl    worst slack and routing violations of the flow
# ----------------------------------------------------------------------------

namespace eval flow {
    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

# ---------------------------------------------------------------- worst slack
# lines: what slack.tcl printed for every corner. Each corner must give both
# figures, and the worst of each over the corners is returned.
proc flow::worst {lines corners} {
    set figures [dict create]
    foreach line $lines {
        if {[regexp {^(\S+) (setup|hold)_slack_ns = (\S+)$} $line -> corner kind value]} {
            if {![string is double -strict $value]} {
                error "flow: slack is not a number: $line"
            }
            dict set figures $corner $kind $value
        }
    }
    set worst [dict create]
    foreach corner $corners {
        foreach kind {setup hold} {
            if {![dict exists $figures $corner $kind]} {
                error "flow: no $kind slack at the $corner corner"
            }
            set value [dict get $figures $corner $kind]
            if {![dict exists $worst $kind] || $value < [dict get $worst $kind]} {
                dict set worst $kind $value
            }
        }
    }
    return $worst
}

# ---------------------------------------------------------------- violations
# text: the detailed router's metrics, whose last count is the figure.
proc flow::violations {text} {
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $text -> count]} {
        error "flow: the router's metrics give no violation count"
    }
    if {![string is integer -strict $count]} {
        error "flow: violation count is not a whole number: $count"
    }
    return $count
}

# ---------------------------------------------------------------- run
proc flow::main {work} {
    variable corners
    set results [file join $work results ihp-sg13g2 zarect_search base]
    set logs    [file join $work logs ihp-sg13g2 zarect_search base]
    set library [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib]
    set script  [file join [file dirname [info script]] .. flow slack.tcl]

    set lines {}
    foreach {corner liberty} $corners {
        set ::env(FLOW_CORNER) $corner
        set ::env(FLOW_LIB)    [file join $library $liberty]
        set ::env(FLOW_ODB)    [file join $results 6_final.odb]
        set ::env(FLOW_SDC)    [file join $results 6_final.sdc]
        set ::env(FLOW_SPEF)   [file join $results 6_final.spef]
        lappend lines {*}[split [exec openroad -no_init -no_splash -exit $script 2>@1] \n]
    }
    set worst [worst $lines [dict keys $corners]]

    set metrics [file join $logs 5_2_route.json]
    if {![file readable $metrics]} {
        error "flow: no router metrics at $metrics"
    }
    set handle [open $metrics r]
    set count [violations [read $handle]]
    close $handle

    puts [format "setup_slack_ns = %.4f" [dict get $worst setup]]
    puts [format "hold_slack_ns = %.4f" [dict get $worst hold]]
    puts "violations = $count"
}

if {[info exists argv0] && [file tail $argv0] eq "flow_figures.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: flow_figures.tcl WORK_HOME"
        exit 1
    }
    if {[catch {flow::main [lindex $argv 0]} problem]} {
        puts stderr $problem
        exit 1
    }
}
