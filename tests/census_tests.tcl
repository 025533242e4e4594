# ----------------------------------------------------------------------------
# census_tests.tcl    known-answer cases of the CPU census
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools census.tcl]
set cases [file join $here cases census]

proc row {rows bench point} {
    foreach row $rows {
        if {[lindex $row 1] eq $bench && [lindex $row 2] eq $point} {
            return $row
        }
    }
    error "no row for $bench $point"
}

# ---------------------------------------------------------------- known answers
test census-deck "a deck run's CPU, steps and simulated time" -body {
    lrange [row [census::runs $cases/good] system tt_coil_1.0] 3 5
} -result {600.0 12345 4.5e-06}

test census-progress "a CPU line behind ngspice's progress text is read" -body {
    lindex [row [census::runs $cases/good] sense tt] 3
} -result 250.0

test census-command "a command bench sums the decks that it ran" -body {
    lindex [row [census::runs $cases/good] model tt_pav_dbm_-18.0] 3
} -result 502.5

test census-no-deck "a command bench that ran no deck counts no CPU" -body {
    lindex [row [census::runs $cases/good] logic tt] 3
} -result none

test census-design-runs "signoff sim's folders are left out" -body {
    lsort -unique [lmap row [census::runs $cases/good] {lindex $row 0}]
} -result {zarect zarect_rectifier}

test census-fault "a fault's nested sign-off counts its own runs" -body {
    lrange [row [census::runs $cases/good] "rectifier_match (fault pump)" tt] 0 3
} -result {zarect_rectifier {rectifier_match (fault pump)} tt 40.0}

# the longest run comes last in one bench's folder order and first in the other's
test census-longest-first "the longest run when it is listed first" -body {
    set entry [lsearch -inline -index 0 [census::benches [census::runs $cases/good]] zarect:system]
    list [lindex $entry 1] [format %.1f [lindex $entry 2]] [lindex $entry 3] [lindex $entry 4]
} -result {2 1500.5 900.5 slow_cold_coil_1.0}

test census-longest-last "the longest run when it is listed last" -body {
    set entry [lsearch -inline -index 0 [census::benches [census::runs $cases/good]] zarect:sense]
    list [lindex $entry 1] [format %.1f [lindex $entry 2]] [lindex $entry 3] [lindex $entry 4]
} -result {2 350.0 250.0 tt}

test census-order "benches by CPU, the costliest first" -body {
    lmap entry [census::benches [census::runs $cases/good]] {lindex $entry 0}
} -result {zarect:system zarect:model zarect:sense {zarect_rectifier:rectifier_match (fault pump)}}

# ---------------------------------------------------------------- inputs that must fail
test census-missing "a deck run without its CPU line fails" -body {
    census::runs $cases/nocpu
} -returnCodes error -match glob -result {*no ngspice CPU line}

test census-garbled "a garbled CPU line fails" -body {
    census::runs $cases/garbled
} -returnCodes error -match glob -result {*unparsed CPU line*}

test census-deck-missing "a command bench's deck without its CPU line fails" -body {
    census::runs $cases/nodeck
} -returnCodes error -match glob -result {*bank.log: no ngspice CPU line}

test census-empty "a tree with no run folder fails" -body {
    census::runs $cases/empty_tree_that_is_not_there
} -returnCodes error -match glob -result {no sign-off run folder*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
