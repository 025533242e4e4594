#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# settle_tests.tcl    known-answer cases for the settled-figure extrapolation
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. tools settle.tcl]

# Window means of an exponential a + b exp(-t / tau) over equal windows of
# width w ending at the given times, each found by integrating in closed form.
proc windows {a b tau w ends} {
    set means {}
    foreach t $ends {
        set t0 [expr {$t - $w}]
        lappend means [expr {$a + $b * $tau * (exp(-$t0 / $tau) - exp(-$t / $tau)) / $w}]
    }
    return $means
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set ends {0.4 0.85 1.3}

# ---------------------------------------------------------------- settling curves
test rising-exponential {a rising record settles at its stated value} -body {
    set fit [settle::fit [windows 89.2 -120.0 0.44 0.2186 $ends]]
    list [close_to [dict get $fit settled] 89.2 1e-9] [dict get $fit shape] \
        [close_to [settle::time_constant $fit 0.45] 0.44 1e-9] \
        [expr {[dict get $fit correction] > 0}]
} -result {1 settling 1 1}

test falling-exponential {a falling record settles at its stated value, its correction negative} -body {
    set fit [settle::fit [windows 515.0 40.0 0.30 0.2186 $ends]]
    list [close_to [dict get $fit settled] 515.0 1e-9] \
        [close_to [settle::time_constant $fit 0.45] 0.30 1e-9] \
        [expr {[dict get $fit correction] < 0}]
} -result {1 1 1}

test correction-size {the correction of a rising record is what is left after the third window} -body {
    set record [windows 100.0 -50.0 0.44 0.2186 $ends]
    set fit [settle::fit $record]
    close_to [dict get $fit correction] [expr {100.0 - [lindex $record 2]}] 1e-9
} -result 1

test judged-within {a record 0.5% from settled passes a 1% limit} -body {
    set fit [settle::judge {99.0 99.375 99.5}]
    list [dict get $fit ok] [format %.4f [dict get $fit settled]] \
        [format %.3f [dict get $fit correction_pct]]
} -result {1 99.5625 0.063}

test judged-over {a record still 3% from settled fails a 1% limit and says so} -body {
    set fit [settle::judge [windows 100.0 -60.0 0.44 0.2186 {0.2 0.35 0.5}]]
    list [dict get $fit ok] [string match "the correction is *over 1%" [dict get $fit reason]]
} -result {0 1}

test flat-record {differences within 0.1% of the figure in either order are a level} -body {
    set up [settle::fit {89.20 89.23 89.21}]
    set down [settle::fit {89.23 89.20 89.22}]
    list [dict get $up shape] [dict get $up settled] [dict get $up correction] \
        [dict get $down shape] [dict get $down settled]
} -result {flat 89.21 0.0 flat 89.22}

test settled-record {a noise-level last step after a larger first step is settled, in both orders} -body {
    set down [settle::fit {0.195223 0.194869 0.194896}]
    set up [settle::fit {0.194500 0.194869 0.194850}]
    list [dict get $down shape] [dict get $down settled] [dict get $down correction] \
        [dict get $up shape] [dict get $up settled]
} -result {settled 0.194896 0.0 settled 0.19485}

test settled-over-floor {a last step just over the floor after a larger first step does not fit} -body {
    settle::fit {0.195223 0.194869 0.195090}
} -returnCodes error -match glob -result {*do not fit a settling curve}

# ---------------------------------------------------------------- records that do not fit
test reversed-record {a rising record read back to front does not fit} -body {
    settle::fit [lreverse [windows 89.2 -120.0 0.44 0.2186 $ends]]
} -returnCodes error -match glob -result {the windows * do not fit a settling curve}

test turning-record {a record that rises then falls by more than the floor does not fit} -body {
    settle::fit {10.0 20.0 15.0}
} -returnCodes error -match glob -result {*do not fit a settling curve}

test judge-does-not-fit {judge reports a record that does not fit without failing} -body {
    set fit [settle::judge {10.0 20.0 15.0}]
    list [dict get $fit ok] [string match "*do not fit*" [dict get $fit reason]]
} -result {0 1}

test too-short {two windows are too short a record to fit} -body {
    settle::fit {88.0 89.0}
} -returnCodes error -result {a settled figure needs three windows, got 2: 88.0 89.0}

test garbled-window {a window that is not a number fails} -body {
    settle::fit {88.0 8x.9 89.2}
} -returnCodes error -result {window 2 is not a finite number: 8x.9}

test not-finite {a NaN window fails} -body {
    settle::fit {88.0 89.0 NaN}
} -returnCodes error -result {window 3 is not a finite number: NaN}

test zero-figure {a record that settles at zero has no relative correction} -body {
    settle::fit {0.0 0.0 0.0}
} -returnCodes error -match glob -result {the last window is zero*}

# ---------------------------------------------------------------- command
set tool [file join [file dirname [info script]] .. tools settle.tcl]

test command-offsets {the command prints the settled figure and each window's offset from it} -body {
    set text [exec tclsh $tool 0.45 99.0 99.375 99.5]
    list [regexp -line {^settled = 99.5625$} $text] [regexp -line {^w1_offset_pct = -0.565$} $text] \
        [regexp -line {^w3_offset_pct = -0.063$} $text]
} -result {1 1 1}

test command-garbled {the command fails on a garbled window} -body {
    catch {exec tclsh $tool 0.45 99.0 x 99.5} message
    string match "*window 2 is not a finite number: x*" $message
} -result 1

test command-five {the command fits the last three of five windows and gives the first's offset} -body {
    set text [exec tclsh $tool 0.45 97.0 98.0 99.0 99.375 99.5]
    list [regexp -line {^settled = 99.5625$} $text] [regexp -line {^w1_offset_pct = -2.574$} $text] \
        [regexp -line {^w5_offset_pct = -0.063$} $text]
} -result {1 1 1}

test command-garbled-early {the command fails on a garbled window before the last three} -body {
    catch {exec tclsh $tool 0.45 9x 98.0 99.0 99.375 99.5} message
    string match "*window 1 is not a finite number: 9x*" $message
} -result 1

test command-named {with --name every line carries the bench's figure name} -body {
    set text [exec tclsh $tool --name net_na 0.45 99.0 99.375 99.5]
    list [regexp -line {^net_na = 99.5625$} $text] [regexp -line {^net_na_correction_pct = 0.063$} $text] \
        [regexp -line {^settled = } $text]
} -result {1 1 0}

test command-bad-name {a figure name that is not a plain lower-case name fails} -body {
    catch {exec tclsh $tool --name Net-A 0.45 99.0 99.375 99.5} message
    string match "*--name needs a figure name*" $message
} -result 1

test command-short {the command fails on a record of two windows} -body {
    catch {exec tclsh $tool 0.45 99.0 99.5} message
    string match "*usage*" $message
} -result 1

# ---------------------------------------------------------------- windows in ngspice
# A stand-in current of 1 uA/us ramp, 2 uA clock pulses 19.06 ns wide at half
# height every 100.3 ns (a mean of 0.38006 uA) and 5 uA of carrier. A
# window of two clock periods ending at t, after its one-cycle average,
# reads the ramp at t - 100.3 ns - half an RF cycle plus the pulses' mean.
proc window_case {t_stop} {
    set deck "settle window case
Vload   load  0  0
Iramp   0  load  pwl(0 0 2u 2u)
Iclk    0  load  pulse(0 2u 0 1n 1n 18.06n 100.3n)
Icarry  0  load  sin(0 5u 915meg)
.control
option num_threads=1
save i(Vload)
tran 50p 1.3u 0 30p
[settle::window_control i(Vload) 1/915e6 200.6n 0.45u $t_stop]
.endc
.end
"
    set path [file join [tcltest::temporaryDirectory] settle_window_case.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    catch {exec ngspice -b $path 2>@1} log
    file delete $path
    return $log
}

test window-known {three windows of a ramp with clock and carrier ripple, in their order} -body {
    set log [window_case 1.3u]
    regexp -line {^windows (\S+) (\S+) (\S+)$} $log -> w1 w2 w3
    set half [expr {0.5 / 915.0e6 * 1e6}]
    set ok {}
    foreach value [list $w1 $w2 $w3] t {0.4 0.85 1.3} {
        lappend ok [close_to $value [expr {0.38006 + $t - 0.1003 - $half}] 2e-4]
    }
    set ok
} -result {1 1 1}

test window-before-run {a first window that would start before the run gives no windows} -body {
    set log [window_case 0.8u]
    list [regexp -line {^windows } $log] [regexp -line {^settle: the first window starts before the run} $log]
} -result {0 1}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
