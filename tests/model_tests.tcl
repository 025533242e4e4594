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

proc run_model {params} {
    global model
    set status [catch {exec vvp -n $model +params=$params 2>@1} output]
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

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
