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

# ---------------------------------------------------------------- chain
# The chain solved without Bessel functions or Newton steps: each diode's
# exp(VA cos(wt)/NVT) and its cos(wt) weighted mean summed at 512 phases,
# each drop found by bisection on its own mean current, and the current by
# bisection on the sum of the drops.
proc quadrature_chain {diodes drives amplitude vstore temp_c} {
    set vt [expr {1.380649e-23 * ($temp_c + 273.15) / 1.602176634e-19}]
    set phases 512
    set means {}
    foreach diode $diodes drive $drives {
        lassign $diode saturation ideality shunt
        set nvt [expr {$ideality * $vt}]
        set sum0 0.0
        set sum1 0.0
        for {set k 0} {$k < $phases} {incr k} {
            set c [expr {cos(2.0*acos(-1)*$k/$phases)}]
            set e [expr {exp($drive*$amplitude*$c/$nvt)}]
            set sum0 [expr {$sum0 + $e/$phases}]
            set sum1 [expr {$sum1 + 2.0*$c*$e/$phases}]
        }
        lappend means [list $saturation $nvt $shunt $sum0 $sum1]
    }
    set low 1e-15
    set high 1e-3
    for {set step 0} {$step < 120} {incr step} {
        set current [expr {sqrt($low * $high)}]
        set total 0.0
        set drops {}
        foreach mean $means {
            lassign $mean saturation nvt shunt sum0
            set lower -1.0
            set upper 2.0
            for {set inner 0} {$inner < 80} {incr inner} {
                set vd [expr {0.5 * ($lower + $upper)}]
                if {$saturation*(exp(-$vd/$nvt)*$sum0 - 1.0) - $vd/$shunt > $current} {
                    set lower $vd
                } else {
                    set upper $vd
                }
            }
            lappend drops $vd
            set total [expr {$total + $vd}]
        }
        if {$total > $vstore} {
            set low $current
        } else {
            set high $current
        }
    }
    set conductance 0.0
    foreach mean $means drive $drives vd $drops {
        lassign $mean saturation nvt shunt sum0 sum1
        set fundamental [expr {$saturation*exp(-$vd/$nvt)*$sum1 + $drive*$amplitude/$shunt}]
        set conductance [expr {$conductance + $drive*$fundamental/$amplitude}]
    }
    list $current $conductance $drops
}

# Six diodes in chain order, as Is, N and Rsh, a clamp and its stage's
# rectifier sharing a source level, each pair weaker than the one below it.
# The drives are spread wider than the rectifier's own, so that a diode
# paired with the wrong drive moves the current well beyond the tolerance.
set chain_diodes {
    {2.35e-9  1.26 5.3e8}
    {5.1e-10  1.38 2.2e8}
    {5.4e-10  1.25 2.3e9}
    {2.0e-10  1.36 8.6e8}
    {2.0e-10  1.25 6.4e9}
    {9.5e-11  1.35 2.4e9}
}
set chain_drives {0.96 0.90 0.93 0.86 0.91 0.80}

proc chain_dicts {diodes} {
    set dicts {}
    foreach diode $diodes {
        lassign $diode saturation ideality shunt
        lappend dicts [dict create is $saturation n $ideality rsh $shunt]
    }
    return $dicts
}

test chain-against-quadrature {chain current, conductance and drops at 0.57 V and 1.0 V, 27 C} -body {
    set chain [fit::chain [chain_dicts $chain_diodes] $chain_drives 0.57 1.0 27]
    lassign [quadrature_chain $chain_diodes $chain_drives 0.57 1.0 27] current conductance drops
    set close [list [close_to [dict get $chain current] $current 1e-4] \
                    [close_to [dict get $chain conductance] $conductance 1e-4]]
    foreach drop [dict get $chain drops] expected $drops {
        lappend close [expr {abs($drop - $expected) < 1e-6}]
    }
    set close
} -result {1 1 1 1 1 1 1 1}

# Without the shunt and with the load well above every Is, the drops are
# NVT ln(Is I0(VA/NVT) / I) and add to vstore, which gives I in closed form.
test chain-shunt-free {the chain without shunts carries the closed-form current within 0.5%} -body {
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set sum_nvt 0.0
    set sum_log 0.0
    set dicts {}
    foreach diode $chain_diodes drive $chain_drives {
        lassign $diode saturation ideality
        set nvt [expr {$ideality * $vt}]
        set sum_nvt [expr {$sum_nvt + $nvt}]
        set sum_log [expr {$sum_log + $nvt * log($saturation * [fit::bessel 0 [expr {$drive*0.57/$nvt}]])}]
        lappend dicts [dict create is $saturation n $ideality rsh 1e30]
    }
    set expected [expr {exp(($sum_log - 1.0) / $sum_nvt)}]
    set current [dict get [fit::chain $dicts $chain_drives 0.57 1.0 27] current]
    list [close_to $current $expected 0.005] [format %.3g [expr {1e6 * $expected}]]
} -result {1 0.934}

# The current hangs on the sum of the drives more than on their order, but
# each drop moves with its own drive, so a chain that pairs the diodes with
# the wrong drives moves a drop far beyond the tolerance above. One diode
# with twice its Is moves the current by more than 5%.
test chain-order-matters {reversed drives move a drop by 10 mV, a doubled Is the current by 5%} -body {
    lassign [quadrature_chain $chain_diodes $chain_drives 0.57 1.0 27] current conductance drops
    set reversed [fit::chain [chain_dicts $chain_diodes] [lreverse $chain_drives] 0.57 1.0 27]
    set moved 0.0
    foreach drop [dict get $reversed drops] expected $drops {
        set moved [expr {max($moved, abs($drop - $expected))}]
    }
    set doubled $chain_diodes
    lset doubled 5 0 1.9e-10
    set stronger [fit::chain [chain_dicts $doubled] $chain_drives 0.57 1.0 27]
    list [expr {$moved > 0.010}] [expr {abs([dict get $stronger current] / $current - 1.0) > 0.05}]
} -result {1 1}

test chain-equal-diodes {six equal diodes at equal drives hold vstore / 6 each, as fit::stage under load} -body {
    set diode {1.0e-9 1.2 1e9}
    set chain [fit::chain [chain_dicts [lrepeat 6 $diode]] [lrepeat 6 1.0] 0.5 1.0 27]
    set drops [lsort -unique [lmap drop [dict get $chain drops] {format %.9f $drop}]]
    list [llength $drops] [format %.6f [lindex $drops 0]]
} -result {1 0.166667}

test chain-drive-count {five drives for six diodes fail} -body {
    fit::chain [chain_dicts $chain_diodes] [lrange $chain_drives 0 4] 0.57 1.0 27
} -returnCodes error -match glob -result {fit: 6 diodes and 5 drives}

test chain-garbled {a word for one diode's Is fails} -body {
    set garbled $chain_diodes
    lset garbled 2 0 5.4e-10?
    fit::chain [chain_dicts $garbled] $chain_drives 0.57 1.0 27
} -returnCodes error -match glob -result {fit: diode 3 has no positive is}

test chain-missing-name {a diode without its Rsh fails} -body {
    set dicts [chain_dicts $chain_diodes]
    lset dicts 4 [dict remove [lindex $dicts 4] rsh]
    fit::chain $dicts $chain_drives 0.57 1.0 27
} -returnCodes error -match glob -result {fit: diode 5 has no positive rsh}

test chain-drive-range {a drive above the amplitude on rf fails} -body {
    fit::chain [chain_dicts $chain_diodes] [lreplace $chain_drives 1 1 1.2] 0.57 1.0 27
} -returnCodes error -match glob -result {fit: diode 2 has a drive of 1.2*}

# ---------------------------------------------------------------- fit window
# A curve whose slope changes at 0.25 V: N 1.1 below and 1.5 above, joined
# without a step. A window on either side gives that side's N and the Is
# that its own exponential extends down to 0 V.
proc bent_curve {} {
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set low_is 1.0e-10
    set high_is [expr {$low_is * exp(0.25/(1.1*$vt) - 0.25/(1.5*$vt))}]
    set points {}
    for {set k -40} {$k <= 50} {incr k} {
        set v [expr {$k * 0.01}]
        if {$v <= 0.25} {
            set i [expr {$low_is*(exp($v/(1.1*$vt)) - 1.0) + $v/1e9}]
        } else {
            set i [expr {$high_is*exp($v/(1.5*$vt)) - $low_is + $v/1e9}]
        }
        lappend points [list $v $i]
    }
    list $points $high_is
}

test window-either-side {a window below the bend gives N 1.1, one above it N 1.5 and its own Is} -body {
    lassign [bent_curve] points high_is
    set below [fit::diode $points 27 {0.10 0.22}]
    set above [fit::diode $points 27 {0.28 0.45}]
    list [format %.3f [dict get $below n]] [format %.3f [dict get $above n]] \
         [close_to [dict get $above is] $high_is 0.01] [close_to [dict get $below rsh] 1e9 0.05]
} -result {1.100 1.500 1 1}

test window-default-kept {a window given once leaves the default for the next call} -body {
    lassign [bent_curve] points
    fit::diode $points 27 {0.28 0.45}
    format %.3f [dict get [fit::diode $points 27] n]
} -result [format %.3f [dict get [fit::diode [lindex [bent_curve] 0] 27] n]]

test window-outside {a window beyond the sweep fails} -body {
    fit::diode [lindex [bent_curve] 0] 27 {0.55 0.70}
} -returnCodes error -match glob -result {fit: fewer than three sweep points between 0.55 0.70 V}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
