#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# start_balance.tcl    start rail pump's DC balance at one corner
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools model_bench.tcl]

proc bench::fail {message} {
    puts stderr "start balance: $message"
    exit 1
}

namespace eval balance {
    variable cell       zarect_start_pump
    # At fast_hot every sweep point at vstore 0.57 V fell back to a
    # transient operating point, so that corner is fitted at 0.27 V alone.
    variable vstores    {slow_cold {0.27 0.57} tt {0.27 0.57} fast_hot {0.27}}
    variable amplitudes {slow_cold {0.31 0.33 0.35 0.37}
                         tt        {0.25 0.30 0.35 0.40 0.45}
                         fast_hot  {0.25 0.30 0.35 0.40 0.45}}
    variable grid_from  0.30
    variable grid_to    1.60
    variable grid_step  0.05
    variable sweep_step 0.01
    variable sweep_from -0.40
    variable sweep_to   0.40

    # rail levels of the printed figures, and the start from zero
    variable report_rails {0.70 0.80 0.85 0.90}
    variable load_rails   {0.70 0.80 0.90}
    variable start_v      0.80
    variable start_amplitude 0.35
    variable start_vstore 0.27
    variable start_load_ff 80.0

    # Stores are biased through 1 Gohm for the division run only. A kit MIM
    # puts 55 mohm in series with its plate, and next to it the conductance
    # of a store node held by diodes alone (1e-15 S) is lost to rounding, so
    # the operating point of the bare pump fails.
    variable bias_ohm   1e9

    # transistor check: the amplitude at each corner, and the highest grid
    # rail where the fit gives at least check_floor. Three windows of
    # check_cycles RF cycles, check_spacing apart, end the run.
    variable check_amplitude {slow_cold 0.55 tt 0.45 fast_hot 0.40}
    variable check_floor     1.5e-9
    variable check_vstore    0.27
    variable check_cycles    200
    variable check_spacing   1.0e-6
    variable check_stop      8.0e-6
    variable check_step      8p
    variable source_ohm      50
}

# ---------------------------------------------------------------- cell
# The pump's chain from vstore to vrail: each stage's pump node, then its
# store, the last store being vrail. The stage count is read from the
# netlist's own cell.
proc balance::stages {text} {
    variable cell
    set from [string first "\n.subckt $cell " "\n$text"]
    if {$from < 0} {
        bench::fail "the netlist has no subcircuit $cell"
    }
    set to [string first "\n.ends" $text $from]
    set count 0
    foreach line [split [string range $text $from $to] \n] {
        if {[regexp {^XMrect(\d+)\s} $line -> stage]} {
            incr count
            if {$stage != $count} {
                bench::fail "$cell has its rectifying diodes out of order at XMrect$stage"
            }
        }
    }
    if {$count < 2} {
        bench::fail "$cell has $count rectifying diodes named XMrectN"
    }
    return $count
}

proc balance::chain_nodes {stages} {
    set chain {vstore}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend chain p$stage [expr {$stage == $stages ? "vrail" : "v$stage"}]
    }
    return $chain
}

# The grid's rails above one vstore, in volts as printed.
proc balance::rails {vstore} {
    variable grid_from
    variable grid_to
    variable grid_step
    set rails {}
    for {set rail $grid_from} {$rail <= $grid_to + 1e-9} {set rail [expr {$rail + $grid_step}]} {
        set rail [format %.2f $rail]
        if {$rail > $vstore + 0.045} {
            lappend rails $rail
        }
    }
    return $rails
}

# Stores split evenly between vstore and vrail.
proc balance::store_levels {stages vstore vrail} {
    set levels {}
    for {set stage 0} {$stage <= $stages} {incr stage} {
        lappend levels [expr {$vstore + ($vrail - $vstore) * $stage / double($stages)}]
    }
    return $levels
}

# ---------------------------------------------------------------- one rail level
# Each diode is swept in place in its own copy of the cell, as the model
# bench sweeps the rectifier's: the nodes below it tied to its anode, those
# above to its cathode, its clamp-side anode or rectifying-side cathode held
# at its store level, every bulk on vss. The current is read at the diode's
# pump node, which has a source of its own. A store node held through its
# MIM's 55 mohm reads femtoamperes of rounding, while a pump node's MIM
# plate faces rf at 0 V and reads none.
#
# The same deck measures the rail's loads (a copy with every inner node at
# the rail level and vstore held) and the pump division at 915 MHz.
proc balance::level_deck {stages vstore vrail} {
    variable cell
    variable sweep_from
    variable sweep_to
    variable sweep_step
    variable bias_ohm
    set chain [chain_nodes $stages]
    set levels [store_levels $stages $vstore $vrail]
    set diodes [expr {2 * $stages}]
    set deck [bench::deck_head "zarect start balance, pump diodes swept in place"]
    append deck "\nVsweep  sweep  0  0\n"
    for {set k 1} {$k <= $diodes} {incr k} {
        set stage [expr {($k + 1) / 2}]
        if {$k % 2} {
            set level [lindex $levels [expr {$stage - 1}]]
            set anode $level
            set cathode "$level - v(sweep)"
            set pump $cathode
        } else {
            set level [lindex $levels $stage]
            set anode "$level + v(sweep)"
            set cathode $level
            set pump $anode
        }
        append deck "
* diode $k, [lindex $chain [expr {$k - 1}]] to [lindex $chain $k]
Vrf$k     rf$k     0        0
Xpump$k   rf$k     anode$k  cathode$k  0  $cell
Banode$k  anode$k  0        V = $anode
Bcathode$k cathode$k 0      V = $cathode
Bpump$k   drive$k  0        V = $pump
Vpump$k   drive$k  xpump$k.p$stage  0
"
        for {set node 1} {$node < $diodes} {incr node} {
            if {$node == 2 * $stage - 1} continue
            set group [expr {$node >= $k ? "cathode$k" : "anode$k"}]
            append deck "Vtie${k}_$node  xpump$k.[lindex $chain $node]  $group  0\n"
        }
    }

    # The rail's loads are read where they leave, at the copy's vss, because
    # the rail store's 55 mohm reads femtoamperes of rounding at the rail.
    append deck "
* rail loads
Vrfload    rfload    0        0
Vstoreload storeload 0        $vstore
Vrailload  railload  0        $vrail
Vvssload   vssload   0        0
Xload      rfload    storeload railload vssload  $cell
"
    for {set node 1} {$node < $diodes} {incr node} {
        append deck "Vtieload_$node  xload.[lindex $chain $node]  railload  0\n"
    }

    append deck "
* pump division
Vrfdiv     rfdiv     0        dc 0 ac 1
Vstorediv  storediv  0        $vstore
Vraildiv   raildiv   0        $vrail
Xdivision  rfdiv     storediv raildiv 0  $cell
"
    for {set node 1} {$node < $diodes} {incr node} {
        set name [lindex $chain $node]
        set stage [expr {($node + 1) / 2}]
        if {$node % 2} {
            set bias [expr {0.5 * ([lindex $levels [expr {$stage - 1}]] + [lindex $levels $stage])}]
        } else {
            set bias [lindex $levels $stage]
        }
        append deck "Vbias_$node  bias_$node  0  $bias\n"
        append deck "Rbias_$node  bias_$node  xdivision.$name  $bias_ohm\n"
    }

    # Femtoampere currents are read, so gmin and abstol are taken far below
    # the defaults. At an abstol of 1e-18 the first point of some sweeps did
    # not converge, and 1e-17 with more iterations did. The clamp's inner
    # nodes float on thick-oxide devices that pass 1e-19 A/V at slow_cold,
    # where a sweep point then fell back to a transient operating point, so
    # every node gets 1e15 ohm to ground. That adds at most 1.6 fA to a pump
    # node's current, linear in its level, which the fit takes into Rsh.
    append deck "
.control
option num_threads=1 gmin=1e-18 abstol=1e-17 itl1=500 itl2=500 rshunt=1e15
set wr_singlescale
dc Vsweep $sweep_from $sweep_to $sweep_step
"
    set names {}
    for {set k 1} {$k <= $diodes} {incr k} {
        set sign [expr {$k % 2 ? "-" : ""}]
        append deck "let i$k = ${sign}i(Vpump$k)\n"
        lappend names i$k
    }
    append deck "let load = i(Vvssload)\n"
    append deck "wrdata sweep_raw.txt $names load\n"
    append deck "ac lin 1 915e6 915e6\n"
    set drives {}
    for {set k 1} {$k <= $diodes} {incr k} {
        set pump [lindex $chain [expr {2 * (($k + 1) / 2) - 1}]]
        set other [lindex $chain [expr {$k % 2 ? $k - 1 : $k}]]
        set other [expr {$other eq "vstore" ? "v(storediv)" : $other eq "vrail" ? "v(raildiv)"
                         : "v(xdivision.$other)"}]
        append deck "let drive$k = mag(v(xdivision.$pump) - $other)\n"
        lappend drives "\$&drive$k"
    }
    append deck "echo \"drives [join $drives]\"\n"
    append deck "[bench::cpu_line]\n.endc\n\n.end\n"
    return $deck
}

# ---------------------------------------------------------------- sweep results
# Tcl reads nan and inf as numbers, and a diode fit on one fails as if the
# diode had no fit, which would end the grid there, so they fail here.
proc balance::finite {name value} {
    bench::number $name $value
    if {!($value == $value) || abs($value) > 1e300} {
        bench::fail "$name is not a finite number: $value"
    }
    return $value
}

# Runs one rail level and returns its diodes, drives and rail load, or
# nothing where a diode has no fit. High on the rail the body effect leaves
# the last diodes' forward current below their reverse leakage, so the grid
# ends at the first such level.
proc balance::level {stages vstore vrail temp_c} {
    set name [format "level_%03.0f_%03.0f" [expr {100 * $vstore}] [expr {100 * $vrail}]]
    lassign [bench::spice $name [level_deck $stages $vstore $vrail]] log
    set raw [file join $bench::dir sweep_raw.txt]
    set point [read_level $name $log [bench::read_file $raw] [expr {2 * $stages}] $vstore $vrail $temp_c]
    file delete $raw
    return $point
}

# One level's log and sweep: a line a sweep point, the voltage, each
# diode's current and the rail load.
proc balance::read_level {name log raw diodes vstore vrail temp_c} {
    if {[regexp -line {^.*(source stepping failed|Transient op).*$} $log line]} {
        bench::fail "$name: the sweep's first point did not converge ([string trim $line])"
    }
    lassign [read_sweep $name $raw $diodes] points loads

    set fitted {}
    for {set k 0} {$k < $diodes} {incr k} {
        set sweep [lindex $points $k]
        if {[catch {fit::diode $sweep $temp_c} diode]} {
            puts "no fit at vstore $vstore V, vrail $vrail V, diode [expr {$k + 1}]: $diode"
            return {}
        }
        lappend fitted $diode
    }

    # the load copy does not move with the sweep
    set load [lindex $loads 0]
    foreach value $loads {
        if {abs($value - $load) > 1e-3 * abs($load) + 1e-17} {
            bench::fail "$name: the rail load moved with the sweep ($load A, $value A)"
        }
    }
    dict create diodes $fitted drives [read_drives $name $log $diodes] load $load
}

proc balance::read_sweep {name raw diodes} {
    variable sweep_from
    variable sweep_to
    variable sweep_step
    set points [lrepeat $diodes {}]
    set count 0
    set loads {}
    foreach line [split $raw \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] != $diodes + 2} {
            bench::fail "$name: a sweep line that is not a voltage, $diodes currents and a load: $line"
        }
        foreach value $fields {
            finite "$name sweep value" $value
        }
        lappend loads [lindex $fields end]
        for {set k 0} {$k < $diodes} {incr k} {
            lset points $k end+1 [list [lindex $fields 0] [lindex $fields [expr {$k + 1}]]]
        }
        incr count
    }
    set expected [expr {int(round(($sweep_to - $sweep_from) / $sweep_step)) + 1}]
    if {$count != $expected} {
        bench::fail "$name: the sweep has $count points, not $expected"
    }
    list $points $loads
}

proc balance::read_drives {name log diodes} {
    if {![regexp -line {^drives (.*)$} $log -> drives] || [llength $drives] != $diodes} {
        bench::fail "$name printed no $diodes drives"
    }
    foreach drive $drives {
        finite "$name drive" $drive
        if {!($drive > 0.2 && $drive <= 1.0)} {
            bench::fail "$name: a pump division of $drive is not between 0.2 and 1"
        }
    }
    return $drives
}

# ---------------------------------------------------------------- balance
proc balance::chain {point amplitude vstore vrail temp_c} {
    if {[catch {fit::chain [dict get $point diodes] [dict get $point drives] $amplitude \
                    [expr {$vrail - $vstore}] $temp_c} chain]} {
        bench::fail "chain at $amplitude V, vrail $vrail V: $chain"
    }
    return $chain
}

proc balance::current {point amplitude vstore vrail temp_c} {
    dict get [chain $point $amplitude $vstore $vrail $temp_c] current
}

# The pump's current and the net current into the rail, less its load, at
# each level of one vstore's grid.
proc balance::series {levels amplitude vstore temp_c} {
    set rails {}
    set pump {}
    set net {}
    dict for {rail point} $levels {
        set current [current $point $amplitude $vstore $rail $temp_c]
        lappend rails $rail
        lappend pump $current
        lappend net [expr {$current - [dict get $point load]}]
    }
    dict create rails $rails pump $pump net $net
}

proc balance::check_grid {rails values what} {
    if {![llength $rails] || [llength $rails] != [llength $values]} {
        bench::fail "[llength $rails] rails and [llength $values] $what"
    }
    set last ""
    foreach rail $rails value $values {
        finite rail $rail
        finite $what $value
        if {$last ne "" && !($rail > $last)} {
            bench::fail "the rails do not rise at $rail V"
        }
        set last $rail
    }
}

# The first level where a current falls through zero, by linear
# interpolation between the grid's rails: "crossed LEVEL", or "above" when
# it stays positive to the grid's top and "below" when it is not positive at
# the grid's first rail.
proc balance::crossing {rails currents} {
    check_grid $rails $currents currents
    if {!([lindex $currents 0] > 0)} {
        return below
    }
    foreach rail $rails current $currents {
        if {$current <= 0} {
            return [list crossed [expr {$last_rail + ($rail - $last_rail) * $last_current
                                        / ($last_current - $current)}]]
        }
        set last_rail $rail
        set last_current $current
    }
    return above
}

# The highest rail where the fit gives the pump at least floor.
proc balance::check_rail {levels amplitude vstore temp_c floor} {
    set found ""
    dict for {rail point} $levels {
        if {[current $point $amplitude $vstore $rail $temp_c] >= $floor} {
            set found $rail
        }
    }
    if {$found eq ""} {
        bench::fail "the fit gives less than $floor A at every rail with $amplitude V on rf"
    }
    return $found
}

# ---------------------------------------------------------------- start from zero
# The rail store's capacitance from its MIM in the netlist, area and edge at
# the header's MIM corner. The kit scales the area term alone.
proc balance::rail_store {netlist header} {
    variable cell
    if {![regexp -line {^XCrail\s+vrail\s+vss\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $netlist \
              -> width length]} {
        bench::fail "the netlist's $cell has no rail store XCrail on vrail"
    }
    if {![regexp -line {cornerCAP\.lib\s+cap_(typ|wcs|bcs)} $header -> corner]} {
        bench::fail "the header names no MIM corner"
    }
    set area [expr {1.5e-15 * [dict get {typ 1.0 wcs 1.1 bcs 0.9} $corner]}]
    expr {$area * $width * $length + 40e-18 * 2 * ($width + $length)}
}

# The rail charges from zero to target on capacitance, t = integral of C dV
# / I_net, by the trapezoidal rule on the grid up to target, which must be
# one of its rails. Below vstore the chain conducts forward, and from there
# the net current falls to I(V1) at the grid's first rail, so the charge up
# to V1 takes at most C V1 / I(V1), which is added. Returns the time, or no
# time with the first rail where the net current is not positive.
proc balance::start_time {rails nets capacitance target} {
    check_grid $rails $nets "net currents"
    finite capacitance $capacitance
    finite "start level" $target
    if {!($capacitance > 0)} {
        bench::fail "the rail's capacitance is not positive: $capacitance"
    }
    set time 0.0
    set last_rail ""
    foreach rail $rails net $nets {
        if {$rail > $target + 1e-9} break
        if {!($net > 0)} {
            return [dict create time "" rail $rail net $net]
        }
        if {$last_rail eq ""} {
            set time [expr {$capacitance * $rail / $net}]
        } else {
            set time [expr {$time + $capacitance * ($rail - $last_rail) * 0.5 * (1.0 / $net + 1.0 / $last_net)}]
        }
        set last_rail $rail
        set last_net $net
    }
    if {$last_rail eq "" || abs($last_rail - $target) > 1e-9} {
        bench::fail "the grid from [lindex $rails 0] V to [lindex $rails end] V has no rail at $target V"
    }
    dict create time $time
}

proc balance::tag {value} {
    format %03.0f [expr {100 * $value}]
}

# ---------------------------------------------------------------- transistor check
# The inner stores start at the levels that the chain's drops give, so the
# windows see the pump's own settling only. The RF current through the last
# diode's capacitance is microamperes, so the mean is taken over whole RF
# cycles, where that charge returns, and reltol is tightened to 1e-5.
proc balance::check_deck {stages amplitude vstore vrail drops} {
    variable cell
    variable source_ohm
    variable check_cycles
    variable check_spacing
    variable check_stop
    variable check_step
    set deck [bench::deck_head "zarect start balance, pump on transistors into a held rail"]
    append deck "
Vsrc    src     0        sin(0 $amplitude 915e6)
Rsrc    src     rf       $source_ohm
Vstore  vstore  0        $vstore
Vrail   vrail   0        $vrail
Xpump   rf vstore vrail 0   $cell
"
    set level $vstore
    set k 0
    set ic {}
    foreach drop $drops {
        incr k
        set level [expr {$level + $drop}]
        if {$k % 2 == 0 && $k < 2 * $stages} {
            lappend ic "v(xpump.v[expr {$k / 2}])=[format %.6f $level]"
        }
    }
    append deck ".ic [join $ic]\n"
    append deck "
.control
option num_threads=1 method=gear reltol=1e-5
save i(Vrail)
tran $check_step $check_stop 0 $check_step
let trf = 1/915e6
let t_end = time\[length(time) - 1\]
if t_end gt [expr {$check_stop * 0.999}]
"
    for {set k 1} {$k <= 3} {incr k} {
        set to [expr {$check_stop - (3 - $k) * $check_spacing}]
        append deck "  let from$k = $to - $check_cycles*trf\n"
        append deck "  meas tran w$k avg i(Vrail) from=\$&from$k to=$to\n"
    }
    append deck "  echo \"windows \$&w1 \$&w2 \$&w3\"
else
  echo \"check: the run stopped early\"
end
[bench::cpu_line]
.endc

.end
"
    return $deck
}

proc balance::read_windows {log} {
    if {![regexp -line {^windows (\S+) (\S+) (\S+)$} $log -> w1 w2 w3]} {
        bench::fail "the transistor check printed no windows"
    }
    set windows {}
    foreach w [list $w1 $w2 $w3] {
        lappend windows [finite "check window" $w]
    }
    return $windows
}

# ---------------------------------------------------------------- main
# A driver that sources this file for its procedures stops here.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

set bench::dir [bench::setting DIR]
set corner [bench::setting CORNER]
set temp_c [bench::number SIGNOFF_TEMP [bench::setting TEMP]]
bench::setting HEADER
bench::setting NETLIST
cd $bench::dir
if {![dict exists $balance::amplitudes $corner]} {
    bench::fail "no rf amplitudes are set for corner $corner"
}
set amplitudes [dict get $balance::amplitudes $corner]
set stages [balance::stages [bench::read_file $::env(SIGNOFF_NETLIST)]]
puts "fitted from: [bench::views]"
puts "stages = $stages"

set vstores [dict get $balance::vstores $corner]
set results [dict create]
foreach vstore $vstores {
    foreach rail [balance::rails $vstore] {
        set point [balance::level $stages $vstore $rail $temp_c]
        if {$point eq ""} break
        dict set results $vstore $rail $point
    }
}

# ---------------------------------------------------------------- table
# Pump current into the rail in pA, and the rail's own load, per rail level.
foreach vstore $vstores {
    puts ""
    puts [format "vstore %.2f V, %s, pump current into vrail in pA" $vstore $corner]
    set header [format "%-8s" vrail]
    foreach amplitude $amplitudes {
        append header [format " %12s" "[format %.2f $amplitude] V"]
    }
    append header [format " %12s" "load"]
    puts $header
    set rails [dict keys [dict get $results $vstore]]
    foreach rail $rails {
        set point [dict get $results $vstore $rail]
        set line [format "%-8.2f" $rail]
        foreach amplitude $amplitudes {
            append line [format " %12.4g" [expr {1e12 * [balance::current $point $amplitude $vstore $rail $temp_c]}]]
        }
        append line [format " %12.4g" [expr {1e12 * [dict get $point load]}]]
        puts $line
    }
}
puts ""

# ---------------------------------------------------------------- figures
foreach vstore $vstores {
    foreach amplitude $amplitudes {
        set series [balance::series [dict get $results $vstore] $amplitude $vstore $temp_c]
        set rails [dict get $series rails]
        set tag "s[balance::tag $vstore]_a[balance::tag $amplitude]"
        foreach rail $balance::report_rails {
            set k [lsearch -exact $rails $rail]
            if {$k >= 0} {
                puts [format "ipump_pa_%s_r%s = %.4g" $tag [balance::tag $rail] \
                          [expr {1e12 * [lindex [dict get $series pump] $k]}]]
            }
        }
        set open [balance::crossing $rails [dict get $series pump]]
        switch [lindex $open 0] {
            crossed {
                puts [format "voc_v_%s = %.3f" $tag [lindex $open 1]]
            }
            above {
                puts "the pump at $amplitude V and vstore $vstore V is still positive at [lindex $rails end] V"
            }
            below {
                puts "the pump at $amplitude V and vstore $vstore V is not positive at [lindex $rails 0] V"
            }
        }
        set loaded [balance::crossing $rails [dict get $series net]]
        switch [lindex $loaded 0] {
            crossed {
                puts [format "vloaded_v_%s = %.3f" $tag [lindex $loaded 1]]
            }
            above {
                puts "the pump at $amplitude V and vstore $vstore V still exceeds the load at [lindex $rails end] V"
            }
            below {
                puts "the pump at $amplitude V and vstore $vstore V is below the load at [lindex $rails 0] V"
            }
        }
    }
}

# The diodes' fundamental current on rf at the waiting point, each through
# its division, is the conductance that the fit gives the pump.
set rail [format %.2f $balance::start_v]
foreach vstore $vstores {
    if {![dict exists $results $vstore $rail]} continue
    set point [dict get $results $vstore $rail]
    foreach amplitude $amplitudes {
        set chain [balance::chain $point $amplitude $vstore $rail $temp_c]
        puts [format "gin_fit_ns_s%s_a%s_r%s = %.4g" [balance::tag $vstore] [balance::tag $amplitude] \
                  [balance::tag $rail] [expr {1e9 * [dict get $chain conductance]}]]
    }
}

foreach rail $balance::load_rails {
    foreach vstore $vstores {
        if {[dict exists $results $vstore $rail]} {
            puts [format "rail_load_fa_s%s_r%s = %.4g" [balance::tag $vstore] [balance::tag $rail] \
                      [expr {1e15 * [dict get $results $vstore $rail load]}]]
        }
    }
}

# ---------------------------------------------------------------- transistor check
set amplitude [dict get $balance::check_amplitude $corner]
set vstore $balance::check_vstore
if {![dict exists $results $vstore]} {
    bench::fail "no rail level was fitted at vstore $vstore V for the transistor check"
}
set check_rail [balance::check_rail [dict get $results $vstore] $amplitude $vstore $temp_c \
                    $balance::check_floor]
set point [dict get $results $vstore $check_rail]
set chain [balance::chain $point $amplitude $vstore $check_rail $temp_c]
set predicted [expr {[dict get $chain current] - [dict get $point load]}]
lassign [bench::spice check [balance::check_deck $stages $amplitude $vstore $check_rail \
                                 [dict get $chain drops]]] log cpu
set windows [balance::read_windows $log]
puts [format "check at vstore %.2f V, vrail %.2f V, %.2f V on rf through %g ohm" \
          $vstore $check_rail $amplitude $balance::source_ohm]
puts [format "check_rail_v = %.2f" $check_rail]
puts [format "check_amplitude_v = %.2f" $amplitude]
foreach k {1 2 3} w $windows {
    puts [format "check_w%d_na = %.5g" $k [expr {1e9 * $w}]]
}
puts [format "check_fit_na = %.5g" [expr {1e9 * $predicted}]]
set judged [settle::judge $windows]
if {![dict get $judged ok]} {
    puts "the transistor check has no settled figure: [dict get $judged reason]"
} else {
    set settled [dict get $judged settled]
    puts [format "check_transistor_na = %.5g" [expr {1e9 * $settled}]]
    puts [format "check_error_pct = %.2f" [expr {100.0 * ($predicted - $settled) / $settled}]]
}

# ---------------------------------------------------------------- start from zero
# The rail charges on its store and the start arms' gate load.
set vstore $balance::start_vstore
set amplitude $balance::start_amplitude
if {[lsearch -real $amplitudes $amplitude] >= 0 && [dict exists $results $vstore]} {
    set cstore [balance::rail_store [bench::read_file $::env(SIGNOFF_NETLIST)] \
                    [bench::read_file $::env(SIGNOFF_HEADER)]]
    set ctotal [expr {$cstore + 1e-15 * $balance::start_load_ff}]
    set series [balance::series [dict get $results $vstore] $amplitude $vstore $temp_c]
    set start [balance::start_time [dict get $series rails] [dict get $series net] $ctotal \
                   $balance::start_v]
    if {[dict get $start time] eq ""} {
        puts "the rail does not reach $balance::start_v V: the net current is [dict get $start net] A\
              at [dict get $start rail] V"
    } else {
        puts [format "rail_store_pf = %.4f" [expr {1e12 * $cstore}]]
        puts [format "start_time_us = %.4g" [expr {1e6 * [dict get $start time]}]]
    }
}
