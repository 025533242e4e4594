#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# spice_log_tests.tcl    failed-run cases of the model bench's log reader
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools model_bench.tcl]

set recovered "Warning: singular matrix:  check nodes xdut.xuvlo.div70 and xdut.xuvlo.div60

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Circuit: front end
ngspice cpu: 161.81 s"

# ---------------------------------------------------------------- runs that stand
test clean-log {a log with no failure line gives nothing} -body {
    bench::log_failure "Circuit: front end\nngspice cpu: 12.0 s"
} -result {}

test gmin-recovered {a singular matrix that gmin stepping resolves is not a failure} -body {
    bench::log_failure $recovered
} -result {}

# ---------------------------------------------------------------- runs that fail
test singular-alone {a singular matrix with no completed stepping fails} -body {
    bench::log_failure "Warning: singular matrix:  check nodes a and b\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed"
} -result {Warning: singular matrix:  check nodes a and b}

test recovered-then-stopped {a recovered operating point does not excuse a later stop} -body {
    bench::log_failure "$recovered\ndoAnalyses: TRAN:  Timestep too small; time = 1e-07"
} -result {doAnalyses: TRAN:  Timestep too small; time = 1e-07}

test error-line {an error line fails} -body {
    bench::log_failure "Error: no such vector v(rf)"
} -result {Error: no such vector v(rf)}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
