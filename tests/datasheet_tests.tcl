#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# datasheet_tests.tcl    known-answer cases of the datasheet figure readers
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases datasheet]
source [file join $root tools datasheet_figures.tcl]

file mkdir [file join $root build datasheet_tests]
configure -tmpdir [file join $root build datasheet_tests]

proc fails {script} {
    list [catch {uplevel 1 $script} message] $message
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------- system runs
test system-frozen "a frozen run's figures, CPU and point" -body {
    set runs [figures::system_runs $cases/system_good]
    set run [figures::find_run $runs tt 1.0 -18]
    lmap name {corner coil power status iout_ua eff_pct code trials trim cal_us cpu_s} {
        dict get $run $name
    }
} -result {tt 1.0 -18.0 frozen 2.00726 12.665 14 3 16 3.28317 367.76}

test system-no-freeze "a run that printed no freeze is kept as such" -body {
    set run [figures::find_run [figures::system_runs $cases/system_good] tt 1.0 -22]
    list [dict get $run status] [dict get $run cpu_s] [dict exists $run iout_ua]
} -result {no_freeze 1500.5 0}

test system-folders "runs from every folder of the data are read" -body {
    lsort -real [lmap run [figures::system_runs $cases/system_good] {dict get $run coil}]
} -result {0.9 1.0 1.0}

test system-halved "a current half of what the efficiency gives fails" -body {
    fails {figures::system_runs $cases/system_halved}
} -match glob -result {1 {*eff_pct 12.665 does not follow from iout_ua 1.00363*}}

test system-sign "a current with its sign turned fails" -body {
    fails {figures::system_runs $cases/system_negative}
} -match glob -result {1 {*does not follow from iout_ua -2.00726*}}

test system-garbled "a garbled number fails" -body {
    fails {figures::system_runs $cases/system_garbled}
} -match glob -result {1 {*iout_ua is not a number: 2.0O726}}

test system-truncated "a log that stops before the CPU line fails" -body {
    fails {figures::system_runs $cases/system_truncated}
} -match glob -result {1 {*has no ngspice CPU line*}}

test system-no-code "a log without the frozen code fails" -body {
    fails {figures::system_runs $cases/system_nocode}
} -match glob -result {1 {*printed no frozen_code}}

test system-folder-name "a folder that names no power fails" -body {
    fails {figures::system_runs $cases/system_badname}
} -match glob -result {1 {run folder tt_coil_1.0 is not CORNER_coil_C_pav_dbm_P}}

test system-twice "one point in two folders fails" -body {
    fails {figures::system_runs $cases/system_twice}
} -match glob -result {1 {the system point tt, coil 1.0, -18.0 dBm was run twice*}}

test system-none "a data folder without system runs fails" -body {
    fails {figures::system_runs $cases/uvlo_good}
} -match glob -result {1 {no system run under *}}

test system-missing-point "a point that was not run fails" -body {
    fails {figures::find_run [figures::system_runs $cases/system_good] tt 1.1 -18}
} -result {1 {no system run at tt, coil 1.1, -18 dBm}}

# ---------------------------------------------------------------- model
test model-output "the climb's code and current from the model's output" -body {
    set values [figures::model_figures [figures::read_file $cases/model_good.txt] good]
    lmap name {code iout_ua trials cal_us} {dict get $values $name}
} -result {14 2.155 3 3.23}

test model-no-current "output without the delivered current fails" -body {
    fails {figures::model_figures [figures::read_file $cases/model_noiout.txt] noiout}
} -result {1 {noiout printed no iout_ua}}

test model-bad-code "a code outside five bits fails" -body {
    fails {figures::model_figures [figures::read_file $cases/model_badcode.txt] badcode}
} -result {1 {badcode: code 32 is not a code of five bits}}

test params-replaced "power and coil are replaced and nothing else" -body {
    set text [figures::read_file $root/tests/cases/model_tt.params]
    set changed [figures::params_at $text -10 1.1]
    list [regexp -line -inline {^pav_dbm .*$} $changed] \
         [regexp -line -inline {^coil_factor .*$} $changed] \
         [expr {[llength [split $changed \n]] == [llength [split $text \n]]}] \
         [string equal [regsub -all -line {^(pav_dbm|coil_factor) .*$} $changed {}] \
                       [regsub -all -line {^(pav_dbm|coil_factor) .*$} $text {}]]
} -result {{{pav_dbm -10}} {{coil_factor 1.1}} 1 1}

test params-twice "a parameter file that gives the power twice fails" -body {
    fails {figures::params_at "pav_dbm -18\ncoil_factor 1.0\npav_dbm -20\n" -10 1.0}
} -result {1 {the parameter file gives pav_dbm 2 times, not once}}

test params-missing "a parameter file without the coil fails" -body {
    fails {figures::params_at "pav_dbm -18\n" -10 1.0}
} -result {1 {the parameter file gives coil_factor 0 times, not once}}

# The typed-in tt set through the model at three points. 8 dB more power
# gives eight times the current, not twice, so a power left at -18 dBm or
# read as half the dB would show.
test model-points "the model at the replaced power and coil" -body {
    set text [figures::read_file $root/tests/cases/model_tt.params]
    set results {}
    foreach {power coil} {-18 1.0 -10 1.0 -18 0.85} {
        set path [makeFile [figures::params_at $text $power $coil] point.params]
        set values [figures::run_model $path]
        lappend results [dict get $values code] [dict get $values iout_ua]
    }
    set results
} -result {14 2.155 14 17.784 29 1.514}

# ---------------------------------------------------------------- UVLO trace
test uvlo-thresholds "thresholds and hysteresis of a loop with known edges" -body {
    set uvlo [figures::uvlo_trace [figures::one_run $cases/uvlo_good uvlo_trace]]
    list [dict get $uvlo rise_v] [dict get $uvlo fall_v] [dict get $uvlo hyst_mv] \
         [llength [dict get $uvlo rows]]
} -result {0.903 0.805 98 13}

test uvlo-loop-edges "the loop's own crossings on the way up and down" -body {
    set rows [figures::read_table $cases/uvlo_good/trace/spec/uvlo_trace/tt/uvlo_trace.txt {vstore uvlo_ok}]
    lassign [figures::uvlo_thresholds $rows] rise fall
    list [near $rise 0.903 1e-6] [near $fall 0.805 1e-6]
} -result {1 1}

test uvlo-swapped "a hysteresis with its sign turned fails" -body {
    fails {figures::uvlo_trace [figures::one_run $cases/uvlo_swapped uvlo_trace]}
} -match glob -result {1 {*hyst_mv -98 is not rise_v less fall_v}}

test uvlo-off-loop "printed thresholds that the loop does not cross fail" -body {
    fails {figures::uvlo_trace [figures::one_run $cases/uvlo_offloop uvlo_trace]}
} -match glob -result {1 {*the loop crosses at 0.9030 V and 0.8050 V, not at the printed 0.853 V and 0.755 V}}

test uvlo-no-trace "a run without its waveform file fails" -body {
    fails {figures::uvlo_trace [figures::one_run $cases/uvlo_notrace uvlo_trace]}
} -match glob -result {1 {*uvlo_trace.txt is missing}}

test uvlo-garbled "a waveform line with a value missing fails" -body {
    fails {figures::uvlo_trace [figures::one_run $cases/uvlo_garbled uvlo_trace]}
} -match glob -result {1 {line 7 of *uvlo_trace.txt has 2 values, not 3}}

test uvlo-none "a data folder without the UVLO run fails" -body {
    fails {figures::one_run $cases/system_good uvlo_trace}
} -match glob -result {1 {0 uvlo_trace runs under *, not one}}

# ---------------------------------------------------------------- calibration trace
test calibration-edges "release, freeze and codes of a known trace" -body {
    set trace [figures::calibration_trace [figures::one_run $cases/calibration_good calibration_trace]]
    list [format %.3f [expr {1e6 * [dict get $trace release]}]] \
         [format %.3f [expr {1e6 * [dict get $trace freeze]}]] \
         [lmap point [dict get $trace code] {lindex $point 1}] \
         [lmap point [dict get $trace trim] {lindex $point 1}] \
         [dict get $trace corner] [dict get $trace coil] [dict get $trace power]
} -result {0.350 3.650 {15 15 16 16 14 14} {0 0 16 16 17 17} tt 1.0 -18.0}

test calibration-late "a printed freeze that the trace does not show fails" -body {
    fails {figures::calibration_trace [figures::one_run $cases/calibration_late calibration_trace]}
} -match glob -result {1 {*freeze_us 3.95 does not match the trace's edge at 3.6500 us}}

test calibration-code "a printed code other than the trace's last fails" -body {
    fails {figures::calibration_trace [figures::one_run $cases/calibration_code calibration_trace]}
} -match glob -result {1 {*frozen_code 15 is not the trace's last code}}

test calibration-columns "a trace with other columns fails" -body {
    fails {figures::read_table $cases/calibration_good/trace/spec/calibration_trace/tt_coil_1.0_pav_dbm_-18.0/calibration_trace.txt {vstore uvlo_ok}}
} -match glob -result {1 {*calibration_trace.txt has the columns trace_code *, not vstore uvlo_ok}}

# A 915 MHz sine of 0.3 V sampled every 40 ps, as the system bench steps.
# The envelope is its amplitude, not its peak-to-peak swing.
test envelope-sine "the rf envelope of a known sine" -body {
    set rows {}
    for {set k 0} {$k <= 2500} {incr k} {
        set time [expr {40e-12 * $k}]
        lappend rows [list $time [expr {0.3 * sin(2 * 3.14159265358979 * 915e6 * $time)}]]
    }
    set bins [figures::envelope $rows 1 10e-9]
    set peaks [lmap bin $bins {lindex $bin 1}]
    list [llength $bins] [near [::tcl::mathfunc::min {*}$peaks] 0.3 0.003] \
         [near [::tcl::mathfunc::max {*}$peaks] 0.3 0.003]
} -result {10 1 1}

test crossing-order "the first crossing in the asked direction" -body {
    set rows {{0 0} {1 1} {2 0} {3 1}}
    list [figures::crossing $rows 1 0.5 rise] [figures::crossing $rows 1 0.5 fall] \
         [figures::crossing $rows 1 0.5 rise 1.5] [figures::crossing $rows 1 2 rise]
} -result {0.5 1.5 2.5 -1}

# ---------------------------------------------------------------- trace deck
# The trace deck and the settled record repeat the system bench's circuit,
# which must not drift.
proc circuit_lines {path} {
    set lines {}
    set inside 0
    foreach line [split [figures::read_file $path] \n] {
        set line [string trim $line]
        if {[string match {.include cells/zarect_top.sp} $line]} {
            set inside 1
        }
        if {$inside && $line ne "" && [string index $line 0] ne "*"} {
            lappend lines [regsub -all {\s+} $line " "]
        }
        if {[string match {.include tb/system_measure.sp} $line]} {
            break
        }
    }
    return $lines
}

test trace-deck-circuit "the trace deck's circuit is the system bench's" -body {
    set system [circuit_lines $root/tb/system.sp]
    set trace [circuit_lines $root/tb/calibration_trace.sp]
    list [expr {[llength $system] > 20}] [string equal $system $trace]
} -result {1 1}

test settled-deck-circuit "the settled record's circuit is the system bench's" -body {
    set system [circuit_lines $root/tb/system.sp]
    set settled [circuit_lines $root/tb/system_settled.sp]
    list [expr {[llength $system] > 20}] [string equal $system $settled]
} -result {1 1}

test measure-clock "the system measurement's window is read in the decks' own clock periods" -body {
    regexp {pulse\([^)]* ([0-9.]+n)\)} [figures::read_file $root/tb/system.sp] -> period
    regexp -line {^let t_clock = ([0-9.]+n)$} [figures::read_file $root/tb/system_measure.sp] -> clock
    list $period [string equal $period $clock]
} -result {100.3n 1}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
