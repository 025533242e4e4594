#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# census.tcl    ngspice CPU time of every sign-off run
# ----------------------------------------------------------------------------

namespace eval census {}

# ---------------------------------------------------------------- one log
# The CPU line comes from tools/ngspice_cpu.tcl at the end of every deck. A
# log without one, or with one that does not parse, stops the census.
proc census::cpu {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        if {![regexp {ngspice cpu: (.*)$} $line -> value]} {
            continue
        }
        if {![regexp {^([0-9]+(?:\.[0-9]*)?) s$} [string trim $value] -> seconds]} {
            error "$log: unparsed CPU line: $line"
        }
        set total [expr {$total + $seconds}]
        incr found
    }
    if {$found == 0} {
        error "$log: no ngspice CPU line"
    }
    set steps ""
    regexp -line {^Accepted timepoints = ([0-9]+)\s*$} $text -> steps
    set simulated ""
    regexp -line {^simulated time: (\S+) s\s*$} $text -> simulated
    if {$simulated ne "" && ![string is double -strict $simulated]} {
        error "$log: unparsed simulated time: $simulated"
    }
    return [list $total $steps $simulated]
}

# ---------------------------------------------------------------- one run folder
# A deck bench leaves run.log and a run.log.cmd that starts ngspice. A
# command bench leaves command.log, and each deck that it ran as NAME.sp
# beside NAME.log. A command bench that ran no deck (the logic and the flow)
# counts no CPU. A fault's folder holds a nested sign-off, whose run.log.cmd
# starts signoff, with its own run folders below it.
proc census::kind {dir} {
    if {[file exists $dir/command.log.cmd]} {
        return command
    }
    if {![file exists $dir/run.log.cmd]} {
        return none
    }
    set channel [open $dir/run.log.cmd r]
    set command [read $channel]
    close $channel
    if {[regexp {(^|[ /])ngspice -b } $command]} {
        return deck
    }
    return none
}

proc census::folder {dir} {
    set kind [kind $dir]
    if {$kind eq "deck"} {
        return [cpu $dir/run.log]
    }
    if {$kind ne "command"} {
        error "$dir: not a run folder"
    }
    set total 0.0
    set decks 0
    foreach deck [lsort [glob -nocomplain -directory $dir *.sp]] {
        set log [file rootname $deck].log
        if {[file tail $deck] eq "run.sp" || ![file exists $log]} {
            continue
        }
        set total [expr {$total + [lindex [cpu $log] 0]}]
        incr decks
    }
    if {$decks == 0} {
        return [list none "" ""]
    }
    return [list $total "" ""]
}

# ---------------------------------------------------------------- every run
# rows: {configuration bench point cpu_s steps simulated_s}
proc census::runs {root} {
    set rows {}
    set folders {}
    foreach config [lsort [glob -nocomplain -type d -directory $root *]] {
        # signoff sim's folders are design runs, not sign-off runs
        if {[string match *.sim.* [file tail $config]]} {
            continue
        }
        set queue [list $config]
        while {[llength $queue]} {
            set queue [lassign $queue dir]
            if {[kind $dir] ne "none"} {
                lappend folders [list [file tail $config] $dir]
                continue
            }
            lappend queue {*}[lsort [glob -nocomplain -type d -directory $dir *]]
        }
    }
    foreach entry $folders {
        lassign $entry config dir
        set parts [file split $dir]
        set at [lsearch -exact $parts spec]
        if {$at >= 0 && $at + 2 < [llength $parts]} {
            set bench [lindex $parts $at+1]
            set point [join [lrange $parts $at+2 end] /]
        } else {
            set bench [lindex $parts end-1]
            set point [lindex $parts end]
        }
        set fault [lsearch -exact $parts faults]
        if {$fault >= 0 && $fault + 1 < [llength $parts]} {
            set bench "$bench (fault [lindex $parts $fault+1])"
        }
        lassign [folder $dir] cpu steps simulated
        lappend rows [list $config $bench $point $cpu $steps $simulated]
    }
    if {![llength $rows]} {
        error "no sign-off run folder under $root"
    }
    return $rows
}

# rows as above; returns {bench runs cpu_s longest_s longest_point}, the
# costliest bench first
proc census::benches {rows} {
    set table [dict create]
    foreach row $rows {
        lassign $row config bench point cpu
        if {$cpu eq "none"} {
            continue
        }
        set key $config:$bench
        if {![dict exists $table $key]} {
            dict set table $key [list 0 0.0 -1.0 ""]
        }
        lassign [dict get $table $key] runs total longest where
        incr runs
        set total [expr {$total + $cpu}]
        if {$cpu > $longest} {
            set longest $cpu
            set where $point
        }
        dict set table $key [list $runs $total $longest $where]
    }
    set result {}
    dict for {key value} $table {
        lappend result [list $key {*}$value]
    }
    return [lsort -real -decreasing -index 2 $result]
}

# ---------------------------------------------------------------- report
proc census::report {root} {
    set rows [runs $root]
    puts [format "%-18s %-16s %-44s %9s %9s %9s" configuration bench point cpu_s steps sim_us]
    set total 0.0
    set counted 0
    foreach row $rows {
        lassign $row config bench point cpu steps simulated
        set shown ""
        if {$simulated ne ""} {
            set shown [format %.3f [expr {$simulated*1e6}]]
        }
        if {$cpu eq "none"} {
            puts [format "%-18s %-16s %-44s %9s" $config $bench $point "no ngspice"]
            continue
        }
        puts [format "%-18s %-16s %-44s %9.1f %9s %9s" $config $bench $point $cpu $steps $shown]
        set total [expr {$total + $cpu}]
        incr counted
    }
    puts ""
    puts [format "%-34s %5s %12s %12s  %s" bench runs cpu_min longest_min "longest run"]
    foreach entry [benches $rows] {
        lassign $entry key runs cpu longest where
        puts [format "%-34s %5d %12.1f %12.1f  %s" $key $runs [expr {$cpu/60}] [expr {$longest/60}] $where]
    }
    puts ""
    puts [format "total ngspice CPU: %.1f min over %d runs" [expr {$total/60}] $counted]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff"}]
    if {[catch {census::report $root} message]} {
        puts stderr "census: $message"
        exit 1
    }
}
