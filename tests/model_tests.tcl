#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model_tests.tcl    parameter file cases for the real-number model
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set model [file join $root build rtl zarect_model.vvp]
set cases [file join $root tests cases]

file mkdir [file join $root build rtl]
configure -tmpdir [file join $root build rtl]

proc run_model {params args} {
    global model
    set status [catch {exec vvp -n $model +params=$params {*}$args 2>@1} output]
    list $status $output
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# the tt set with one line taken out or one added
proc variant {name text} {
    makeFile $text $name [temporaryDirectory]
}

set tt [read_text [file join $cases model_tt.params]]

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return ""
    }
    return $value
}

# The tt set at -60 dBm, where the chain carries picoamperes against the
# draw's and the logic's microamperes, so vstore falls at their constant
# rate. 1 nF keeps the node near its release level at twice the logic.
proc starved {name logic_na} {
    global tt
    set text [regsub -line {^pav_dbm .*$} $tt {pav_dbm -60}]
    set text [regsub -line {^store_pf .*$} $text {store_pf 1000}]
    variant $name [regsub -line {^logic_na .*$} $text "logic_na $logic_na"]
}

source [file join $root model fit.tcl]

# the typed-in diodes and drives of the tt set, in chain order
proc tt_chain {text} {
    set values [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $fields] == 2} {
            dict set values {*}$fields
        }
    }
    set diodes {}
    set drives {}
    for {set k 1} {$k <= 2 * [dict get $values stages]} {incr k} {
        lappend diodes [dict create is [dict get $values is_$k] n [dict get $values n_$k] \
                            rsh [dict get $values rsh_$k]]
        lappend drives [dict get $values drive_$k]
    }
    list $diodes $drives [dict get $values vstore_v] [dict get $values temp_c]
}

# ---------------------------------------------------------------- cases
test model-figures {the tt set prints the climb, sweep and charging figures} -body {
    lassign [run_model [file join $cases model_tt.params]] status output
    list $status \
        [regexp -line {^code = \d+$} $output] \
        [regexp -line {^code_pct = [0-9.]+$} $output] \
        [regexp -line {^iout_ua = -?[0-9.]+$} $output] \
        [regexp -line {^(release_us|stall_v) = [0-9.]+$} $output]
} -result {0 1 1 1 1}

test model-missing-file {a parameter file that is not there stops the model} -body {
    lassign [run_model [file join $cases model_absent.params]] status output
    list $status [string match {*cannot open the parameter file*model_absent.params*} $output]
} -result {1 1}

test model-garbled {a word for a number stops the model at its line} -body {
    lassign [run_model [file join $cases model_garbled.params]] status output
    list $status [string match {*line 4 of *model_garbled.params is not a name and a number*} $output]
} -result {1 1}

test model-missing-name {a set without coil_q stops the model} -body {
    set path [variant model_no_coil_q.params [regsub -line {^coil_q .*$} $tt {}]]
    lassign [run_model $path] status output
    list $status [string match {*gives no value for coil_q*} $output]
} -result {1 1}

test model-unknown-name {a name that the model does not know stops it} -body {
    set path [variant model_extra.params "$tt\ncoil_ohm 3.0\n"]
    lassign [run_model $path] status output
    list $status [string match {*coil_ohm is not a parameter of the model*} $output]
} -result {1 1}

test model-twice {a name given twice stops the model} -body {
    set path [variant model_twice.params "$tt\ncoil_q 25\n"]
    lassign [run_model $path] status output
    list $status [string match {*coil_q is given twice*} $output]
} -result {1 1}

# fit::chain has its own case against a quadrature of the stage equations.
test model-chain {the model's chain gives fit::chain's current and conductance at 0.57 V} -body {
    lassign [run_model [file join $cases model_tt.params] +chain=0.57] status output
    lassign [tt_chain $tt] diodes drives vstore temp_c
    set chain [fit::chain $diodes $drives 0.57 $vstore $temp_c]
    list $status \
        [regexp -line {^chain_ua = (\S+)$} $output -> current] \
        [regexp -line {^chain_us = (\S+)$} $output -> conductance] \
        [expr {abs($current / (1e6 * [dict get $chain current]) - 1.0) < 1e-5}] \
        [expr {abs($conductance / (1e6 * [dict get $chain conductance]) - 1.0) < 1e-5}]
} -result {0 1 1 1 1}

test model-missing-drive {a set without drive_3 stops the model} -body {
    set path [variant model_no_drive.params [regsub -line {^drive_3 .*$} $tt {}]]
    lassign [run_model $path] status output
    list $status [string match {*gives no value for drive_3*} $output]
} -result {1 1}

test model-extra-diode {a seventh diode in a three-stage set stops the model} -body {
    set path [variant model_seven.params "$tt\nis_7 1e-10\n"]
    lassign [run_model $path] status output
    list $status [string match {*is_7 is not a parameter of the model*} $output]
} -result {1 1}

test model-drive-above-one {a drive above the amplitude on rf stops the model} -body {
    set path [variant model_drive.params [regsub -line {^drive_2 .*$} $tt {drive_2 1.2}]]
    lassign [run_model $path] status output
    list $status [string match {*drive_2 is 1.2, above the amplitude on rf*} $output]
} -result {1 1}

test model-forced {the forced climbs print their codes and the loss} -body {
    lassign [run_model [file join $cases model_tt.params]] status output
    list $status \
        [regexp -line {^forced_plus_code = \d+$} $output] \
        [regexp -line {^forced_minus_code = \d+$} $output] \
        [regexp -line {^forced_loss_pct = -?[0-9.]+$} $output]
} -result {0 1 1 1}

# ---------------------------------------------------------------- storage node
test model-droop-figures {the tt set prints the storage node over the climb} -body {
    lassign [run_model [file join $cases model_tt.params]] status output
    set droop [figure $output cal_droop_mv]
    list $status \
        [regexp -line {^cal_min_v = \d\.\d{4}$} $output] \
        [expr {abs([figure $output cal_min_v] - (0.9 - 1e-3 * $droop)) < 1e-4}] \
        [expr {abs([figure $output cal_margin_mv] - (97.2 - $droop)) < 0.02}] \
        [expr {abs([figure $output cal_store_pf] - 100.0 * $droop / 77.2) < 0.1}]
} -result {0 1 1 1 1}

# nA us over pF is mV
test model-droop-known {with nothing delivered vstore falls by the draw and the logic over cal_us} -body {
    lassign [run_model [starved model_starved.params 14714]] status output
    set expected [expr {(40 + 14714) * [figure $output cal_us] / 1000.0}]
    list $status [expr {abs([figure $output cal_droop_mv] / $expected - 1.0) < 0.01}]
} -result {0 1}

test model-droop-logic {twice the logic current gives about twice the droop} -body {
    lassign [run_model [starved model_starved.params 14714]] single_status single
    lassign [run_model [starved model_doubled.params 29428]] double_status double
    set single [figure $single cal_droop_mv]
    set double [figure $double cal_droop_mv]
    list $single_status $double_status \
        [expr {abs($double / $single - 2.0) < 0.1}] \
        [expr {abs($single / $double - 0.5) < 0.025}]
} -result {0 0 1 1}

test model-missing-logic {a set without logic_na stops the model} -body {
    set path [variant model_no_logic.params [regsub -line {^logic_na .*$} $tt {}]]
    lassign [run_model $path] status output
    list $status [string match {*gives no value for logic_na*} $output]
} -result {1 1}

test model-missing-hysteresis {a set without hyst_mv stops the model} -body {
    set path [variant model_no_hyst.params [regsub -line {^hyst_mv .*$} $tt {}]]
    lassign [run_model $path] status output
    list $status [string match {*gives no value for hyst_mv*} $output]
} -result {1 1}

test model-hysteresis-margin {a hysteresis of 20 mV or less stops the model} -body {
    set results {}
    foreach hysteresis {20 12.5} {
        set path [variant model_hyst.params [regsub -line {^hyst_mv .*$} $tt "hyst_mv $hysteresis"]]
        lassign [run_model $path] status output
        lappend results $status \
            [string match "*hyst_mv must be above the 20 mV margin*, not $hysteresis\n*" $output]
    }
    set results
} -result {1 1 1 1}

# ---------------------------------------------------------------- start code
# The logic's reset code, the model's start code, the code that the supply
# switch holds on the bank below the release and the start code of the
# d_cosim program that zarect_top loads must be one code.

# The d_cosim program that zarect_top loads.
proc loaded_program {} {
    global root
    set top [read_text [file join $root cells zarect_top.sp]]
    if {![regexp {sim_args=\["\$ROOT/([^"]+\.vvp)"\]} $top -> program]} {
        error "zarect_top.sp loads no d_cosim program"
    }
    file join $root $program
}

# Every START_CODE that a compiled program carries, at every level of its
# hierarchy, as one code, or an error where none is found or two differ.
proc program_start_code {path} {
    set codes {}
    foreach {-> bits} [regexp -all -inline {\.param/l "START_CODE" [^\n]*, C4<([01]+)>;} \
                           [read_text $path]] {
        lappend codes [expr "0b$bits"]
    }
    if {[llength $codes] == 0} {
        error "$path carries no START_CODE"
    }
    if {[llength [lsort -unique $codes]] != 1} {
        error "$path carries the start codes [lsort -unique $codes]"
    }
    lindex $codes 0
}

proc start_codes {} {
    global root
    regexp {parameter logic \[4:0\] START_CODE = 5'd(\d+)} \
        [read_text [file join $root rtl zarect_search.sv]] -> logic
    regexp {localparam logic \[4:0\] START_CODE += 5'd(\d+)} \
        [read_text [file join $root model zarect_model.sv]] -> model
    set text [read_text [file join $root cells zarect_logic_supply.sp]]
    set held 0
    foreach {-> bit} [regexp -all -inline {\nXh_code(\d) +code\d +code\d_h +rst_n rstb vstore vss +zarect_logic_hold1} $text] {
        incr held [expr {1 << $bit}]
    }
    list $logic $model $held [program_start_code [loaded_program]]
}

test start-code "the logic, the model, the held code and the d_cosim program agree" -body {
    lsort -unique [start_codes]
} -result 12

test start-code-program "a program with two start codes or none is refused" -body {
    set wrapper {P_0x1 .param/l "START_CODE" 0 3 7, C4<01110>;}
    set search  {P_0x2 .param/l "START_CODE" 0 4 10, C4<01100>;}
    set results {}
    foreach {name text} [list two.vvp "$wrapper\n$search\n" none.vvp "P_0x3 .param/l \"TRIM_SKEW\" 0 4 11, C4<00001>;\n" \
                             one.vvp "$search\n$search\n"] {
        set status [catch {program_start_code [variant $name $text]} result]
        lappend results $status $result
    }
    list [lindex $results 0] [string match {*carries the start codes 12 14} [lindex $results 1]] \
        [lindex $results 2] [string match {*carries no START_CODE} [lindex $results 3]] \
        [lindex $results 4] [lindex $results 5]
} -result {1 1 1 1 0 12}

# Every code line is held exactly once, high by a hold or low by a pull-down.
test start-code-read "each code line has one hold and both start codes are read" -body {
    global root
    set text [read_text [file join $root cells zarect_logic_supply.sp]]
    set bits {}
    foreach {-> bit} [regexp -all -inline {\nXh_code(\d) } $text] {lappend bits $bit}
    foreach {-> bit} [regexp -all -inline {\nXMh_code(\d) +code\d +rstb +vss} $text] {lappend bits $bit}
    list [lsort $bits] [llength [start_codes]]
} -result {{0 1 2 3 4} 4}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
