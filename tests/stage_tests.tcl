#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# stage_tests.tcl    known-answer cases for the stage count bench
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools stage_bench.tcl]

proc schematic_lines {} {
    set handle [open [file join $::root cells zarect_rectifier.sp] r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[string match {X*} $line]} {
            set line [lindex [split $line \$] 0]
            lappend lines [join [regexp -all -inline {\S+} $line]]
        }
    }
    return $lines
}

# ---------------------------------------------------------------- chain
test chain-three {three stages end on vstore} -body {
    bench::chain_nodes 3
} -result {0 p1 v1 p2 v2 p3 vstore}

test division-three {three stages read the six drives the bench always read} -body {
    lindex [bench::division_deck 1.0 3] 1
} -result {
ac lin 1 915e6 915e6
let drive1 = mag(v(xdivision.p1))
let drive2 = mag(v(xdivision.p1) - v(xdivision.v1))
let drive3 = mag(v(xdivision.p2) - v(xdivision.v1))
let drive4 = mag(v(xdivision.p2) - v(xdivision.v2))
let drive5 = mag(v(xdivision.p3) - v(xdivision.v2))
let drive6 = mag(v(xdivision.p3) - v(storediv))
echo "drives $&drive1 $&drive2 $&drive3 $&drive4 $&drive5 $&drive6"
}

test division-four {a fourth stage adds two drives, the last onto vstore} -body {
    set control [lindex [bench::division_deck 1.0 4] 1]
    list [regexp -all {let drive} $control] \
        [regexp {let drive8 = mag\(v\(xdivision.p4\) - v\(storediv\)\)} $control]
} -result {8 1}

# ---------------------------------------------------------------- candidate
test candidate-schematic {three stages of 10 um are the schematic's devices} -body {
    expr {[stage::device_lines 3 10.0] eq [schematic_lines]}
} -result 1

test candidate-diffusion {7.5 um keeps the pump node on the middle diffusion} -body {
    lindex [stage::device_lines 4 7.5] 1
} -result {XMclamp1 vss vss p1 vss sg13_lv_nmos w=7.5u l=0.3u ng=2 ad=2.55p as=1.425p pd=16.4u ps=8.3u}

test parasitic-plates {a 16 um pump plate: 3.99 fF below, 1.79 fF on rf} -body {
    list [format %.3f [stage::bottom_ff 16.0]] [format %.3f [stage::top_ff 16.0]]
} -result {3.992 1.792}

# ---------------------------------------------------------------- budget
test budget-coil {the coil leaves the node 12 LSB above code 0 at slow_cold} -body {
    set coil [stage::allowed_coil_nh 76.0 slow_cold]
    format %.2f [stage::tuned_code 76.0 slow_cold $coil 1.0]
} -result 12.00

test floor-window {a window below the floor moves up and keeps its width} -body {
    stage::floored {{-0.06 0.09} {0.12 0.30}}
} -result {{0.04 0.19} {0.12 0.30}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
