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
# from what is left once the saturation current is taken off. Each fit uses
# the other's last result, and a few rounds settle both.
proc fit::diode {points temp_c} {
    variable forward
    variable reverse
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

        set sum_vv 0.0; set sum_vi 0.0
        foreach point $reverse_points {
            lassign $point v i
            set rest [expr {$i - $saturation*(exp($v/($ideality*$vt)) - 1.0)}]
            set sum_vv [expr {$sum_vv + $v*$v}]
            set sum_vi [expr {$sum_vi + $v*$rest}]
        }
        set shunt_conductance [expr {$sum_vi / $sum_vv}]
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
