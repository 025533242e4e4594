#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# flow_tests.tcl    known-answer cases for the flow's figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. tools flow_figures.tcl]

# ---------------------------------------------------------------- worst slack
test worst-slow-first {the slow corner's setup and the fast corner's hold are the worst} -body {
    flow::worst {
        {slow setup_slack_ns = 12.5000}
        {slow hold_slack_ns = 0.8000}
        {fast setup_slack_ns = 40.0000}
        {fast hold_slack_ns = 0.0500}
    } {slow fast}
} -result {setup 12.5000 hold 0.0500}

test worst-fast-first {the same figures with the corners in the other order} -body {
    flow::worst {
        {fast setup_slack_ns = 40.0000}
        {fast hold_slack_ns = 0.0500}
        {slow setup_slack_ns = 12.5000}
        {slow hold_slack_ns = 0.8000}
    } {fast slow}
} -result {setup 12.5000 hold 0.0500}

test worst-negative {a negative slack is kept with its sign} -body {
    flow::worst {
        {slow setup_slack_ns = -0.2500}
        {slow hold_slack_ns = 0.8000}
        {fast setup_slack_ns = 40.0000}
        {fast hold_slack_ns = -0.0100}
    } {slow fast}
} -result {setup -0.2500 hold -0.0100}

test worst-missing-corner {a corner that printed no hold slack fails} -body {
    flow::worst {
        {slow setup_slack_ns = 12.5000}
        {slow hold_slack_ns = 0.8000}
        {fast setup_slack_ns = 40.0000}
    } {slow fast}
} -returnCodes error -match glob -result {flow: no hold slack at the fast corner}

test worst-garbled {a slack that is not a number fails} -body {
    flow::worst {
        {slow setup_slack_ns = INF?}
        {slow hold_slack_ns = 0.8000}
    } {slow}
} -returnCodes error -match glob -result {flow: slack is not a number*}

# ---------------------------------------------------------------- violations
test violations-count {the router's final count is read, not an iteration's} -body {
    flow::violations {{
  "detailedroute__route__drc_errors__iter:0": 119,
  "detailedroute__route__drc_errors__iter:3": 0,
  "detailedroute__route__drc_errors": 3,
  "detailedroute__route__wirelength": 4321
}}
} -result 3

test violations-missing {metrics without the count fail} -body {
    flow::violations {{"detailedroute__route__wirelength": 4321}}
} -returnCodes error -match glob -result {flow: the router's metrics give no violation count}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
