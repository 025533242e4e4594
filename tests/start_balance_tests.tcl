#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# start_balance_tests.tcl    known-answer cases for the start rail's balance
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools start_balance.tcl]

set cases [file join $root tests cases balance]

# bench::fail ends the bench, so here it raises an error that a case can expect
proc bench::fail {message} {
    error "start balance: $message"
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]

# I0 by the trapezoidal rule over one period of exp(x cos t), exact to
# rounding at these arguments, with no series of its own
proc bessel0 {x} {
    set sum 0.0
    for {set k 0} {$k < 512} {incr k} {
        set sum [expr {$sum + exp($x * cos(2.0 * acos(-1) * $k / 512))}]
    }
    expr {$sum / 512}
}

# ---------------------------------------------------------------- identical chain
# Eight equal diodes at equal drives share the lift equally, so the chain's
# current is one diode's mean current at a drop of lift / 8:
# Is (exp(-Vd/NVT) I0(d VA/NVT) - 1) - Vd/Rsh.
set diode  [dict create is 1.0e-13 n 1.30 rsh 2.0e12]
set drives [lrepeat 8 0.90]

proc identical_current {diode drive amplitude lift} {
    set nvt [expr {[dict get $diode n] * $::vt}]
    set vd [expr {$lift / 8.0}]
    expr {[dict get $diode is] * (exp(-$vd / $nvt) * [bessel0 [expr {$drive * $amplitude / $nvt}]] - 1.0)
          - $vd / [dict get $diode rsh]}
}

# The lift where that current equals load, by bisection on the same equation.
proc identical_meet {diode drive amplitude load} {
    set low 0.0
    set high 3.0
    for {set step 0} {$step < 100} {incr step} {
        set lift [expr {0.5 * ($low + $high)}]
        if {[identical_current $diode $drive $amplitude $lift] > $load} {
            set low $lift
        } else {
            set high $lift
        }
    }
    expr {0.5 * ($low + $high)}
}

proc identical_levels {diode vstore load} {
    set levels [dict create]
    foreach rail [balance::rails $vstore] {
        dict set levels $rail [dict create diodes [lrepeat 8 $diode] drives $::drives load $load]
    }
    return $levels
}

# ---------------------------------------------------------------- sweep
# Eight diodes of falling Is and rising N in chain order, so that a column
# read as its neighbour is out by at least 25% in Is.
set sweep_diodes {
    {2.0e-13 1.30 1.0e12}
    {1.5e-13 1.31 1.2e12}
    {1.1e-13 1.32 1.4e12}
    {8.0e-14 1.33 1.6e12}
    {6.0e-14 1.34 1.8e12}
    {4.5e-14 1.35 2.0e12}
    {3.3e-14 1.36 2.2e12}
    {2.5e-14 1.37 2.4e12}
}

# The sweep as the level deck writes it, with the load column given per point.
proc sweep_text {loads} {
    set lines {}
    for {set k -40} {$k <= 40} {incr k} {
        set v [expr {$k * 0.01}]
        set line [format "%.8e" $v]
        foreach entry $::sweep_diodes {
            lassign $entry saturation ideality shunt
            append line [format "  %.8e" [expr {$saturation * (exp($v / ($ideality * $::vt)) - 1.0) + $v / $shunt}]]
        }
        append line [format "  %.8e" [lindex $loads [expr {$k + 40}]]]
        lappend lines $line
    }
    join $lines \n
}

set steady_loads [lrepeat 81 1.528e-12]
set drives_log [read_text [file join $cases level_drives.log]]

# ---------------------------------------------------------------- cell
test stages-cell {the pump's cell has four stages} -body {
    balance::stages [read_text [file join $root cells zarect_start_pump.sp]]
} -result 4

test stages-swapped {a cell whose rectifying diodes are out of order fails} -body {
    balance::stages [read_text [file join $cases cell_swapped.sp]]
} -returnCodes error -result {start balance: zarect_start_pump has its rectifying diodes out of order at XMrect2}

test stages-missing {a netlist without the pump fails} -body {
    balance::stages [read_text [file join $root cells zarect_uvlo.sp]]
} -returnCodes error -result {start balance: the netlist has no subcircuit zarect_start_pump}

test chain-nodes {four stages run from vstore through each pump node and store to vrail} -body {
    balance::chain_nodes 4
} -result {vstore p1 v1 p2 v2 p3 v3 p4 vrail}

test store-levels {the stores split the lift evenly} -body {
    lmap level [balance::store_levels 4 0.27 0.80] {format %.4f $level}
} -result {0.2700 0.4025 0.5350 0.6675 0.8000}

test rails-grid {the grid starts one step above vstore and ends at 1.60 V} -body {
    set low [balance::rails 0.27]
    set high [balance::rails 0.57]
    list [lindex $low 0] [lindex $low end] [llength $low] [lindex $high 0] [llength $high]
} -result {0.35 1.60 26 0.65 20}

# ---------------------------------------------------------------- sweep results
test level-known {each column's diode, the drives and the load come back in chain order} -body {
    set point [balance::read_level level_027_080 $drives_log [sweep_text $steady_loads] 8 0.27 0.80 27]
    set close {}
    foreach fitted [dict get $point diodes] entry $sweep_diodes {
        lassign $entry saturation ideality shunt
        lappend close [expr {[close_to [dict get $fitted is] $saturation 0.01]
                             && [close_to [dict get $fitted n] $ideality 0.005]
                             && [close_to [dict get $fitted rsh] $shunt 0.02]}]
    }
    list $close [dict get $point drives] [expr {[dict get $point load] == 1.528e-12}]
} -result {{1 1 1 1 1 1 1 1} {0.925682 0.901147 0.901658 0.901628 0.901936 0.901913 0.902031 0.926617} 1}

test level-nofit {a diode with no forward current ends the grid and says which} -body {
    set raw {}
    foreach line [split [sweep_text $steady_loads] \n] {
        set fields [regexp -all -inline {\S+} $line]
        lset fields 3 [expr {-abs([lindex $fields 3])}]
        lappend raw [join $fields "  "]
    }
    balance::read_level level_027_080 $drives_log [join $raw \n] 8 0.27 0.80 27
} -match glob -output "no fit at vstore 0.27 V, vrail 0.80 V, diode 3: fit: forward current at *" -result {}

test level-transient {a sweep whose operating point fell back to a transient one fails} -body {
    balance::read_level level_027_080 [read_text [file join $cases level_transient.log]] \
        [sweep_text $steady_loads] 8 0.27 0.80 27
} -returnCodes error -result {start balance: level_027_080: the sweep's first point did not converge (Warning: source stepping failed)}

test level-load-moved {a load that moves with the sweep fails} -body {
    set loads $steady_loads
    lset loads 60 1.6e-12
    balance::read_level level_027_080 $drives_log [sweep_text $loads] 8 0.27 0.80 27
} -returnCodes error -match glob -result {start balance: level_027_080: the rail load moved with the sweep (1.528*e-12 A, 1.6*e-12 A)}

test sweep-garbled {a word for a current fails} -body {
    balance::read_sweep level_027_080 [read_text [file join $cases sweep_garbled.txt]] 8
} -returnCodes error -result {start balance: level_027_080 sweep value is not a number: -3.36e-1S}

test sweep-nan {a current of nan fails rather than ending the grid} -body {
    set raw [split [sweep_text $steady_loads] \n]
    set fields [regexp -all -inline {\S+} [lindex $raw 65]]
    lset raw 65 [join [lreplace $fields 4 4 nan] "  "]
    balance::read_sweep level_027_080 [join $raw \n] 8
} -returnCodes error -result {start balance: level_027_080 sweep value is not a finite number: nan}

test sweep-columns {a line with a column missing fails} -body {
    balance::read_sweep level_027_080 [read_text [file join $cases sweep_columns.txt]] 8
} -returnCodes error -match glob -result {start balance: level_027_080: a sweep line that is not a voltage, 8 currents and a load: *}

test sweep-short {a sweep cut short fails} -body {
    balance::read_sweep level_027_080 [read_text [file join $cases sweep_short.txt]] 8
} -returnCodes error -result {start balance: level_027_080: the sweep has 3 points, not 81}

test sweep-empty {an empty sweep fails} -body {
    balance::read_sweep level_027_080 "" 8
} -returnCodes error -result {start balance: level_027_080: the sweep has 0 points, not 81}

test sweep-missing {a sweep file that was not written fails} -body {
    balance::read_level level_027_080 $drives_log \
        [bench::read_file [file join $cases sweep_absent.txt]] 8 0.27 0.80 27
} -returnCodes error -match glob -result {start balance: */sweep_absent.txt is missing}

test drives-missing {a log with seven drives for eight diodes fails} -body {
    balance::read_drives level_027_080 [read_text [file join $cases level_nodrives.log]] 8
} -returnCodes error -result {start balance: level_027_080 printed no 8 drives}

test drives-range {a division above 1 fails} -body {
    balance::read_drives level_027_080 [read_text [file join $cases level_drive_range.log]] 8
} -returnCodes error -result {start balance: level_027_080: a pump division of 1.26617 is not between 0.2 and 1}

# ---------------------------------------------------------------- pump current
test current-identical {eight equal diodes carry the closed-form current at 0.35 V, rail 0.80 V} -body {
    set point [dict create diodes [lrepeat 8 $diode] drives $drives load 0.0]
    set current [balance::current $point 0.35 0.27 0.80 27]
    set expected [identical_current $diode 0.90 0.35 0.53]
    list [close_to $current $expected 1e-6] [format %.4g [expr {1e12 * $expected}]]
} -result {1 21.45}

test current-lift {the current follows the lift above vstore, not the rail alone} -body {
    set point [dict create diodes [lrepeat 8 $diode] drives $drives load 0.0]
    set lower [balance::current $point 0.35 0.57 0.80 27]
    close_to $lower [identical_current $diode 0.90 0.35 0.23] 1e-6
} -result 1

test current-reversed {a rail below vstore fails} -body {
    set point [dict create diodes [lrepeat 8 $diode] drives $drives load 0.0]
    balance::current $point 0.35 0.80 0.27 27
} -returnCodes error -match glob -result {start balance: chain at 0.35 V, vrail 0.27 V: fit: the chain's vstore is not a number of at least 0: -0.53*}

test current-garbled {a word for the amplitude fails} -body {
    set point [dict create diodes [lrepeat 8 $diode] drives $drives load 0.0]
    balance::current $point 0.35? 0.27 0.80 27
} -returnCodes error -match glob -result {start balance: chain at 0.35? V, vrail 0.80 V: fit: the chain's amplitude is not a positive number*}

test current-no-drives {a level without its drives fails} -body {
    balance::current [dict create diodes [lrepeat 8 $diode] load 0.0] 0.35 0.27 0.80 27
} -returnCodes error -match glob -result {start balance: chain at 0.35 V, vrail 0.80 V: key "drives" not known*}

test current-overflow {an amplitude whose Bessel term has no finite value fails} -body {
    set point [dict create diodes [lrepeat 8 $diode] drives $drives load 0.0]
    balance::current $point 40.0 0.27 0.80 27
} -returnCodes error -match glob -result {start balance: chain at 40.0 V, vrail 0.80 V: *}

# ---------------------------------------------------------------- balance
test series-loads {the net current is each level's pump less its own load} -body {
    set levels [dict create]
    foreach rail {0.70 0.75 0.80} load {1e-12 3e-12 6e-12} {
        dict set levels $rail [dict create diodes [lrepeat 8 $diode] drives $drives load $load]
    }
    set series [balance::series $levels 0.35 0.27 27]
    set close {}
    foreach rail {0.70 0.75 0.80} load {1e-12 3e-12 6e-12} pump [dict get $series pump] \
        net [dict get $series net] {
        set expected [identical_current $diode 0.90 0.35 [expr {$rail - 0.27}]]
        lappend close [close_to $pump $expected 1e-6] [close_to $net [expr {$expected - $load}] 1e-6]
    }
    list [dict get $series rails] $close
} -result {{0.70 0.75 0.80} {1 1 1 1 1 1}}

# A shunt of 100 Gohm brings the open-circuit level onto the grid. The
# current's curvature between grid points puts each interpolated level up
# to 1 mV above the true one, where a load twice as large moves the loaded
# level by 0.15 V.
set shunted [dict replace $diode rsh 1e11]

test meet-loaded {pump and a 4 pA load meet where the closed form puts them, within 2 mV} -body {
    set series [balance::series [identical_levels $shunted 0.27 4e-12] 0.35 0.27 27]
    lassign [balance::crossing [dict get $series rails] [dict get $series net]] where level
    set expected [expr {0.27 + [identical_meet $shunted 0.90 0.35 4e-12]}]
    list $where [expr {abs($level - $expected) < 2e-3}] [format %.3f $expected]
} -result {crossed 1 1.181}

test meet-open {the open-circuit level of the shunted chain, within 2 mV} -body {
    set series [balance::series [identical_levels $shunted 0.27 4e-12] 0.35 0.27 27]
    lassign [balance::crossing [dict get $series rails] [dict get $series pump]] where level
    set expected [expr {0.27 + [identical_meet $shunted 0.90 0.35 0.0]}]
    list $where [expr {abs($level - $expected) < 2e-3}] [format %.3f $expected]
} -result {crossed 1 1.495}

# ---------------------------------------------------------------- crossing
set grid {0.30 0.35 0.40 0.45 0.50 0.55 0.60}

test crossing-linear {a linear current's zero between two grid points is found exactly} -body {
    set currents [lmap rail $grid {expr {4e-12 * (0.4123 - $rail)}}]
    lassign [balance::crossing $grid $currents] where level
    list $where [format %.6f $level]
} -result {crossed 0.412300}

# A shallow then a steep crossing, and a steep then a shallow one further
# up: the first is given each time, whichever is steeper.
test crossing-first {the first of two crossings is given, in both orders of steepness} -body {
    set levels {}
    foreach currents {{2 1 -1 1 3 -3 -5} {2 3 5 -5 1 1 -1}} {
        lassign [balance::crossing $grid $currents] where level
        lappend levels $where [format %.6f $level]
    }
    set levels
} -result {crossed 0.375000 crossed 0.425000}

test crossing-on-grid {a current that is zero at a grid point crosses there} -body {
    balance::crossing $grid {3 2 1 0.5 0 -1 -2}
} -result {crossed 0.5}

test crossing-above {a current positive to the grid's top has no crossing above it} -body {
    balance::crossing $grid {7 6 5 4 3 2 1}
} -result above

test crossing-below {a current that is not positive at the first rail crosses below the grid} -body {
    list [balance::crossing $grid {0 -1 -2 -3 -4 -5 -6}] [balance::crossing $grid {-1 1 2 -3 -4 -5 -6}]
} -result {below below}

test crossing-garbled {a word for a current fails} -body {
    balance::crossing $grid {3 2 1 O -1 -2 -3}
} -returnCodes error -result {start balance: currents is not a number: O}

test crossing-count {six currents for seven rails fail} -body {
    balance::crossing $grid {3 2 1 0 -1 -2}
} -returnCodes error -result {start balance: 7 rails and 6 currents}

test crossing-order {rails that do not rise fail} -body {
    balance::crossing [lreverse $grid] {3 2 1 0 -1 -2 -3}
} -returnCodes error -result {start balance: the rails do not rise at 0.55 V}

test crossing-empty {an empty grid fails} -body {
    balance::crossing {} {}
} -returnCodes error -result {start balance: 0 rails and 0 currents}

# ---------------------------------------------------------------- check rail
# Levels whose diodes' Is rises by a factor per rail, so that the current
# rises or falls along the grid as wanted.
proc scaled_levels {rails factor} {
    set levels [dict create]
    set scale 1.0
    foreach rail $rails {
        set scaled [dict replace $::diode is [expr {1e-13 * $scale}]]
        dict set levels $rail [dict create diodes [lrepeat 8 $scaled] drives $::drives load 0.0]
        set scale [expr {$scale * $factor}]
    }
    return $levels
}

test check-rail-falling {a falling current gives the last rail at or above the floor} -body {
    set levels [identical_levels $diode 0.27 0.0]
    set rail [balance::check_rail $levels 0.35 0.27 27 5e-12]
    set k [lsearch -exact [dict keys $levels] $rail]
    set above [identical_current $diode 0.90 0.35 [expr {$rail - 0.27}]]
    set next [identical_current $diode 0.90 0.35 [expr {[lindex [dict keys $levels] [expr {$k + 1}]] - 0.27}]]
    list $rail [expr {$above >= 5e-12 && $next < 5e-12}]
} -result {1.15 1}

test check-rail-rising {a rising current gives the grid's top rail, not the first over the floor} -body {
    set levels [scaled_levels {0.35 0.40 0.45 0.50 0.55} 3.0]
    balance::check_rail $levels 0.35 0.27 27 60e-12
} -result 0.55

test check-rail-none {a floor above every rail's current fails} -body {
    balance::check_rail [identical_levels $diode 0.27 0.0] 0.35 0.27 27 1.5e-9
} -returnCodes error -result {start balance: the fit gives less than 1.5e-9 A at every rail with 0.35 V on rf}

# ---------------------------------------------------------------- start from zero
set rails [balance::rails 0.27]

test start-constant {a constant 10 pA charges 0.58 pF to 0.8 V in C V / I} -body {
    set start [balance::start_time $rails [lrepeat 26 10e-12] 0.58e-12 0.80]
    close_to [dict get $start time] [expr {0.58e-12 * 0.80 / 10e-12}] 1e-12
} -result 1

# The trapezoidal rule is exact where 1/I is linear in the rail level.
test start-reciprocal {a current whose inverse is linear in V gives its exact integral} -body {
    set p 2.0e10
    set q 6.0e10
    set nets [lmap rail $rails {expr {1.0 / ($p + $q * $rail)}}]
    set start [balance::start_time $rails $nets 0.58e-12 0.80]
    set expected [expr {0.58e-12 * (0.35 * ($p + $q * 0.35) + $p * 0.45 + $q * (0.80**2 - 0.35**2) / 2)}]
    close_to [dict get $start time] $expected 1e-9
} -result 1

# 20 pA at 0.35 V falling to 11 pA at 0.8 V, the grid part against
# (C / b) ln(I(V1) / I(V)). The rule's error bound for this current is
# 0.12% of the time.
test start-linear {a linear net current's start time within the trapezoidal rule's bound} -body {
    set a 27e-12
    set b 20e-12
    set nets [lmap rail $rails {expr {$a - $b * $rail}}]
    set start [balance::start_time $rails $nets 0.58e-12 0.80]
    set first [expr {0.58e-12 * 0.35 / ($a - $b * 0.35)}]
    set expected [expr {$first + 0.58e-12 / $b * log(($a - $b * 0.35) / ($a - $b * 0.80))}]
    list [close_to [dict get $start time] $expected 0.0012] [format %.4f $expected]
} -result {1 0.0275}

test start-stall {the first rail where the net current is not positive is named, in both orders} -body {
    set low [lrepeat 26 10e-12]
    lset low 5 -1e-12
    lset low 7 -3e-12
    set high [lrepeat 26 10e-12]
    lset high 5 0.0
    lset high 4 -3e-12
    list [balance::start_time $rails $low 0.58e-12 0.80] [balance::start_time $rails $high 0.58e-12 0.80]
} -result {{time {} rail 0.60 net -1e-12} {time {} rail 0.55 net -3e-12}}

test start-stall-above {a stall above the start level does not stop the start} -body {
    set nets [lrepeat 26 10e-12]
    lset nets 11 -1e-12
    close_to [dict get [balance::start_time $rails $nets 0.58e-12 0.80] time] 0.0464 1e-12
} -result 1

test start-off-grid {a start level between two rails fails} -body {
    balance::start_time $rails [lrepeat 26 10e-12] 0.58e-12 0.82
} -returnCodes error -result {start balance: the grid from 0.35 V to 1.60 V has no rail at 0.82 V}

test start-short-grid {a grid that ends below the start level fails} -body {
    balance::start_time [lrange $rails 0 7] [lrepeat 8 10e-12] 0.58e-12 0.80
} -returnCodes error -result {start balance: the grid from 0.35 V to 0.70 V has no rail at 0.80 V}

test start-high-grid {a grid that starts above the start level fails} -body {
    balance::start_time [lrange $rails 11 end] [lrepeat 15 10e-12] 0.58e-12 0.80
} -returnCodes error -result {start balance: the grid from 0.90 V to 1.60 V has no rail at 0.80 V}

test start-garbled {a word for a net current fails} -body {
    set nets [lrepeat 26 10e-12]
    lset nets 3 10e-12?
    balance::start_time $rails $nets 0.58e-12 0.80
} -returnCodes error -result {start balance: net currents is not a number: 10e-12?}

test start-capacitance {a capacitance of zero fails} -body {
    balance::start_time $rails [lrepeat 26 10e-12] 0.0 0.80
} -returnCodes error -result {start balance: the rail's capacitance is not positive: 0.0}

# ---------------------------------------------------------------- rail store
# 18.2 um square: 1.5 fF/um2 of area at typ, 1.1 and 0.9 times at wcs and
# bcs, and 40 aF/um of edge at every corner.
test rail-store-corners {the rail store at typ, wcs and bcs} -body {
    set cell [read_text [file join $root cells zarect_start_pump.sp]]
    set header [read_text [file join $cases header_tt.spice]]
    set close {}
    set printed {}
    foreach corner {typ wcs bcs} scale {1.0 1.1 0.9} {
        set store [balance::rail_store $cell [string map [list cap_typ cap_$corner] $header]]
        lappend close [close_to $store [expr {1.5e-15 * $scale * 18.2**2 + 40e-18 * 4 * 18.2}] 1e-12]
        lappend printed [format %.4f [expr {1e12 * $store}]]
    }
    list $close $printed
} -result {{1 1 1} {0.4998 0.5495 0.4501}}

test rail-store-corner-missing {a header without a MIM corner fails} -body {
    balance::rail_store [read_text [file join $root cells zarect_start_pump.sp]] \
        [read_text [file join $cases header_nocap.spice]]
} -returnCodes error -result {start balance: the header names no MIM corner}

test rail-store-unitless {a rail store whose width has no unit fails} -body {
    balance::rail_store [read_text [file join $cases cell_unitless.sp]] \
        [read_text [file join $cases header_tt.spice]]
} -returnCodes error -result {start balance: the netlist's zarect_start_pump has no rail store XCrail on vrail}

# ---------------------------------------------------------------- transistor check
set env(SIGNOFF_HEADER)  [file join $cases header_tt.spice]
set env(SIGNOFF_NETLIST) [file join $root cells zarect_start_pump.sp]

test check-stores {each inner store starts at vstore plus the drops below it} -body {
    set deck [balance::check_deck 4 0.45 0.27 0.65 {0.01 0.02 0.03 0.04 0.05 0.06 0.07 0.08}]
    regexp -line -inline {^\.ic .*$} $deck
} -result {{.ic v(xpump.v1)=0.300000 v(xpump.v2)=0.370000 v(xpump.v3)=0.480000}}

test check-windows-placed {the three windows end 1 us apart at the end of the run, 200 cycles long} -body {
    set deck [balance::check_deck 4 0.45 0.27 0.65 [lrepeat 8 0.0475]]
    set ends {}
    foreach {line k to} [regexp -all -line -inline {^  meas tran w(\d) avg i\(Vrail\) from=\$&from\d to=(\S+)$} $deck] {
        lappend ends $k [format %.3e $to]
    }
    list $ends [regexp -all -line {^  let from\d = \S+ - 200\*trf$} $deck]
} -result {{1 6.000e-06 2 7.000e-06 3 8.000e-06} 3}

test check-windows-read {the windows are read in their printed order} -body {
    balance::read_windows [read_text [file join $cases check_windows.log]]
} -result {1.44642E-09 1.44981E-09 1.45735E-09}

test check-windows-stopped {a run that stopped early fails} -body {
    balance::read_windows [read_text [file join $cases check_stopped.log]]
} -returnCodes error -result {start balance: the transistor check printed no windows}

test check-windows-nan {a window of nan fails} -body {
    balance::read_windows [read_text [file join $cases check_garbled.log]]
} -returnCodes error -result {start balance: check window is not a finite number: nan}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
