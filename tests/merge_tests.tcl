# ----------------------------------------------------------------------------
# merge_tests.tcl    known-answer cases of the finger merge
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools merge_fingers.tcl]
set cases [file join $here cases merge]

proc merged {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return [split [merge::netlist $text] \n]
}

proc device {lines name} {
    set line [lsearch -inline -regexp $lines "^$name "]
    if {$line eq ""} { return {} }
    set fields [dict create nets [lrange $line 1 4]]
    foreach word [lrange $line 6 end] {
        lassign [split $word =] key value
        dict set fields $key $value
    }
    return $fields
}

proc near {value expected} {
    expr {abs([merge::value $value] - $expected) <= 1e-9 * abs($expected)}
}

# ---------------------------------------------------------------- known answers
# X1 runs from drain to vss and X3 from vss to drain, so X3's source area is
# on the merged device's drain. X4 already has two fingers.
test merge-copies "two fingers become one finger with two copies" -body {
    set fields [device [merged fingers.spice] X1]
    list [dict get $fields nets] [near [dict get $fields w] 2e-6] [dict get $fields m]
} -result {{drain gate vss vss} 1 2}

test merge-areas "a reversed finger adds its areas to the right side" -body {
    set fields [device [merged fingers.spice] X1]
    lmap {key expected} {ad 0.38e-12 as 0.49e-12 pd 2.38e-6 ps 3.34e-6} {
        near [dict get $fields $key] $expected
    }
} -result {1 1 1 1}

test merge-merged-away "the merged finger leaves no device behind" -body {
    device [merged fingers.spice] X3
} -result {}

test merge-kept "another gate, length, width or type stays apart" -body {
    set lines [merged fingers.spice]
    lmap name {X4 X5 X6 X7} {
        set fields [device $lines $name]
        list [expr {[dict exists $fields ng] ? [dict get $fields ng] : 1}] [dict exists $fields m]
    }
} -result {{2 0} {1 0} {1 0} {1 0}}

test merge-dummies "shorted dummies go and every other element stays" -body {
    set lines [merged fingers.spice]
    list [llength [lsearch -all -regexp $lines {^X[08] }]] \
         [llength [lsearch -all -regexp $lines {^(X2|Cw0) }]] \
         [lindex [lsearch -all -inline -not -exact $lines {}] end]
} -result {0 2 {.ends arm}}

# ---------------------------------------------------------------- bad input
test merge-no-width "a finger with no width fails" -body {
    merged nowidth.spice
} -returnCodes error -match glob -result "no w in:*"

test merge-garbled "a garbled area fails" -body {
    merged garbled.spice
} -returnCodes error -match glob -result "not a number: 0.3.8p"

test merge-no-ends "a netlist cut short fails" -body {
    merged noends.spice
} -returnCodes error -result "no .ends for the last .subckt"

test merge-no-subckt "a file with no subcircuit fails" -body {
    merge::main [list [file join $cases nosubckt.spice] [file join [temporaryDirectory] out.spice]]
} -returnCodes error -match glob -result "*holds no .subckt"

test merge-missing "a missing file fails" -body {
    merge::main [list [file join $cases absent.spice] [file join [temporaryDirectory] out.spice]]
} -returnCodes error -match glob -result "couldn't open*"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
