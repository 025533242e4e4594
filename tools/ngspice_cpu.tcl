#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# ngspice_cpu.tcl    CPU time of the calling ngspice run
# ----------------------------------------------------------------------------

# ngspice's own analysis time is wall-clock time on this build, so a run on
# a shared machine would read long. A deck calls this through its shell
# command as its last line, and the CPU is read from /proc for the nearest
# ngspice above this process, user and system time together.

proc stat_fields {pid} {
    set channel [open /proc/$pid/stat r]
    set text [read $channel]
    close $channel
    # the command name is in parentheses and may hold spaces
    set close [string last ")" $text]
    if {$close < 0} {
        error "unreadable /proc/$pid/stat"
    }
    set name [string range $text [expr {[string first "(" $text] + 1}] [expr {$close - 1}]]
    return [list $name {*}[string range $text [expr {$close + 2}] end]]
}

set ticks [exec getconf CLK_TCK]
set pid [pid]
while {1} {
    set fields [stat_fields $pid]
    if {[lindex $fields 0] eq "ngspice"} {
        break
    }
    # field 4 of stat, the parent, is the second after the name
    set pid [lindex $fields 2]
    if {$pid <= 1} {
        puts "ngspice cpu: no ngspice above this process"
        exit 1
    }
}

# utime and stime are fields 14 and 15 of stat
set user [lindex $fields 12]
set system [lindex $fields 13]
puts [format "ngspice cpu: %.2f s" [expr {double($user + $system)/$ticks}]]
