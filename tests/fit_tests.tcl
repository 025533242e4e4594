#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# fit_tests.tcl    known-answer cases for the diode fit and stage
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. model fit.tcl]

set cases [file join [file dirname [info script]] cases]

# ---------------------------------------------------------------- integration
# The stage found by summing the diode current over one period of the drive
# at 4096 phases, with no Bessel function: the rectified voltage is set by
# bisection where the mean current is zero, and the input resistance is the
# drive over the current's fundamental.
proc integrated_stage {saturation ideality shunt amplitude temp_c} {
    set nvt [expr {$ideality * 1.380649e-23 * ($temp_c + 273.15) / 1.602176634e-19}]
    set phases 4096
    set low 0.0
    set high $amplitude
    for {set step 0} {$step < 100} {incr step} {
        set vd [expr {0.5 * ($low + $high)}]
        set sum 0.0
        for {set k 0} {$k < $phases} {incr k} {
            set v [expr {$amplitude * cos(2.0*acos(-1)*$k/$phases) - $vd}]
            set sum [expr {$sum + $saturation*(exp($v/$nvt) - 1.0) + $v/$shunt}]
        }
        if {$sum > 0} {
            set low $vd
        } else {
            set high $vd
        }
    }
    set vd [expr {0.5 * ($low + $high)}]
    set fundamental 0.0
    for {set k 0} {$k < $phases} {incr k} {
        set phase [expr {2.0*acos(-1)*$k/$phases}]
        set v [expr {$amplitude * cos($phase) - $vd}]
        set i [expr {$saturation*(exp($v/$nvt) - 1.0) + $v/$shunt}]
        set fundamental [expr {$fundamental + 2.0*$i*cos($phase)/$phases}]
    }
    list $vd [expr {$amplitude / $fundamental}]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ---------------------------------------------------------------- cases
test stage-against-integration {open-circuit stage voltage and input resistance at 100 mV, 27 C} -body {
    set stage [fit::stage 1.922e-9 1.15 126.4e6 0.100 27]
    lassign [integrated_stage 1.922e-9 1.15 126.4e6 0.100 27] vd rin
    list [close_to [dict get $stage vd] $vd 1e-4] [close_to [dict get $stage rin] $rin 1e-4]
} -result {1 1}

test stage-small-signal {a 1 mV drive with no shunt rectifies VA^2/(4 N VT)} -body {
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set stage [fit::stage 1.922e-9 1.15 1e30 0.001 27]
    close_to [dict get $stage vd] [expr {0.001**2 / (4.0 * 1.15 * $vt)}] 1e-3
} -result 1

# A diode curve from -0.4 V to 0.3 V in 10 mV steps, written from the diode
# equation with known parameters.
test diode-recovered {Is, N and Rsh recovered from a synthetic diode curve} -body {
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set points {}
    for {set k -40} {$k <= 30} {incr k} {
        set v [expr {$k * 0.01}]
        lappend points [list $v [expr {1.922e-9*(exp($v/(1.15*$vt)) - 1.0) + $v/126.4e6}]]
    }
    set diode [fit::diode $points 27]
    list [close_to [dict get $diode is] 1.922e-9 0.01] \
         [close_to [dict get $diode n] 1.15 0.005] \
         [close_to [dict get $diode rsh] 126.4e6 0.01]
} -result {1 1 1}

test sweep-garbled {a sweep with a word for a number fails} -body {
    fit::read_sweep [file join $cases fit_garbled.txt]
} -returnCodes error -match glob -result {fit: line 5 of *not a voltage and a current*}

test sweep-missing {a sweep that is not there fails} -body {
    fit::read_sweep [file join $cases fit_absent.txt]
} -returnCodes error -match glob -result {fit: no sweep at *}

# A 100 fF capacitor in parallel with 10 kohm at 915 MHz: Q is omega R C.
test bank-known {C and Q of a parallel RC admittance at 915 MHz} -body {
    set omega [expr {2.0 * acos(-1) * 915e6}]
    set bank [fit::bank 915e6 [expr {1.0 / 10e3}] [expr {$omega * 100e-15}]]
    list [close_to [dict get $bank c] 100e-15 1e-9] \
         [close_to [dict get $bank q] [expr {$omega * 10e3 * 100e-15}] 1e-9]
} -result {1 1}

test bank-q-value {Q of the same admittance is 5.75, not its inverse} -body {
    set bank [fit::bank 915e6 1e-4 [expr {2.0 * acos(-1) * 915e6 * 100e-15}]]
    format %.3f [dict get $bank q]
} -result 5.749

test bank-sign {an admittance with its sign turned over fails} -body {
    fit::bank 915e6 -1e-4 [expr {-2.0 * acos(-1) * 915e6 * 100e-15}]
} -returnCodes error -match glob -result {fit: bank susceptance is not positive*}

test bank-garbled {a word for the susceptance fails} -body {
    fit::bank 915e6 1e-4 5.7e-4?
} -returnCodes error -match glob -result {fit: bank susceptance is not a number*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
