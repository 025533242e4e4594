#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# codemap.tcl    code map runs and the compare error limit
# ----------------------------------------------------------------------------

namespace eval codemap {
    # ngspice runs side by side, one thread each
    variable jobs 8
}

# ---------------------------------------------------------------- error limit
# rows: a list of {code iout_ua vsense_mv} for one corner and coil. The climb
# can stop at a code only where the step of vsense towards its better
# neighbour is smaller than the compare path's error, so the limit is the
# smallest such step from any code that delivers under the floor. A step
# that falls towards the better code is returned as it is (negative), because
# the replica then points the climb the wrong way.
proc codemap::limit {rows floor} {
    set table [dict create]
    foreach row $rows {
        if {[llength $row] != 3} {
            error "code map row is not {code iout_ua vsense_mv}: $row"
        }
        lassign $row code iout vsense
        foreach value $row {
            if {![string is double -strict $value]} {
                error "code map row has a value that is not a number: $row"
            }
        }
        dict set table [expr {int($code)}] [list $iout $vsense]
    }
    if {[dict size $table] < 2} {
        error "code map has fewer than two codes"
    }
    set limit ""
    set at ""
    foreach code [lsort -integer [dict keys $table]] {
        lassign [dict get $table $code] iout vsense
        if {$iout >= $floor} continue
        set best ""
        foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
            if {![dict exists $table $neighbour]} continue
            lassign [dict get $table $neighbour] other_iout other_vsense
            if {$other_iout > $iout && ($best eq "" || $other_iout > [lindex $best 1])} {
                set best [list $neighbour $other_iout $other_vsense]
            }
        }
        if {$best eq ""} continue
        set step [expr {[lindex $best 2] - $vsense}]
        if {$limit eq "" || $step < $limit} {
            set limit $step
            set at $code
        }
    }
    return [list $limit $at]
}

# ---------------------------------------------------------------- runs
# Reads the figures of one run's log; a run that printed no current or level
# is an error, never a missing row.
proc codemap::figures {log} {
    set file [open $log]
    set text [read $file]
    close $file
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(iout_ua|vsense_mv) = (\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    foreach name {iout_ua vsense_mv} {
        if {![dict exists $found $name]} {
            error "$log printed no $name"
        }
    }
    return [list [dict get $found iout_ua] [dict get $found vsense_mv]]
}

# The fine-step record prints the frozen rf amplitude and the window's
# drift as well, and every one of them must be there.
proc codemap::step_figures {log} {
    set file [open $log]
    set text [read $file]
    close $file
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(iout_ua|iout_drift_pct|vsense_mv|rf_peak_v|rf_frozen_v) = (\S+)\s*$} \
                $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$log: $name is not a number: $value"
            }
            dict set found $name $value
        }
    }
    foreach name {iout_ua iout_drift_pct vsense_mv rf_peak_v rf_frozen_v} {
        if {![dict exists $found $name]} {
            error "$log printed no $name"
        }
    }
    return $found
}

# ---------------------------------------------------------------- step change
# coarse and fine: lists of {code iout_ua} at a step and at half of it. The
# change is the largest |fine - coarse| over the codes run at both, in
# percent of the fine figure, with its code.
proc codemap::step_change {coarse fine} {
    foreach name {coarse fine} {
        set table_$name [dict create]
        foreach row [set $name] {
            if {[llength $row] != 2} {
                error "step row is not {code iout_ua}: $row"
            }
            lassign $row code iout
            if {![string is integer -strict $code] || ![string is double -strict $iout] || $iout <= 0} {
                error "step row has a code or a current that is not a number: $row"
            }
            dict set table_$name $code $iout
        }
    }
    set worst ""
    set at ""
    foreach code [lsort -integer [dict keys $table_fine]] {
        if {![dict exists $table_coarse $code]} continue
        set change [expr {100.0 * abs([dict get $table_fine $code] - [dict get $table_coarse $code]) /
                          [dict get $table_fine $code]}]
        if {$worst eq "" || $change > $worst} {
            set worst $change
            set at $code
        }
    }
    if {$worst eq ""} {
        error "no code was run at both steps"
    }
    return [list $worst $at]
}

# The code map at one corner and coil at a step and, for some of its codes,
# at half of it, each over whole beat periods, into build/records. Prints
# every code's figures and the largest change that halving the step made.
proc codemap::step_run {corner coil codes step half_codes window} {
    set half [expr {[string trimright $step p] / 2.0}]p
    set results [dict create]
    foreach {tmax list} [list $step $codes $half $half_codes] {
        set out build/records/codemap_step_$tmax
        catch {exec signoff sim signoff/zarect.toml codemap --corner $corner --samples 0 \
            --at coil=$coil --at code=[join $list ,] --at tmax=$tmax --at window=$window \
            -j [llength $list] --out $out >@ stdout 2>@ stderr}
        foreach code $list {
            set dir [codemap::run_folder $out/spec/codemap $corner $coil $code]
            dict set results $tmax $code [codemap::step_figures [file join $dir run.log]]
        }
    }
    puts "code map at $corner, coil $coil, window [format %.4g $window] s"
    foreach tmax [list $step $half] {
        dict for {code found} [dict get $results $tmax] {
            puts [format "  step %-5s code %2d  %7.4f uA  drift %+6.3f%%  vsense %8.3f mV  rf %6.4f V searching, %6.4f V frozen" \
                $tmax $code [dict get $found iout_ua] [dict get $found iout_drift_pct] \
                [dict get $found vsense_mv] [dict get $found rf_peak_v] [dict get $found rf_frozen_v]]
        }
    }
    set coarse {}
    set fine {}
    dict for {code found} [dict get $results $step] {lappend coarse [list $code [dict get $found iout_ua]]}
    dict for {code found} [dict get $results $half] {lappend fine [list $code [dict get $found iout_ua]]}
    lassign [codemap::step_change $coarse $fine] change at
    puts [format "  halving the step from %s moves the delivered current by at most %.2f%% (code %d)" \
        $step $change $at]
}

# The folder of one run. signoff names it by corner and by each parameter
# as it printed it (code 12 as 12.0), in an order of its own, so the name
# is matched by its parts; none or more than one is an error.
proc codemap::run_folder {root corner coil code} {
    set found {}
    foreach dir [glob -nocomplain -directory $root -types d "${corner}_*"] {
        set rest [string range [file tail $dir] [string length "${corner}_"] end]
        if {![regexp {(^|_)code_([0-9.]+)(_|$)} $rest -> - run_code]} continue
        if {![regexp {(^|_)coil_([0-9.]+)(_|$)} $rest -> - run_coil]} continue
        if {[regexp {(^|_)sample_} $rest]} continue
        if {$run_code == $code && $run_coil == $coil} {
            lappend found $dir
        }
    }
    if {[llength $found] != 1} {
        error "no single run folder for $corner, coil $coil, code $code ([llength $found] found)"
    }
    return [lindex $found 0]
}

# signoff sim exits 1 when a row misses, also a row that the bench prints at
# a corner which it does not judge there (bank_off_q at fast_hot). Its
# figures still stand, so only a run that printed none is an error.
proc codemap::bank_peak {corner coil} {
    catch {exec signoff sim signoff/zarect.toml bank --corner $corner --samples 0 2>@1} output
    foreach name {c_code0_ff lsb_ff c_node_ff} {
        if {![regexp "$name=(\[-0-9.eE+\]+)" $output -> value]} {
            error "bank bench at $corner printed no $name"
        }
        set $name $value
    }
    return [expr {round(($c_node_ff/$coil - $c_code0_ff)/$lsb_ff)}]
}

proc codemap::run {corners coils} {
    set results {}
    foreach corner $corners {
        foreach coil $coils {
            set peak [codemap::bank_peak $corner $coil]
            set codes {}
            for {set code [expr {$peak - 5}]} {$code <= $peak + 5} {incr code} {
                if {$code >= 0 && $code <= 31} {lappend codes $code}
            }
            # Each run's figures are read from its own log below, so a
            # missed row ends nothing here and a run without figures fails.
            catch {exec signoff sim signoff/zarect.toml codemap --corner $corner --samples 0 \
                --at coil=$coil --at code=[join $codes ,] -j $::codemap::jobs >@ stdout 2>@ stderr}
            set rows {}
            foreach code $codes {
                set dir [codemap::run_folder build/signoff/zarect.sim.codemap/spec/codemap \
                    $corner $coil $code]
                lappend rows [concat $code [codemap::figures [file join $dir run.log]]]
            }
            set floor [expr {$coil == 1.0 ? 1.1 : 1.0}]
            lassign [codemap::limit $rows $floor] limit at
            lappend results [list $corner $coil $rows $limit $at]
        }
    }
    return $results
}

# ---------------------------------------------------------------- main
if {[info exists argv0] && [file tail $argv0] eq "codemap.tcl" && [lindex $argv 0] eq "step"} {
    codemap::step_run {*}[lrange $argv 1 end]
} elseif {[info exists argv0] && [file tail $argv0] eq "codemap.tcl"} {
    set corners [expr {[llength $argv] > 0 ? [lindex $argv 0] : {tt slow_cold fast_hot}}]
    set coils   [expr {[llength $argv] > 1 ? [lindex $argv 1] : {0.9 1.0 1.1}}]
    if {[llength $argv] > 2} {
        set codemap::jobs [lindex $argv 2]
    }
    foreach result [codemap::run $corners $coils] {
        lassign $result corner coil rows limit at
        puts "corner $corner coil $coil"
        foreach row $rows {
            puts [format "  code %2d  %7.3f uA  %8.2f mV" {*}$row]
        }
        puts "  error limit [expr {$limit eq {} ? {none} : [format {%.2f mV from code %d} $limit $at]}]"
    }
}
