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
if {[info exists argv0] && [file tail $argv0] eq "codemap.tcl"} {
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
