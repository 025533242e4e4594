#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# codemap_tests.tcl    known-answer cases for the code map's error limit
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. tools codemap.tcl]

# ---------------------------------------------------------------- cases
# A peak at code 16. Codes 13 and 19 deliver under 1.1 uA, and their steps
# towards the peak are 4.0 mV and 2.5 mV, so the limit is 2.5 mV from 19.
set peaked {
    {13 0.80 300.0} {14 1.20 304.0} {15 1.60 306.0} {16 1.90 307.0}
    {17 1.70 306.5} {18 1.30 305.0} {19 0.90 302.5}
}
test limit-picks-smaller-step-late {smallest step from a code under the floor, late in the table} -body {
    codemap::limit $peaked 1.1
} -result {2.5 19}

# The same peak mirrored, so the smaller step now comes first.
set mirrored {
    {13 0.90 302.5} {14 1.30 305.0} {15 1.70 306.5} {16 1.90 307.0}
    {17 1.60 306.0} {18 1.20 304.0} {19 0.80 300.0}
}
test limit-picks-smaller-step-early {smallest step from a code under the floor, early in the table} -body {
    codemap::limit $mirrored 1.1
} -result {2.5 13}

test limit-keeps-wrong-sign {a replica that falls towards the better code gives a negative limit} -body {
    codemap::limit {{10 0.5 310.0} {11 1.5 305.0} {12 0.6 300.0}} 1.1
} -result {-5.0 10}

test limit-rejects-garbled-row {a row with a word for a number fails} -body {
    codemap::limit {{10 0.5 310.0} {11 high 305.0}} 1.1
} -returnCodes error -match glob -result {*not a number*}

test limit-rejects-short-row {a row with a missing figure fails} -body {
    codemap::limit {{10 0.5} {11 1.5 305.0}} 1.1
} -returnCodes error -match glob -result {*is not*}

# ---------------------------------------------------------------- step change
# Code 19 moves by 2.0% and code 20 by 0.5% when the step is halved, once
# in each order, so the larger change is picked wherever it stands.
test step-change-worst-first {the larger change on the first code} -body {
    lassign [codemap::step_change {{19 0.918} {20 0.9246}} {{19 0.9} {20 0.92}}] change code
    list [format %.2f $change] $code
} -result {2.00 19}

test step-change-worst-last {the larger change on the last code} -body {
    lassign [codemap::step_change {{19 0.9045} {20 0.9384}} {{19 0.9} {20 0.92}}] change code
    list [format %.2f $change] $code
} -result {2.00 20}

test step-change-common-codes {only codes run at both steps count, and a fall counts as a rise} -body {
    lassign [codemap::step_change {{18 0.5} {19 0.88} {21 0.89}} {{19 0.9} {20 0.92}}] change code
    list [format %.2f $change] $code
} -result {2.22 19}

test step-change-no-common {no code at both steps fails} -body {
    codemap::step_change {{18 0.8}} {{19 0.9}}
} -returnCodes error -match glob -result {*no code was run at both*}

test step-change-garbled {a word for a current fails} -body {
    codemap::step_change {{19 high}} {{19 0.9}}
} -returnCodes error -match glob -result {*not a number*}

test step-figures-missing {a log without the frozen rf amplitude fails} -body {
    set log [makeFile "iout_ua = 0.9\niout_drift_pct = 0.3\nvsense_mv = 172.0\nrf_peak_v = 0.59\n" short.log]
    codemap::step_figures $log
} -returnCodes error -match glob -result {*printed no rf_frozen_v*}

test step-figures-garbled {a figure that is not a number fails} -body {
    set log [makeFile "iout_ua = 0.9\niout_drift_pct = x\nvsense_mv = 172.0\nrf_peak_v = 0.59\nrf_frozen_v = 0.63\n" garbled.log]
    codemap::step_figures $log
} -returnCodes error -match glob -result {*iout_drift_pct is not a number*}

# ---------------------------------------------------------------- run folders
# Folders named as signoff names them, with the code printed as 12.0 and
# the keys in either order, beside a mismatch sample and a neighbouring code.
set runs [makeDirectory codemap_runs]
foreach name {tt_code_12.0_coil_1.0 tt_coil_0.9_code_12 tt_code_12.0_coil_1.0_sample_1
              tt_code_13.0_coil_1.0 slow_cold_code_12.0_coil_1.0} {
    makeDirectory [file join codemap_runs $name]
}

test folder-code-first {a folder named code first, coil second} -body {
    file tail [codemap::run_folder $runs tt 1.0 12]
} -result tt_code_12.0_coil_1.0

test folder-coil-first {a folder named coil first, code second} -body {
    file tail [codemap::run_folder $runs tt 0.9 12]
} -result tt_coil_0.9_code_12

test folder-other-corner {the corner is matched whole} -body {
    file tail [codemap::run_folder $runs slow_cold 1.0 12]
} -result slow_cold_code_12.0_coil_1.0

test folder-missing {a run with no folder fails} -body {
    codemap::run_folder $runs tt 1.1 12
} -returnCodes error -match glob -result {no single run folder*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
