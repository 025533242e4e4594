#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# fit.tcl    diode fit and rectifier stage equations
# ----------------------------------------------------------------------------

namespace eval fit {
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19

    # forward and reverse windows of the diode sweep, in volts
    variable forward {0.10 0.30}
    variable reverse {-0.40 -0.15}
}

proc fit::thermal_voltage {temp_c} {
    variable boltzmann
    variable charge
    expr {$boltzmann * ($temp_c + 273.15) / $charge}
}

# ---------------------------------------------------------------- sweep
# One diode's DC sweep: a line a point, voltage then current, forward
# current positive. Blank lines and lines starting with * or # are skipped.
proc fit::read_sweep {path} {
    if {![file readable $path]} {
        error "fit: no sweep at $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set points {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* #}} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
            || ![string is double -strict [lindex $fields 0]]
            || ![string is double -strict [lindex $fields 1]]} {
            error "fit: line $number of $path is not a voltage and a current: $line"
        }
        lappend points $fields
    }
    return $points
}

# ---------------------------------------------------------------- least squares
proc fit::line {xs ys} {
    set count [llength $xs]
    set sum_x 0.0; set sum_y 0.0; set sum_xx 0.0; set sum_xy 0.0
    foreach x $xs y $ys {
        set sum_x  [expr {$sum_x + $x}]
        set sum_y  [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x*$x}]
        set sum_xy [expr {$sum_xy + $x*$y}]
    }
    set denominator [expr {$count*$sum_xx - $sum_x*$sum_x}]
    set slope [expr {($count*$sum_xy - $sum_x*$sum_y) / $denominator}]
    set intercept [expr {($sum_y - $slope*$sum_x) / $count}]
    list $slope $intercept
}

# ---------------------------------------------------------------- diode
# I = Is (exp(V / (N VT)) - 1) + V / Rsh. The forward window gives Is and N
# from the logarithm of the exponential part, the reverse window gives Rsh
# from the slope of what is left once the saturation current is taken off.
# Each fit uses the other's last result, and a few rounds settle both.
#
# A window set by the caller fits the exponential around one diode's own
# conduction peak. Above a few microamps the 10 um diode leaves weak
# inversion and its slope flattens, so a fit from 0.1 V to 0.3 V reads the
# first diode's current at 0.36 V three times high (tt). Such an Is
# overstates the reverse current, so only the residual's slope is taken from
# the reverse window, and Rsh stays that of the sweep.
proc fit::diode {points temp_c {window ""}} {
    variable reverse
    if {$window eq ""} {
        variable forward
    } else {
        set forward $window
    }
    set vt [thermal_voltage $temp_c]

    set forward_points {}
    set reverse_points {}
    foreach point $points {
        lassign $point v i
        if {$v >= [lindex $forward 0] && $v <= [lindex $forward 1]} {
            lappend forward_points $point
        } elseif {$v >= [lindex $reverse 0] && $v <= [lindex $reverse 1]} {
            lappend reverse_points $point
        }
    }
    if {[llength $forward_points] < 3} {
        error "fit: fewer than three sweep points between $forward V"
    }
    if {[llength $reverse_points] < 3} {
        error "fit: fewer than three sweep points between $reverse V"
    }

    set saturation 0.0
    set ideality 1.0
    set shunt_conductance 0.0
    for {set round 0} {$round < 6} {incr round} {
        set xs {}; set ys {}
        foreach point $forward_points {
            lassign $point v i
            set exponential [expr {$i - $v*$shunt_conductance + $saturation}]
            if {$exponential <= 0} {
                error "fit: forward current at $v V is not positive ($i A)"
            }
            lappend xs $v
            lappend ys [expr {log($exponential)}]
        }
        lassign [line $xs $ys] slope intercept
        set ideality [expr {1.0 / ($slope * $vt)}]
        set saturation [expr {exp($intercept)}]

        set xs {}; set ys {}
        foreach point $reverse_points {
            lassign $point v i
            lappend xs $v
            lappend ys [expr {$i - $saturation*(exp($v/($ideality*$vt)) - 1.0)}]
        }
        set shunt_conductance [lindex [line $xs $ys] 0]
    }
    if {$shunt_conductance <= 0} {
        error "fit: reverse current does not rise with reverse voltage"
    }
    dict create is $saturation n $ideality rsh [expr {1.0 / $shunt_conductance}]
}

# ---------------------------------------------------------------- Bessel
proc fit::bessel {order x} {
    set term [expr {$order == 0 ? 1.0 : $x / 2.0}]
    set sum $term
    set quarter [expr {$x * $x / 4.0}]
    for {set k 1} {$k < 200} {incr k} {
        set term [expr {$term * $quarter / ($k * ($k + $order))}]
        set sum [expr {$sum + $term}]
        if {$term < 1e-17 * $sum} {
            break
        }
    }
    return $sum
}

# ---------------------------------------------------------------- stage
# One diode driven by VA cos(wt) against its own rectified voltage Vd with
# no load. The mean current is Is (exp(-Vd/NVT) I0(VA/NVT) - 1) - Vd/Rsh,
# which is zero at the equilibrium; without the shunt Vd = NVT ln I0. The
# fundamental current is 2 Is exp(-Vd/NVT) I1(VA/NVT) + VA/Rsh, so the
# input resistance is VA over it.
proc fit::stage {saturation ideality shunt amplitude temp_c} {
    set nvt [expr {$ideality * [thermal_voltage $temp_c]}]
    set a [expr {$amplitude / $nvt}]
    set i0 [bessel 0 $a]
    set i1 [bessel 1 $a]

    set low 0.0
    set high [expr {$nvt * log($i0)}]
    for {set step 0} {$step < 200} {incr step} {
        set vd [expr {0.5 * ($low + $high)}]
        set mean [expr {$saturation*(exp(-$vd/$nvt)*$i0 - 1.0) - $vd/$shunt}]
        if {$mean > 0} {
            set low $vd
        } else {
            set high $vd
        }
    }
    set vd [expr {0.5 * ($low + $high)}]
    set fundamental [expr {2.0*$saturation*exp(-$vd/$nvt)*$i1 + $amplitude/$shunt}]
    dict create vd $vd rin [expr {$amplitude / $fundamental}]
}

# ---------------------------------------------------------------- chain
# The drop Vd across one diode that carries the mean current I under a drive
# of VA cos(wt): Is (exp(-Vd/NVT) I0(VA/NVT) - 1) - Vd/Rsh = I. The left side
# falls and is convex in Vd, so Newton's method from the shunt-free drop
# closes on the root from below after its first step.
proc fit::drop {diode amplitude current temp_c} {
    set saturation [dict get $diode is]
    set shunt [dict get $diode rsh]
    set nvt [expr {[dict get $diode n] * [thermal_voltage $temp_c]}]
    set i0 [bessel 0 [expr {$amplitude / $nvt}]]

    if {$current + $saturation > 0} {
        set vd [expr {$nvt * log($saturation * $i0 / ($current + $saturation))}]
    } else {
        set vd [expr {$nvt * log($i0)}]
    }
    for {set step 0} {$step < 100} {incr step} {
        set forward [expr {$saturation * exp(-$vd / $nvt) * $i0}]
        set rest [expr {$forward - $saturation - $vd/$shunt - $current}]
        set slope [expr {-$forward/$nvt - 1.0/$shunt}]
        set next [expr {$vd - $rest/$slope}]
        if {abs($next - $vd) <= 1e-13 + 1e-12 * abs($vd)} {
            return $next
        }
        set vd $next
    }
    error "fit: the diode drop did not settle at $amplitude V and $current A"
}

# The chain from vss to vstore: every diode carries the load current I, and
# their drops add to vstore. Diode k is driven by VA times its own entry of
# drives, which is the pump capacitor's division at its nodes. The drops
# fall and are convex in I, so Newton's method closes on I as it does on Vd.
# At RF the diodes draw their fundamental currents in parallel, each through
# its division, which gives the chain's conductance on rf.
proc fit::chain {diodes drives amplitude vstore temp_c} {
    if {[llength $diodes] != [llength $drives] || [llength $diodes] == 0} {
        error "fit: [llength $diodes] diodes and [llength $drives] drives"
    }
    set k 0
    foreach diode $diodes drive $drives {
        incr k
        foreach name {is n rsh} {
            if {[catch {dict get $diode $name} value] || ![string is double -strict $value]
                || !($value > 0)} {
                error "fit: diode $k has no positive $name"
            }
        }
        if {![string is double -strict $drive] || !($drive > 0 && $drive <= 1)} {
            error "fit: diode $k has a drive of $drive, not between 0 and 1"
        }
    }
    if {![string is double -strict $amplitude] || !($amplitude > 0)} {
        error "fit: the chain's amplitude is not a positive number: $amplitude"
    }
    if {![string is double -strict $vstore] || $vstore < 0} {
        error "fit: the chain's vstore is not a number of at least 0: $vstore"
    }
    set current 0.0
    for {set step 0} {$step < 200} {incr step} {
        set total 0.0
        set slope 0.0
        set drops {}
        foreach diode $diodes drive $drives {
            set va [expr {$drive * $amplitude}]
            set vd [drop $diode $va $current $temp_c]
            set nvt [expr {[dict get $diode n] * [thermal_voltage $temp_c]}]
            set forward [expr {[dict get $diode is] * exp(-$vd/$nvt) * [bessel 0 [expr {$va/$nvt}]]}]
            set total [expr {$total + $vd}]
            set slope [expr {$slope - 1.0 / ($forward/$nvt + 1.0/[dict get $diode rsh])}]
            lappend drops $vd
        }
        set next [expr {$current - ($total - $vstore) / $slope}]
        set settled [expr {abs($next - $current) <= 1e-9 * abs($next) + 1e-18}]
        set current $next
        if {$settled} {
            break
        }
    }
    if {!$settled} {
        error "fit: the chain current did not settle at $amplitude V"
    }

    set drops {}
    set conductance 0.0
    foreach diode $diodes drive $drives {
        set va [expr {$drive * $amplitude}]
        set vd [drop $diode $va $current $temp_c]
        set nvt [expr {[dict get $diode n] * [thermal_voltage $temp_c]}]
        set fundamental [expr {2.0 * [dict get $diode is] * exp(-$vd/$nvt)
                               * [bessel 1 [expr {$va/$nvt}]] + $va/[dict get $diode rsh]}]
        set conductance [expr {$conductance + $drive * $fundamental / $amplitude}]
        lappend drops $vd
    }
    dict create current $current drops $drops conductance $conductance
}

# ---------------------------------------------------------------- bank
# One AC point of the admittance on rf, Y = G + jB at frequency f. The
# capacitance is B / omega and the Q is B / G. A negative B or G means the
# current's sign or the source was taken the wrong way round, so it fails
# rather than giving a negative capacitance.
proc fit::bank {frequency conductance susceptance} {
    foreach {name value} [list frequency $frequency conductance $conductance \
                              susceptance $susceptance] {
        if {![string is double -strict $value]} {
            error "fit: bank $name is not a number: $value"
        }
    }
    if {$frequency <= 0} {
        error "fit: bank frequency is not positive: $frequency"
    }
    if {$susceptance <= 0} {
        error "fit: bank susceptance is not positive ($susceptance S), so the node is not capacitive"
    }
    if {$conductance <= 0} {
        error "fit: bank conductance is not positive ($conductance S), so it has no loss to give a Q"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    dict create c [expr {$susceptance / $omega}] q [expr {$susceptance / $conductance}]
}
