#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model_bench.tcl    real-number model fitted and judged at one corner
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model fit.tcl]
source [file join $root tools settle.tcl]

namespace eval bench {
    variable frequency 915e6
    variable codes     32
    variable table     [file join $::root model corners.txt]
    variable codemap   [file join $::root tb codemap.sp]
    variable model     [file join $::root build rtl zarect_model.vvp]

    # front-end transient: sense off from 10 ns on, then three windows
    # 0.3 us apart judged by tools/settle.tcl. The judged run starts from the
    # levels that the 7 us cold record run of the same netlist reached (make
    # front-end-levels), so its windows differ by hundredths of a percent,
    # and against windows 0.45 us apart no judged figure moved by 0.02%. The
    # first window starts at 49 ns, after the match has rung up. Each window
    # is two bench clock periods of the current averaged over one RF cycle,
    # because windows of 200 RF cycles (2.18 periods) picked up 4.5 to 5.9 nA
    # of the clock's feedthrough.
    variable t_freeze  10n
    variable clocks    2
    variable cycles    200
    variable spacing   0.3e-6
    variable t_judged  0.85e-6
    variable t_record  7e-6
    variable max_step  15p
    variable levels    [file join $::root tb front_end_levels.txt]
    variable blocks    {xrect zarect_rectifier xbank zarect_bank xsense zarect_sense}

    # diode sweep and its fit around each diode's conduction peak
    variable sweep_top    0.60
    variable window_below 4.0
    variable window_above 0.5
    variable fit_rounds   3
}

proc bench::fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

proc bench::setting {name {default ""}} {
    if {[info exists ::env(SIGNOFF_$name)] && $::env(SIGNOFF_$name) ne ""} {
        return $::env(SIGNOFF_$name)
    }
    if {$default eq ""} {
        fail "SIGNOFF_$name is not set"
    }
    return $default
}

proc bench::number {name value} {
    if {![string is double -strict $value]} {
        fail "$name is not a number: $value"
    }
    return $value
}

proc bench::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc bench::read_file {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------- ngspice
# ngspice in batch mode can exit 0 after an error in a control block, so the
# log is searched as well. Returns the log and the CPU seconds it reported.
proc bench::spice {name deck} {
    variable dir
    set path [file join $dir $name.sp]
    set log  [file join $dir $name.log]
    write_file $path $deck
    set status [catch {exec ngspice -b $path >& $log} message]
    set text [read_file $log]
    if {$status} {
        fail "ngspice stopped on $name.sp ($message), see $log"
    }
    set line [log_failure $text]
    if {$line ne ""} {
        fail "ngspice on $name.sp: $line (see $log)"
    }
    set cpu ""
    regexp -line {^ngspice cpu: ([0-9.]+) s} $text -> cpu
    return [list $text $cpu]
}

# The first line of an ngspice log that marks a failed run, or nothing. A
# singular matrix that the operating point's dynamic gmin stepping then
# resolves is ngspice's own recovery, so it passes when the log says that
# the stepping completed.
proc bench::log_failure {text} {
    foreach pattern {{\merror\M} aborted {timestep too small} {no such vector}
                     {singular matrix}} {
        if {![regexp -nocase -line "^.*$pattern.*\$" $text line]} continue
        if {$pattern eq {singular matrix}
            && [regexp -line {^Note: Dynamic gmin stepping completed} $text]} continue
        return [string trim $line]
    }
    return ""
}

proc bench::cpu_line {} {
    return "shell tclsh [file join $::root tools ngspice_cpu.tcl]"
}

proc bench::deck_head {title} {
    return [join [list $title \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" ""] \n]
}

# ---------------------------------------------------------------- diode sweep
# The chain's nodes from vss to vstore: each stage's pump node, then its
# store, the last store being vstore.
proc bench::chain_nodes {stages} {
    set chain {0}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend chain p$stage [expr {$stage == $stages ? "vstore" : "v$stage"}]
    }
    return $chain
}

# A sweep of vstore against vss through all the diodes does not give one
# diode. Forward bias puts every inner node below the substrate, whose
# junctions then carry most of the current beyond 0.1 V a diode, and the body
# effect splits the voltage unevenly. Each diode of the rectifier instance is
# therefore swept in place instead, in its own copy of the cell, with the
# nodes on either side of it tied in two groups so that the others hold no
# voltage. Its source is held where it sits while it conducts in the
# running rectifier: a clamp's anode at its stage's lower store level, with
# its pump node moving down, and a rectifying diode's cathode at its stage's
# output level, with its pump node moving up. Every bulk is on vss, so each
# diode keeps its own sweep. levels holds vss, the inner store levels and
# vstore.
proc bench::diode_sweep {name levels step {division ""}} {
    variable dir
    variable sweep_top
    set stages [expr {[llength $levels] - 1}]
    set chain [chain_nodes $stages]
    set diodes [expr {2 * $stages}]
    set deck [deck_head "zarect model bench, rectifier diodes swept in place"]
    append deck "\nVsweep  sweep  0  0\n"
    for {set k 1} {$k <= $diodes} {incr k} {
        set stage [expr {($k + 1) / 2}]
        if {$k % 2} {
            set level [lindex $levels [expr {$stage - 1}]]
            set anode $level
            set cathode "$level - v(sweep)"
        } else {
            set level [lindex $levels $stage]
            set anode "$level + v(sweep)"
            set cathode $level
        }
        append deck "
* diode $k, [lindex $chain [expr {$k - 1}]] to [lindex $chain $k]
Vrf$k     rf$k     0        0
Xrect$k   rf$k     cathode$k 0  zarect_rectifier
Banode$k  anode$k  0        V = $anode
Bdrive$k  drive$k  0        V = $cathode
Vdiode$k  drive$k  cathode$k 0
"
        for {set node 1} {$node < $diodes} {incr node} {
            set group [expr {$node >= $k ? "cathode$k" : "anode$k"}]
            append deck "Vtie${k}_$node  xrect$k.[lindex $chain $node]  $group  0\n"
        }
    }
    append deck "
.control
option num_threads=1
set wr_singlescale
dc Vsweep -0.40 $sweep_top $step
"
    set names {}
    for {set k 1} {$k <= $diodes} {incr k} {
        append deck "let i$k = -i(Vdiode$k)\n"
        lappend names i$k
    }
    append deck "wrdata ${name}_raw.txt $names\n"
    if {$division ne ""} {
        lassign [division_deck $division $stages] circuit control
        set deck [string map [list "\n.control\n" "$circuit\n.control\n"] $deck]
        append deck $control
    }
    append deck "[cpu_line]\n.endc\n\n.end\n"
    lassign [spice $name $deck] log cpu

    set points [lrepeat $diodes {}]
    set count 0
    foreach line [split [read_file [file join $dir ${name}_raw.txt]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $diodes + 1} {
            fail "diode sweep line is not a voltage and $diodes currents: $line"
        }
        foreach value $fields {
            number "diode sweep value" $value
        }
        for {set k 0} {$k < $diodes} {incr k} {
            lset points $k end+1 [list [lindex $fields 0] [lindex $fields [expr {$k + 1}]]]
        }
        incr count
    }
    set expected [expr {int(round(($sweep_top + 0.40) / $step)) + 1}]
    if {$count != $expected} {
        fail "diode sweep has $count points, not $expected"
    }

    # one file a diode, in the form that fit::read_sweep reads back
    set sweeps {}
    for {set k 0} {$k < $diodes} {incr k} {
        set path [file join $dir ${name}_[expr {$k + 1}].txt]
        set lines {}
        foreach point [lindex $points $k] {
            lappend lines [format "%.6g %.6g" {*}$point]
        }
        write_file $path "[join $lines \n]\n"
        if {[catch {fit::read_sweep $path} sweep]} {
            fail $sweep
        }
        lappend sweeps $sweep
    }
    if {$division ne ""} {
        return [list $sweeps [division_drives $log $stages]]
    }
    return [list $sweeps]
}

# Is, N and Rsh of every diode, over the default forward window or over the
# window that the caller gives each.
proc bench::fit_diodes {sweeps temp_c {windows {}}} {
    set diodes {}
    set k 0
    foreach sweep $sweeps {
        incr k
        set window [expr {$windows eq "" ? "" : [lindex $windows [expr {$k - 1}]]}]
        if {[catch {fit::diode $sweep $temp_c $window} diode]} {
            fail "diode $k: $diode"
        }
        lappend diodes $diode
    }
    return $diodes
}

# The chain at the amplitude of the rounds' code gives each diode's drop
# and its conduction peak, the drive less the drop. The next fit takes each
# diode's exponential from its peak down by window_below NVT and up by
# window_above, where its mean current is made, and the store levels from
# the drops.
proc bench::operating_point {diodes drives amplitude vdd temp_c} {
    variable window_below
    variable window_above
    if {[catch {fit::chain $diodes $drives $amplitude $vdd $temp_c} chain]} {
        fail $chain
    }
    set windows {}
    set levels {0.0}
    set level 0.0
    set k 0
    foreach diode $diodes drive $drives drop [dict get $chain drops] {
        incr k
        set nvt [expr {[dict get $diode n] * [fit::thermal_voltage $temp_c]}]
        set peak [expr {$drive * $amplitude - $drop}]
        lappend windows [list [expr {$peak - $window_below * $nvt}] \
                              [expr {$peak + $window_above * $nvt}]]
        set level [expr {$level + $drop}]
        if {$k % 2 == 0} {
            lappend levels $level
        }
    }
    lset levels end $vdd
    return [list $windows $levels $chain]
}

# ---------------------------------------------------------------- pump division
# Each diode's drive is the RF amplitude across it over the amplitude on rf.
# The pump capacitor divides against the diodes and the wiring on its pump
# node, and the store levels ripple in phase through the diodes' overlap, so
# the drive of a rectifying diode, from pump node to store, is smaller again.
# An AC run of a seventh rectifier with vstore held, in the first sweep's
# deck, gives both. Its operating point leaves the inner nodes at their
# leakage levels, which moves the ratios by less than 0.3% against the
# running levels, and the running rectifier's fundamentals match them to
# 0.1% at tt.
proc bench::division_deck {vdd stages} {
    set circuit "
* pump division
Vrfdiv     rfdiv     0        dc 0 ac 1
Vstorediv  storediv  0        $vdd
Xdivision  rfdiv     storediv 0  zarect_rectifier
"
    set control "\nac lin 1 915e6 915e6\n"
    set nodes [lreplace [chain_nodes $stages] end end storediv]
    set names {}
    for {set k 1} {$k <= 2 * $stages} {incr k} {
        set pump [lindex $nodes [expr {2 * (($k + 1) / 2) - 1}]]
        set other [lindex $nodes [expr {$k % 2 ? $k - 1 : $k}]]
        set pump "v(xdivision.$pump)"
        set other [expr {$other eq "0" ? "" : $other eq "storediv" ? " - v(storediv)"
                         : " - v(xdivision.$other)"}]
        append control "let drive$k = mag($pump$other)\n"
        lappend names "\$&drive$k"
    }
    append control "echo \"drives [join $names]\"\n"
    list $circuit $control
}

proc bench::division_drives {log stages} {
    set count [expr {2 * $stages}]
    if {![regexp -line {^drives (.*)$} $log -> values] || [llength $values] != $count} {
        fail "the pump division run printed no $count drives"
    }
    foreach value $values {
        number "pump division" $value
        if {!($value > 0.5 && $value <= 1.0)} {
            fail "a pump division of $value is not between 0.5 and 1"
        }
    }
    return $values
}

# ---------------------------------------------------------------- bank
# The table holds everything on rf but the pad (cpad_ff), the rectifier
# (cin_ff and its fitted diodes) and the coil: the bank, the replica
# detector with en low and the 10 fF wire estimate that zarect_core places
# on rf. The codes are driven through the logic's 1 kohm output resistance
# and vstore through the load's 10 ohm, as in the code map.
proc bench::bank_table {vdd} {
    variable codes
    variable frequency
    set deck [deck_head "zarect model bench, bank admittance on rf at 915 MHz"]
    append deck "
Vrf     rf      0        dc 0 ac 1
Vload   load    0        $vdd
Rload   load    vstore   10
Ven     en_src  0        0
Ren     en_src  en       1k
"
    foreach bit {4 3 2 1 0} {
        append deck "Vbit$bit   bit$bit    0        0\n"
        append deck "Rcode$bit  bit$bit    code$bit    1k\n"
    }
    append deck "Xbank   rf code4 code3 code2 code1 code0 vstore 0  zarect_bank
Xsense  rf en vsense vstore 0                    zarect_sense
Cwire   rf 0 10f

.control
option num_threads=1
"
    # A failed AC run would leave the last plot's current in place, so
    # each run starts with no plot to read.
    for {set code 0} {$code < $codes} {incr code} {
        foreach bit {4 3 2 1 0} {
            set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
            append deck "alter Vbit$bit dc = $level\n"
        }
        append deck "destroy all
ac lin 1 $frequency $frequency
let g = real(-i(Vrf))
let b = imag(-i(Vrf))
echo \"admittance $code \$&g \$&b\"
"
    }
    append deck "[cpu_line]\n.endc\n\n.end\n"
    lassign [spice bank $deck] log

    set table [dict create]
    foreach line [split $log \n] {
        if {![string match admittance* $line]} continue
        if {![regexp {^admittance (\d+) (\S+) (\S+)$} [string trim $line] -> code g b]} {
            fail "bank line is not a code and an admittance: $line"
        }
        if {[dict exists $table $code]} {
            fail "bank code $code was printed twice"
        }
        if {[catch {fit::bank $frequency $g $b} result]} {
            fail "bank code $code: $result"
        }
        dict set table $code $result
    }
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $table $code]} {
            fail "bank code $code has no admittance"
        }
    }
    return $table
}

# ---------------------------------------------------------------- fixed values
proc bench::fixed_values {corner} {
    variable table
    set columns {}
    set values [dict create]
    set number 0
    foreach line [split [read_file $table] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "corners"} {
            set columns [lrange $fields 1 end-1]
            continue
        }
        if {$columns eq ""} {
            fail "line $number of $table comes before its corners line"
        }
        set count [llength $columns]
        if {[llength $fields] < $count + 2} {
            fail "line $number of $table has no value for every corner and no source: $line"
        }
        set index [lsearch -exact $columns $corner]
        if {$index < 0} {
            fail "$table has no column for corner $corner"
        }
        set value [lindex $fields [expr {$index + 1}]]
        if {![string is double -strict $value]} {
            fail "line $number of $table gives $corner no number: $line"
        }
        dict set values [lindex $fields 0] $value
    }
    return $values
}

# The netlist names each block's view in the comment line above it.
proc bench::views {} {
    set views {}
    foreach line [split [read_file $::env(SIGNOFF_NETLIST)] \n] {
        if {[regexp {^\* (zarect_\w+)(, extracted by (?:Magic|the project))?$} $line -> cell extracted]} {
            lappend views "$cell [expr {$extracted eq {} ? {schematic} : {extracted}}]"
        }
    }
    if {$views eq ""} {
        fail "$::env(SIGNOFF_NETLIST) names no block"
    }
    return [join $views ", "]
}

# ---------------------------------------------------------------- model
proc bench::write_params {path corner diodes drives bank fixed} {
    variable codes
    set lines [list "# model bench at $corner, fitted values first"]
    lappend lines [format "%-14s %s" temp_c [setting TEMP]]
    set k 0
    foreach diode $diodes drive $drives {
        incr k
        lappend lines [format "%-14s %.6g" is_$k [dict get $diode is]]
        lappend lines [format "%-14s %.6g" n_$k [dict get $diode n]]
        lappend lines [format "%-14s %.6g" rsh_$k [dict get $diode rsh]]
        lappend lines [format "%-14s %.6g" drive_$k $drive]
    }
    lappend lines [format "%-14s %s" vstore_v [setting VDD]]
    lappend lines [format "%-14s %s" coil_factor [setting COIL 1.0]]
    lappend lines [format "%-14s %s" pav_dbm [setting PAV_DBM -18]]
    for {set code 0} {$code < $codes} {incr code} {
        lappend lines [format "%-14s %.6g" bank_c_ff_$code \
            [expr {1e15 * [dict get $bank $code c]}]]
        lappend lines [format "%-14s %.6g" bank_q_$code [dict get $bank $code q]]
    }
    lappend lines "" "# model/corners.txt"
    dict for {name value} $fixed {
        lappend lines [format "%-14s %s" $name $value]
    }
    write_file $path "[join $lines \n]\n"
}

# The fit's first round runs the model's exhaustive sweep alone, for the best
# code and its amplitude, and the later rounds give it that code, so that it
# solves the match at that code alone. mode is full, best or a code.
proc bench::run_model {params {mode full}} {
    variable model
    if {![file exists $model]} {
        if {[catch {exec make -s -C $::root build/rtl/zarect_model.vvp 2>@1} message]} {
            fail "the model did not build: $message"
        }
    }
    set options [list +params=$params]
    if {$mode eq "best"} {
        lappend options +best
    } elseif {$mode ne "full"} {
        lappend options +code=$mode
    }
    if {[catch {exec vvp -n $model {*}$options 2>@1} output]} {
        fail "the model stopped on $params: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z_]+) = (-?[0-9.]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set names [expr {$mode eq "full"
                     ? {code code_pct iout_ua best_code va_mv forced_plus_code forced_plus_pct
                        forced_minus_code forced_minus_pct forced_loss_pct cal_min_v cal_droop_mv
                        cal_margin_mv cal_store_pf}
                     : {code va_mv iout_ua}}]
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "the model printed no $name"
        }
    }
    if {$mode eq "full" && ![dict exists $figures release_us] && ![dict exists $figures stall_v]} {
        fail "the model printed neither release_us nor stall_v"
    }
    return $figures
}

# ---------------------------------------------------------------- front end
# The inner nodes of the blocks on rf, from the netlist that the run
# simulates: every node of a device line in their subcircuits that is not a
# port. These are the stores, pump plates, off drains and the replica's hold
# that charge slower than the match.
proc bench::inner_nodes {} {
    variable blocks
    set text [read_file $::env(SIGNOFF_NETLIST)]
    set nodes {}
    foreach {instance cell} $blocks {
        if {![regexp -line "^\\.subckt $cell (.*)\$" $text -> ports]} {
            fail "the netlist has no subcircuit $cell"
        }
        set from [string first "\n.subckt $cell " "\n$text"]
        set to [string first "\n.ends" $text $from]
        set body [string range $text $from $to]
        set inner {}
        foreach line [split $body \n] {
            set words [regexp -all -inline {\S+} $line]
            switch -regexp -- [string index [lindex $words 0] 0] {
                {[Xx]} {
                    set terminals {}
                    foreach word [lrange $words 1 end] {
                        if {[string first = $word] >= 0} break
                        lappend terminals $word
                    }
                    set terminals [lrange $terminals 0 end-1]
                }
                {[CcRrMm]} { set terminals [lrange $words 1 2] }
                default    { set terminals {} }
            }
            foreach node $terminals {
                if {$node ni $ports && $node ne "0" && $node ni $inner} {
                    lappend inner $node
                }
            }
        }
        if {![llength $inner]} {
            fail "the subcircuit $cell has no inner node"
        }
        foreach node [lsort $inner] {
            lappend nodes xdut.$instance.$node
        }
    }
    return $nodes
}

# The recorded levels of one corner and power as .ic lines, with the code
# they were recorded at. A missing file, corner or node fails.
proc bench::recorded_levels {corner pav_dbm nodes} {
    variable levels
    set ic {}
    set code ""
    foreach line [split [read_file $levels] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} continue
        if {[llength $words] != 5} {
            fail "$levels: a line that is not corner, power, code, node and level: $line"
        }
        lassign $words at_corner at_pav at_code node value
        if {$at_corner ne $corner || $at_pav != $pav_dbm} continue
        number "recorded level of $node" $value
        set code $at_code
        dict set ic $node $value
    }
    if {![dict size $ic]} {
        fail "$levels has no levels for $corner at $pav_dbm dBm (make front-end-levels)"
    }
    foreach node $nodes {
        if {![dict exists $ic $node]} {
            fail "$levels has no level for $node at $corner, so it is older than the netlist (make front-end-levels)"
        }
    }
    foreach node [dict keys $ic] {
        if {$node ni $nodes} {
            fail "$levels holds $node, which the netlist no longer has (make front-end-levels)"
        }
    }
    set lines {}
    dict for {node value} $ic {
        lappend lines ".ic v($node)=$value"
    }
    return [list $code [join $lines \n]]
}

# The code map's front end, taken from tb/codemap.sp up to its measurement,
# held at the model's code. In the record run sense_en falls 10 ns in, so
# the rest of the run is the frozen state that the model's delivered current
# describes. The judged run replaces the code map's start levels of the two
# stores by the recorded levels of every inner node, and holds sense_en and
# run low from the start, because 10 ns of the replica's bleed drew its hold
# 75 mV down from its recorded level at slow_cold, to recharge over
# microseconds. Returns the three windows in uA, the inner nodes' means over
# the last 200 RF cycles (record only) and the CPU time.
proc bench::front_end {code mode {ic ""}} {
    variable codemap
    variable t_freeze
    variable clocks
    variable cycles
    variable spacing
    variable t_judged
    variable t_record
    variable max_step
    set body {}
    set found 0
    set frozen 0
    foreach line [lrange [split [read_file $codemap] \n] 1 end] {
        if {[string match {.include tb/codemap_measure.sp*} $line]} {
            set found 1
            break
        }
        if {$mode eq "judged" && [string match {.ic *} $line]} {
            continue
        }
        if {$mode eq "judged" && [regexp {^Vfreeze\s+(\S+)\s+(\S+)\s} $line -> plus minus]} {
            set line "Vfreeze $plus $minus 0"
            incr frozen
        }
        lappend body $line
    }
    if {!$found} {
        fail "$codemap no longer includes tb/codemap_measure.sp, so its circuit cannot be taken"
    }
    if {$mode eq "judged" && $frozen != 1} {
        fail "$codemap has no single Vfreeze source to hold low from the start"
    }
    set clock ""
    foreach line $body {
        if {[regexp -nocase {^Vclk\s.*pulse\(([^)]*)\)} $line -> fields]} {
            set clock [lindex $fields end]
        }
    }
    if {![regexp {^([0-9.]+)n$} $clock -> clock_ns]} {
        fail "$codemap has no bench clock pulse whose period reads in ns: $clock"
    }
    set t_clock [expr {1e-9 * $clock_ns}]
    set t_stop [expr {$mode eq "record" ? $t_record : $t_judged}]
    set nodes [expr {$mode eq "record" ? [inner_nodes] : {}}]
    set deck [deck_head "zarect model bench, front end at the model's code"]
    append deck [join $body \n] "\n"
    append deck $ic "\n"
    append deck ".param coil=[setting COIL 1.0] pav_dbm=[setting PAV_DBM -18] code=$code\n"
    append deck ".param t_freeze=$t_freeze\n"
    set saves "i(Vload)"
    set level_lines ""
    set k 0
    foreach node $nodes {
        incr k
        append saves " v($node)"
        append level_lines "let level$k = -9\n"
        append level_lines "meas tran level$k avg v($node) from=\$&level_from to=\$&t_stop\n"
        append level_lines "echo \"level $node \$&level$k\"\n"
    }
    # three windows in vector arithmetic (tools/settle.tcl)
    set window_text [settle::window_control i(Vload) 1/frf_c [expr {$clocks * $t_clock}] \
                         $spacing $t_stop]
    # The trapezoidal rule adds no damping to the match, and the step is
    # held at max_step, inside what the truncation error control allows at
    # the default trtol. Its error goes as the square of the step: from the
    # recorded levels the current fell by 0.4% (fast_hot, -18 dBm) to 7.4%
    # (slow_cold, -20 dBm) from 30 ps to 15 ps, and at slow_cold and
    # -20 dBm by a further 2.3% at 7.5 ps, so 15 ps reads about 3% high
    # there and about 1% or less at the other points. Gear at 30 ps read it
    # 34% below this rule at 30 ps (design notes, section 2, transistor
    # reference against the step). With the sense detector extracted, the
    # cold record at slow_cold and -20 dBm ended its operating point in NaN
    # with ngspice's 100 DC iterations and converged with 1000, and the
    # operating point at tt and -18 dBm was the same to the last digit with
    # either. With the boosted track gates of the compare block, which rest
    # on leakage at DC, the judged runs' operating point from the recorded
    # levels failed at four of the six points, and a 1e12 ohm shunt on every
    # node, as the compare bench has, lets all six converge.
    append deck "
.control
option num_threads=1
option method=trap reltol=2e-4 itl1=1000 rshunt=1e12
save $saves
let trf = 1/frf_c
let t_stop = $t_stop
tran 50p \$&t_stop 0 $max_step
rusage accept rejected
let t_end = time\[length(time) - 1\]
if t_end gt t_stop - 1n
  let level_from = t_stop - $cycles*trf
$window_text
$level_lines
else
  echo \"front end: the run stopped early\"
end
[cpu_line]
.endc

.end
"
    lassign [spice front_end $deck] log cpu
    if {![regexp -line {^windows (\S+) (\S+) (\S+)$} $log -> w1 w2 w3]} {
        fail "the front-end transient printed no windows of delivered current"
    }
    set windows {}
    foreach w [list $w1 $w2 $w3] {
        lappend windows [number "front-end window" $w]
    }
    set means {}
    foreach node $nodes {
        if {![regexp -line "^level [string map {. \\.} $node] (\\S+)\$" $log -> value]
            || $value == -9} {
            fail "the record run printed no level for $node"
        }
        dict set means $node [number "level of $node" $value]
    }
    return [list $windows $means $cpu]
}

# ---------------------------------------------------------------- main
# A driver that sources this file for its procedures stops here.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

set bench::dir [bench::setting DIR]
set corner     [bench::setting CORNER]
set temp_c     [bench::number SIGNOFF_TEMP [bench::setting TEMP]]
set vdd        [bench::number SIGNOFF_VDD [bench::setting VDD]]
bench::number SIGNOFF_COIL [bench::setting COIL 1.0]
bench::number SIGNOFF_PAV_DBM [bench::setting PAV_DBM -18]
bench::setting HEADER
bench::setting NETLIST
cd $bench::dir

set fixed  [bench::fixed_values $corner]
set bank   [bench::bank_table $vdd]
set params [file join $bench::dir model.params]

# ---------------------------------------------------------------- fit rounds
# The first fit spans the default window at evenly split store levels, from
# a sweep of 20 mV steps whose deck also runs the pump division. Each
# round then takes the amplitude at the model's best code and fits every
# diode again around its own conduction peak there. The store levels are
# swept anew once, after the first round. The rounds are counted, not
# converged, so the change of the model's current over the last one is
# printed. A frozen code other than the rounds' own gets one more round
# there, and the model is run again.
proc bench::fit_round {mode} {
    upvar #0 params params corner corner diodes diodes drives drives bank bank \
        fixed fixed sweeps sweeps levels levels vdd vdd temp_c temp_c
    write_params $params $corner $diodes $drives $bank $fixed
    set point [run_model $params $mode]
    lassign [operating_point $diodes $drives [expr {1e-3 * [dict get $point va_mv]}] \
                 $vdd $temp_c] windows levels
    if {$mode eq "best"} {
        lassign [diode_sweep diode_levels $levels 0.02] sweeps
    }
    set diodes [fit_diodes $sweeps $temp_c $windows]
    return $point
}

set levels [list 0.0 [expr {$vdd / 3.0}] [expr {2.0 * $vdd / 3.0}] $vdd]
lassign [bench::diode_sweep diode $levels 0.02 $vdd] sweeps drives
set diodes [bench::fit_diodes $sweeps $temp_c]
set point [bench::fit_round best]
for {set round 2} {$round <= $bench::fit_rounds} {incr round} {
    set point [bench::fit_round [dict get $point code]]
}
bench::write_params $params $corner $diodes $drives $bank $fixed
set model [bench::run_model $params]
if {[dict get $model code] != [dict get $point code]} {
    set point [bench::fit_round [dict get $model code]]
    bench::write_params $params $corner $diodes $drives $bank $fixed
    set model [bench::run_model $params]
}

# ---------------------------------------------------------------- figures
# The diode, drive and bank figures are fitted from the blocks' transistors,
# and the store levels, the code, current, release and droop figures are
# the model's own.
puts "fitted from the blocks: [bench::views]"
set k 0
foreach diode $diodes drive $drives {
    incr k
    puts [format "diode%d_is_pa = %.4g" $k [expr {1e12 * [dict get $diode is]}]]
    puts [format "diode%d_n = %.4f" $k [dict get $diode n]]
    puts [format "diode%d_rsh_mohm = %.4g" $k [expr {1e-6 * [dict get $diode rsh]}]]
    puts [format "diode%d_drive = %.4f" $k $drive]
}
puts [format "store_v1 = %.4f" [lindex $levels 1]]
puts [format "store_v2 = %.4f" [lindex $levels 2]]
puts [format "fit_round_pct = %.2f" [expr {100.0 * ([dict get $model iout_ua] - [dict get $point iout_ua])
                                            / abs([dict get $point iout_ua])}]]
foreach code {0 16 31} {
    puts [format "bank_c%d_ff = %.3f" $code [expr {1e15 * [dict get $bank $code c]}]]
    puts [format "bank_q%d = %.1f" $code [dict get $bank $code q]]
}

# model figures, and the climbs with the compare error forced to +2.5 mV
# and -2.5 mV after the trim
foreach name {code best_code code_pct va_mv iout_ua forced_plus_code forced_plus_pct
              forced_minus_code forced_minus_pct forced_loss_pct} {
    puts "$name = [dict get $model $name]"
}
if {[dict exists $model release_us]} {
    puts "release_us = [dict get $model release_us]"
} else {
    puts "stall_v = [dict get $model stall_v]"
    puts "the model's vstore stalls at [dict get $model stall_v] V from zero and never releases"
}

# storage node over the first climb
foreach name {cal_min_v cal_droop_mv cal_margin_mv cal_store_pf} {
    puts "$name = [dict get $model $name]"
}

# ---------------------------------------------------------------- against the transistors
# The transient is run only where the power is given, which is at the
# model_error rows' points. The model_code rows' coil points read no
# transistor figure. The judged run starts from the recorded levels; the
# record run (argument record, make front-end-levels) starts cold, runs
# 7 us and writes the inner nodes' levels into its run folder. Either
# gives a figure only where the three windows fit a settling curve and the
# correction is within 1% of the settled figure; otherwise the windows are
# printed and error_pct is not, so the row has no figure.
if {![info exists env(SIGNOFF_PAV_DBM)]} {
    exit 0
}
set mode [expr {[lindex $argv 0] eq "record" ? "record" : "judged"}]
set code [dict get $model code]
set pav_dbm $env(SIGNOFF_PAV_DBM)
set ic ""
if {$mode eq "judged"} {
    lassign [bench::recorded_levels $corner $pav_dbm [bench::inner_nodes]] level_code ic
    puts "front end started from the levels recorded at code $level_code (tb/front_end_levels.txt)"
}
lassign [bench::front_end $code $mode $ic] windows means cpu
puts "front end at code $code: [bench::views]"
foreach k {1 2 3} value $windows {
    puts [format "transistor_w%d_ua = %.6g" $k $value]
}
if {$cpu ne ""} {
    puts "front_end_cpu_s = $cpu"
}
if {$mode eq "record"} {
    set lines {}
    dict for {node value} $means {
        lappend lines [format "%-10s %4s %3d  %-24s %.6f" $corner $pav_dbm $code $node $value]
    }
    bench::write_file [file join $bench::dir front_end_levels.txt] "[join $lines \n]\n"
}
set judged [settle::judge $windows]
if {![dict get $judged ok]} {
    puts "the front end at code $code has no settled figure: [dict get $judged reason]"
    exit 0
}
set iout [dict get $judged settled]
puts [format "transistor_iout_ua = %.6g" $iout]
puts [format "transistor_correction_pct = %.3f" [dict get $judged correction_pct]]
puts [format "transistor_tau_us = %.3f" [expr {1e6 * [settle::time_constant $judged $bench::spacing]}]]
if {!($iout > 0)} {
    puts "the front end delivered no current at code $code, so the model's error has no reference"
    exit 0
}
puts [format "error_pct = %.2f" [expr {100.0 * ([dict get $model iout_ua] - $iout) / $iout}]]
