#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# stage_budget.tcl    rectifier candidates compared at equal node budget
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]

namespace eval budget {
    variable config  signoff/zarect.toml
    variable bench   stage_budget
    variable jobs    2

    # name, then stages and diode width in um
    variable candidates {
        a  {3  10.0}
        b  {4   7.5}
        c  {4  10.0}
        d  {3  12.0}
    }

    # The budget corner sets each candidate's coil, so it runs first.
    variable budget_corner slow_cold
    variable corners       {slow_cold tt fast_hot}
    variable coils         {0p9 1p0 1p1}
    variable levels        {0p9 0p94}
}

proc budget::fail {message} {
    puts stderr "stage budget: $message"
    exit 1
}

proc budget::usage {} {
    fail "usage: tclsh tools/stage_budget.tcl OUT \[-start_ff FF\] \[CANDIDATE ...\], with candidates\
          from [join [dict keys $budget::candidates] {, }]"
}

# ---------------------------------------------------------------- runs
# Each job is one candidate at one corner, and at most jobs of them run at
# once, each a single ngspice at a time.
proc budget::run_all {out specs} {
    variable config
    variable bench
    variable jobs
    while {[llength $specs]} {
        set batch [lrange $specs 0 [expr {$jobs - 1}]]
        set specs [lrange $specs $jobs end]
        set pipes {}
        foreach spec $batch {
            lassign $spec name corner options
            set folder [file join $out ${name}_$corner]
            file delete -force $folder
            set command [list signoff sim $config $bench -j 1 --corner $corner --samples 0 \
                             {*}$options --out $folder]
            lappend pipes $spec [open "|$command 2>@1" r]
        }
        foreach {spec pipe} $pipes {
            lassign $spec name corner
            set text [read $pipe]
            if {[catch {close $pipe} message]} {
                puts stderr $text
                fail "candidate $name at $corner: signoff sim stopped ($message)"
            }
        }
    }
}

proc budget::figures {out name corner} {
    set logs [glob -nocomplain [file join $out ${name}_$corner spec * * command.log]]
    if {[llength $logs] != 1} {
        fail "candidate $name at $corner left [llength $logs] command logs under $out, not one"
    }
    set handle [open [lindex $logs 0] r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z0-9_]+) = (-?[0-9.eE+-]+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc budget::get {figures name corner key} {
    if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
        fail "candidate $name at $corner printed no $key"
    }
    dict get $figures $key
}

# ---------------------------------------------------------------- main
if {[llength $argv] < 1} {
    budget::usage
}
set out [file normalize [lindex $argv 0]]
set chosen [lrange $argv 1 end]
set common {}
if {[lindex $chosen 0] eq "-start_ff"} {
    set start_ff [lindex $chosen 1]
    if {![string is double -strict $start_ff] || !($start_ff > 0)} {
        budget::usage
    }
    lappend common --at start_ff=$start_ff
    set chosen [lrange $chosen 2 end]
}
if {![llength $chosen]} {
    set chosen [dict keys $budget::candidates]
}
foreach name $chosen {
    if {![dict exists $budget::candidates $name]} {
        budget::usage
    }
}
cd $root
file mkdir $out

set specs {}
foreach name $chosen {
    lassign [dict get $budget::candidates $name] stages width
    lappend specs [list $name $budget::budget_corner [list --at stages=$stages --at width_um=$width {*}$common]]
}
budget::run_all $out $specs

set results [dict create]
set specs {}
foreach name $chosen {
    lassign [dict get $budget::candidates $name] stages width
    set figures [budget::figures $out $name $budget::budget_corner]
    set coil [budget::get $figures $name $budget::budget_corner coil_nh]
    dict set results $name $budget::budget_corner $figures
    foreach corner $budget::corners {
        if {$corner ne $budget::budget_corner} {
            lappend specs [list $name $corner [list --at stages=$stages --at width_um=$width \
                                                   --at coil_nh=$coil {*}$common]]
        }
    }
}
budget::run_all $out $specs
foreach name $chosen {
    foreach corner $budget::corners {
        dict set results $name $corner [budget::figures $out $name $corner]
    }
}

# ---------------------------------------------------------------- inputs
set first [dict get $results [lindex $chosen 0] $budget::budget_corner]
puts "Node at code 0 besides the rectifier (estimates):"
foreach key {input_pad_ff input_wiring_ff input_sense_ff input_bank_code0_ff} {
    puts [format "  %-22s %6.1f fF" [string range $key 6 end] [dict get $first $key]]
}
puts "Bank LSB and the drawn bank's Q at codes 0, 16 and 31 (Q applied to the budget's capacitance):"
foreach corner $budget::corners {
    set figures [dict get $results [lindex $chosen 0] $corner]
    puts [format "  %-10s LSB %5.2f fF   Q %6.1f %6.1f %6.1f" $corner [dict get $figures input_lsb_ff] \
              [dict get $figures input_bank_q0] [dict get $figures input_bank_q16] \
              [dict get $figures input_bank_q31]]
}
puts [format "Parasitics per stage: pump-node wiring %.2f fF and bottom plate %.2f fF on the pump node,\
              top plate %.2f fF on rf" [dict get $first stage_wire_ff] [dict get $first stage_bottom_ff] \
          [dict get $first stage_top_ff]]
puts ""

# ---------------------------------------------------------------- table
puts "Model after calibration at vstore 1.0 V and -18 dBm, and the charging step's net current at"
puts [format "0.9 V and 0.94 V with a lossless %.1f fF start capacitance on the bank side:" \
          [dict get $first input_start_ff]]
puts ""
puts [format "%-4s %-6s %-10s %7s %7s %6s   %-23s   %-23s   %-23s" cand stages corner cin_fF \
          coil_nH code0 "iout uA (code) coil 0.9" "1.0" "1.1"]
foreach name $chosen {
    lassign [dict get $budget::candidates $name] stages width
    foreach corner $budget::corners {
        set f [dict get $results $name $corner]
        set line [format "%-4s %-6s %-10s %7.2f %7.2f %6.1f" $name "${stages}x$width" $corner \
                      [budget::get $f $name $corner cin_ff] [budget::get $f $name $corner coil_nh] \
                      [budget::get $f $name $corner code0_ff]]
        foreach coil $budget::coils {
            append line [format "   %7.3f (%2d) tuned %5.1f" [budget::get $f $name $corner iout_ua_coil$coil] \
                             [expr {int([budget::get $f $name $corner code_coil$coil])}] \
                             [budget::get $f $name $corner tuned_code_coil$coil]]
        }
        puts $line
    }
}
puts ""
puts [format "%-4s %-10s   %-27s   %-27s" cand corner "net nA at 0.9 V, coil 0.9 1.0 1.1" \
          "at 0.94 V, coil 0.9 1.0 1.1"]
foreach name $chosen {
    foreach corner $budget::corners {
        set f [dict get $results $name $corner]
        set line [format "%-4s %-10s" $name $corner]
        foreach level $budget::levels {
            append line "  "
            foreach coil $budget::coils {
                append line [format " %8.1f" [budget::get $f $name $corner start_${level}_coil${coil}_net_na]]
            }
        }
        puts $line
    }
}

# ---------------------------------------------------------------- comparison
# The detuned coils set the design's floor, so each corner is compared by its
# lowest delivered current over the three coils, and then at nominal.
puts ""
set reference [lindex $chosen 0]
puts "Delivered current against candidate $reference, lowest over the three coils and at coil 1.0:"
foreach corner $budget::corners {
    foreach measure {lowest nominal} {
        set line [format "  %-10s %-8s" $corner $measure]
        set base ""
        foreach name $chosen {
            set f [dict get $results $name $corner]
            if {$measure eq "lowest"} {
                set value [tcl::mathfunc::min {*}[lmap coil $budget::coils {
                    budget::get $f $name $corner iout_ua_coil$coil}]]
            } else {
                set value [budget::get $f $name $corner iout_ua_coil1p0]
            }
            if {$base eq ""} {
                set base $value
            }
            append line [format "   %s %6.3f uA (%+5.1f%%)" $name $value [expr {100.0 * ($value - $base) / $base}]]
        }
        puts $line
    }
}
