#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# stage_bench.tcl    one rectifier candidate modelled at equal node budget
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools model_bench.tcl]

namespace eval stage {
    # geometry shared by every candidate
    variable pump_um    14.5
    variable store_um   15.0
    variable length_um  0.3
    variable fingers    2

    # Layout parasitics estimated per stage. The pump's metal5 bottom plate
    # is the pump node, so its substrate capacitance sits there and only the
    # top plate's reaches rf. The wiring is the drawn stage's pump node to
    # vss less its plate.
    variable wire_ff         2.2
    variable bottom_area_af  7.1
    variable bottom_edge_af  27.5
    variable bottom_grow_um  1.2
    variable top_ff          2.8
    variable top_area_um2    400.0

    # The rest of the node at code 0 and the LSB, from the bank bench and
    # the extraction of the drawn blocks; the bank at slow_cold, the budget
    # corner, stands for every corner.
    variable pad_ff        60.0
    variable wiring_ff     10.0
    variable sense_ff      10.9
    variable bank_code0_ff 50.8
    variable lsb_ff        {tt 2.76  slow_cold 3.07  fast_hot 2.45}
    variable margin_lsb    12
    variable budget_corner slow_cold

    # Points of the model. The start state is a lossless capacitor on the
    # bank side, beside the wiring and the disabled sense detector, at the
    # model's start code, with its gates at full drive.
    variable coils       {0.9 1.0 1.1}
    variable vstore_v    1.0
    variable start_v     {0.9 0.94}
    variable start_ff    100.0
    variable start_q     1e4
    variable start_code  14

    # lowest start of a diode's fit window, V
    variable window_floor 0.04
}

# Junction areas and perimeters scaled from the schematic's 10 um diode,
# whose middle diffusion is 0.38 um long and the outer two 0.34 um.
proc stage::diffusion {width_um} {
    set finger [expr {$width_um / 2.0}]
    dict create \
        middle_area [expr {$finger * 0.38}] middle_edge [expr {$width_um + 0.8}] \
        outer_area  [expr {$width_um * 0.34}] outer_edge [expr {2.0 * $width_um + 1.4}]
}

# ---------------------------------------------------------------- candidate
# The schematic's stage repeated with the candidate's diode width. Each pump
# node sits on the middle diffusion of both its diodes, as the drawn cell
# has it. With parasitics, the estimated wiring and plate capacitances are
# added to every stage.
proc stage::device_lines {stages width_um} {
    variable pump_um
    variable store_um
    variable length_um
    variable fingers
    set area [diffusion $width_um]
    set middle [format "%.4gp" [dict get $area middle_area]]
    set outer  [format "%.4gp" [dict get $area outer_area]]
    set middle_edge [format "%.4gu" [dict get $area middle_edge]]
    set outer_edge  [format "%.4gu" [dict get $area outer_edge]]
    set size [format "w=%gu l=%gu ng=%d" $width_um $length_um $fingers]
    set lines {}
    set below vss
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set pump p$stage
        set above [expr {$stage == $stages ? "vstore" : "v$stage"}]
        lappend lines [format "XCpump%d rf %s cap_cmim w=%gu l=%gu" $stage $pump $pump_um $pump_um]
        lappend lines "XMclamp$stage $below $below $pump vss sg13_lv_nmos $size\
                       ad=$outer as=$middle pd=$outer_edge ps=$middle_edge"
        lappend lines "XMrect$stage $pump $pump $above vss sg13_lv_nmos $size\
                       ad=$middle as=$outer pd=$middle_edge ps=$outer_edge"
        if {$stage < $stages} {
            lappend lines [format "XCstore%d %s vss cap_cmim w=%gu l=%gu" $stage $above $store_um $store_um]
        }
        set below $above
    }
    set normal {}
    foreach line $lines {
        lappend normal [join [regexp -all -inline {\S+} $line]]
    }
    return $normal
}

proc stage::parasitic_lines {stages} {
    variable pump_um
    variable wire_ff
    set lines {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend lines [format "Cwire_p%d p%d vss %.4gf" $stage $stage $wire_ff]
        lappend lines [format "Cbottom_p%d p%d vss %.4gf" $stage $stage [bottom_ff $pump_um]]
        lappend lines [format "Ctop_p%d rf vss %.4gf" $stage [top_ff $pump_um]]
    }
    return $lines
}

proc stage::bottom_ff {plate_um} {
    variable bottom_area_af
    variable bottom_edge_af
    variable bottom_grow_um
    set side [expr {$plate_um + $bottom_grow_um}]
    expr {1e-3 * ($bottom_area_af * $side * $side + $bottom_edge_af * 4.0 * $side)}
}

proc stage::top_ff {plate_um} {
    variable top_ff
    variable top_area_um2
    expr {$top_ff * $plate_um * $plate_um / $top_area_um2}
}

# The device lines of the netlist's own zarect_rectifier, which must be the
# generator's three stages of 10 um, so that candidate (a) is the schematic
# that the design has chosen.
proc stage::netlist_rectifier {text} {
    set from [string first "\n.subckt zarect_rectifier " "\n$text"]
    if {$from < 0} {
        bench::fail "the netlist has no subcircuit zarect_rectifier"
    }
    set to [string first "\n.ends" $text $from]
    set lines {}
    foreach line [lrange [split [string range $text $from $to] \n] 1 end] {
        if {[string match {X*} $line]} {
            set line [lindex [split $line \$] 0]
            lappend lines [join [regexp -all -inline {\S+} $line]]
        }
    }
    list $from [expr {$to + 6}] $lines
}

# The netlist's own rectifier, schematic or extracted, gives way to the
# candidate, so candidate (a) is held to the schematic cell instead.
proc stage::netlist {path stages width_um} {
    set text [bench::read_file $::env(SIGNOFF_NETLIST)]
    lassign [netlist_rectifier $text] from to
    set cell_file [file join $::root cells zarect_rectifier.sp]
    lassign [netlist_rectifier [bench::read_file $cell_file]] - - schematic
    if {$schematic ne [device_lines 3 10.0]} {
        bench::fail "$cell_file is not three stages of 10 um as\
                     stage_bench.tcl draws them, so candidate (a) would not be the schematic"
    }
    set cell [list ".subckt zarect_rectifier rf vstore vss"]
    lappend cell {*}[device_lines $stages $width_um] {*}[parasitic_lines $stages] ".ends zarect_rectifier"
    bench::write_file $path "[string range $text 0 [expr {$from - 1}]][join $cell \n][string range $text $to end]"
}

# ---------------------------------------------------------------- rectifier on rf
# Small-signal capacitance on rf at each level of vstore. The inner nodes are
# held at the running rectifier's mean levels through 100 kohm, against
# about 500 ohm of pump and store at 915 MHz. Left alone they sit at their
# leakage levels, away from where the junctions run, and 10 Mohm still let
# them drift by a third at fast_hot.
proc stage::input_capacitance {stages levels} {
    set deck [bench::deck_head "zarect stage bench, rectifier capacitance on rf at 915 MHz"]
    append deck "
Vrf     rf      0  dc 0 ac 1
Vstore  vstore  0  [lindex $levels 0]
Xrect   rf      vstore 0  zarect_rectifier
"
    set nodes [bench::chain_nodes $stages]
    for {set k 1} {$k < 2 * $stages} {incr k} {
        set share [expr {$k / (2.0 * $stages)}]
        append deck "Bbias$k  bias$k  0  V = $share * v(vstore)\n"
        append deck "Rbias$k  bias$k  xrect.[lindex $nodes $k]  100k\n"
    }
    append deck "\n.control\noption num_threads=1\n"
    foreach level $levels {
        append deck "alter Vstore dc = $level\ndestroy all\nop\n"
        for {set k 1} {$k < 2 * $stages} {incr k} {
            append deck "let level$k = v(xrect.[lindex $nodes $k])/v(vstore)
echo \"inner $level $k \$&level$k\"
"
        }
        append deck "ac lin 1 915e6 915e6
let c_ff = 1e15*imag(-i(Vrf))/(2*pi*915e6)
let g_us = 1e6*real(-i(Vrf))
echo \"rectifier $level \$&c_ff \$&g_us\"
"
    }
    append deck "[bench::cpu_line]\n.endc\n\n.end\n"
    lassign [bench::spice rectifier_ac $deck] log
    set result [dict create]
    set held 0
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp {^rectifier (\S+) (\S+) (\S+)$} $line -> level c g]} {
            bench::number "rectifier capacitance" $c
            bench::number "rectifier conductance" $g
            if {!($c > 0)} {
                bench::fail "the rectifier's capacitance on rf at $level V is not positive: $c fF"
            }
            dict set result $level $c
        } elseif {[regexp {^inner (\S+) (\d+) (\S+)$} $line -> level k share]} {
            bench::number "inner level" $share
            set expected [expr {$k / (2.0 * $stages)}]
            if {abs($share - $expected) > 0.01} {
                bench::fail "inner node $k sits at $share of vstore at $level V, not at its running $expected"
            }
            incr held
        }
    }
    foreach level $levels {
        if {![dict exists $result $level]} {
            bench::fail "the rectifier's AC run printed no capacitance at $level V"
        }
    }
    if {$held != [llength $levels] * (2 * $stages - 1)} {
        bench::fail "the rectifier's AC run printed $held inner levels, not every node at every level"
    }
    return $result
}

# ---------------------------------------------------------------- node budget
proc stage::code0_ff {cin_ff} {
    variable pad_ff
    variable wiring_ff
    variable sense_ff
    variable bank_code0_ff
    expr {$pad_ff + $wiring_ff + $sense_ff + $bank_code0_ff + $cin_ff}
}

proc stage::lsb {corner} {
    variable lsb_ff
    if {![dict exists $lsb_ff $corner]} {
        bench::fail "no bank LSB estimate for corner $corner"
    }
    dict get $lsb_ff $corner
}

# The largest coil whose node still lies margin_lsb above code 0.
proc stage::allowed_coil_nh {cin_ff corner} {
    variable margin_lsb
    set omega [expr {2.0 * acos(-1) * $bench::frequency}]
    set node [expr {1e-15 * ([code0_ff $cin_ff] + $margin_lsb * [lsb $corner])}]
    expr {1e9 / ($omega * $omega * $node)}
}

proc stage::tuned_code {cin_ff corner coil_nh factor} {
    set omega [expr {2.0 * acos(-1) * $bench::frequency}]
    set node [expr {1e15 / ($omega * $omega * 1e-9 * $coil_nh * $factor)}]
    expr {($node - [code0_ff $cin_ff]) / [lsb $corner]}
}

# The model's table holds everything on rf but the pad, the rectifier and
# the coil. Its capacitance is the budget's, its Q each code's from the
# drawn bank's AC run, and the start table puts the lossless start state at
# the start code.
proc stage::table {corner drawn {start ""}} {
    variable wiring_ff
    variable sense_ff
    variable bank_code0_ff
    variable start_ff
    variable start_q
    variable start_code
    set table [dict create]
    for {set code 0} {$code < $bench::codes} {incr code} {
        set c [expr {$wiring_ff + $sense_ff + $bank_code0_ff + $code * [lsb $corner]}]
        dict set table $code [dict create c [expr {1e-15 * $c}] q [dict get $drawn $code q]]
    }
    if {$start ne ""} {
        set c [expr {1e-15 * ($wiring_ff + $sense_ff + $start_ff)}]
        dict set table $start_code [dict create c $c q $start_q]
    }
    return $table
}

# ---------------------------------------------------------------- fit
# The model bench's fit, for one point: the first sweep at evenly split
# store levels with the pump division, a round at mode (best, or a code)
# that sweeps the stores' operating levels anew, and two more rounds at its
# code, each diode fitted around its own conduction peak there. The first
# sweep depends on vstore alone, so the points at one level share it.
proc stage::first_sweep {vdd} {
    variable first
    if {![info exists first($vdd)]} {
        set levels {0.0}
        for {set stage 1} {$stage < $::stages} {incr stage} {
            lappend levels [expr {$stage * $vdd / $::stages}]
        }
        lappend levels $vdd
        at_folder sweep_$vdd {
            set first($vdd) [bench::diode_sweep diode $levels 0.02 $vdd]
        }
    }
    return $first($vdd)
}

proc stage::at_folder {name body} {
    set previous $bench::dir
    set folder [file join $::env(SIGNOFF_DIR) $name]
    file mkdir $folder
    set bench::dir $folder
    cd $folder
    uplevel 1 $body
    set bench::dir $previous
    cd $previous
}

# Where the amplitude barely pumps vstore's level, as a detuned start does,
# a diode's conduction peak lies within 4 NVT of zero and its window reaches
# below it, where the reverse current outweighs the forward one. Such a
# window is moved up to start at window_floor, keeping its width.
proc stage::floored {windows} {
    variable window_floor
    lmap window $windows {
        lassign $window low high
        if {$low < $window_floor} {
            list $window_floor [expr {$high + $window_floor - $low}]
        } else {
            set window
        }
    }
}

# write_params reads vstore, the coil and the power from the environment.
proc stage::point {name vdd coil mode table fixed} {
    set ::env(SIGNOFF_VDD)  $vdd
    set ::env(SIGNOFF_COIL) $coil
    at_folder $name {
        lassign [first_sweep $vdd] sweeps drives
        set params [file join $bench::dir model.params]
        set diodes [bench::fit_diodes $sweeps $::temp_c]
        set model_mode [expr {$mode eq "best" ? "full" : $mode}]
        for {set round 1} {$round <= $bench::fit_rounds} {incr round} {
            bench::write_params $params $::corner $diodes $drives $table $fixed
            set point [bench::run_model $params $mode]
            lassign [bench::operating_point $diodes $drives [expr {1e-3 * [dict get $point va_mv]}] \
                         $vdd $::temp_c] windows levels
            if {$round == 1} {
                lassign [bench::diode_sweep diode_levels $levels 0.02] sweeps
            }
            set diodes [bench::fit_diodes $sweeps $::temp_c [floored $windows]]
            set mode [dict get $point code]
        }
        bench::write_params $params $::corner $diodes $drives $table $fixed
        set model [bench::run_model $params $model_mode]
        if {[dict get $model code] != [dict get $point code]} {
            set point [bench::run_model $params [dict get $model code]]
            lassign [bench::operating_point $diodes $drives [expr {1e-3 * [dict get $point va_mv]}] \
                         $vdd $::temp_c] windows levels
            set diodes [bench::fit_diodes $sweeps $::temp_c [floored $windows]]
            bench::write_params $params $::corner $diodes $drives $table $fixed
            set model [bench::run_model $params $model_mode]
        }
    }
    set moved 0
    foreach window $windows {
        if {[lindex $window 0] < $stage::window_floor} {
            incr moved
        }
    }
    dict set model floored $moved
    dict set model round_pct [expr {100.0 * ([dict get $model iout_ua] - [dict get $point iout_ua])
                                     / abs([dict get $point iout_ua])}]
    dict set model drives $drives
    dict set model diodes $diodes
    return $model
}

# ---------------------------------------------------------------- main
# A test that sources this file for its procedures stops here.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

set bench::dir [bench::setting DIR]
set corner     [bench::setting CORNER]
set temp_c     [bench::number SIGNOFF_TEMP [bench::setting TEMP]]
set stages     [bench::number SIGNOFF_STAGES [bench::setting STAGES]]
set width_um   [bench::number SIGNOFF_WIDTH_UM [bench::setting WIDTH_UM]]
bench::setting HEADER
bench::setting NETLIST
if {$stages != round($stages) || $stages < 1 || 2 * $stages > 16} {
    bench::fail "stages must be a whole number from 1 to 8, not $stages"
}
set stages [expr {int(round($stages))}]
if {!($width_um >= 1.0 && $width_um <= 40.0)} {
    bench::fail "width_um must lie from 1 to 40 um, not $width_um"
}
set ::env(SIGNOFF_PAV_DBM) [bench::number SIGNOFF_PAV_DBM [bench::setting PAV_DBM -18]]
set stage::start_ff [bench::number SIGNOFF_START_FF [bench::setting START_FF $stage::start_ff]]
if {!($stage::start_ff > 0)} {
    bench::fail "start_ff must be positive, not $stage::start_ff"
}
cd $bench::dir

set bank [bench::bank_table $stage::vstore_v]

set candidate [file join $bench::dir candidate.spice]
stage::netlist $candidate $stages $width_um
set ::env(SIGNOFF_NETLIST) $candidate

# ---------------------------------------------------------------- inputs
puts [format "candidate: %d stages of %g um x %g um sg13_lv_nmos, %d fingers, pump %g um, store %g um,\
              schematic with estimated parasitics" $stages $width_um $stage::length_um $stage::fingers \
              $stage::pump_um $stage::store_um]
puts [format "stage_wire_ff = %.3f" $stage::wire_ff]
puts [format "stage_bottom_ff = %.3f" [stage::bottom_ff $stage::pump_um]]
puts [format "stage_top_ff = %.3f" [stage::top_ff $stage::pump_um]]
puts [format "input_pad_ff = %.1f" $stage::pad_ff]
puts [format "input_wiring_ff = %.1f" $stage::wiring_ff]
puts [format "input_sense_ff = %.1f" $stage::sense_ff]
puts [format "input_bank_code0_ff = %.1f" $stage::bank_code0_ff]
puts [format "input_lsb_ff = %.2f" [stage::lsb $corner]]
puts [format "input_budget_lsb_ff = %.2f" [stage::lsb $stage::budget_corner]]
foreach code {0 16 31} {
    puts [format "input_bank_q%d = %.1f" $code [dict get $bank $code q]]
}
puts [format "input_start_ff = %.1f" $stage::start_ff]

# ---------------------------------------------------------------- node
set cin [stage::input_capacitance $stages [list $stage::vstore_v {*}$stage::start_v]]
set cin_ff [dict get $cin $stage::vstore_v]
puts [format "cin_ff = %.2f" $cin_ff]
foreach level $stage::start_v {
    puts [format "cin_%s_ff = %.2f" [string map {. p} $level] [dict get $cin $level]]
}
puts [format "code0_ff = %.2f" [stage::code0_ff $cin_ff]]

# The coil follows from the budget corner. Another corner takes it from that
# corner's run, so that every corner models one coil.
if {$corner eq $stage::budget_corner} {
    set coil_nh [stage::allowed_coil_nh $cin_ff $corner]
    if {[info exists env(SIGNOFF_COIL_NH)] && $env(SIGNOFF_COIL_NH) ne ""
        && abs($env(SIGNOFF_COIL_NH) - $coil_nh) > 0.05} {
        bench::fail "coil_nh $env(SIGNOFF_COIL_NH) was given, but the budget at $corner allows [format %.2f $coil_nh] nH"
    }
} else {
    set coil_nh [bench::number SIGNOFF_COIL_NH [bench::setting COIL_NH]]
}
puts [format "coil_nh = %.2f" $coil_nh]
foreach factor $stage::coils {
    puts [format "tuned_code_coil%s = %.2f" [string map {. p} $factor] \
              [stage::tuned_code $cin_ff $corner $coil_nh $factor]]
}

# ---------------------------------------------------------------- model
set fixed [bench::fixed_values $corner]
dict set fixed stages  $stages
dict set fixed coil_nh $coil_nh
dict set fixed cpad_ff $stage::pad_ff
dict set fixed cin_ff  $cin_ff
set table [stage::table $corner $bank]
foreach factor $stage::coils {
    set name [string map {. p} $factor]
    set model [stage::point coil_$name $stage::vstore_v $factor best $table $fixed]
    puts [format "drives_coil%s = %s" $name [join [lmap d [dict get $model drives] {format %.4f $d}] " "]]
    foreach figure {code best_code iout_ua iout_best_ua va_mv floored} {
        puts [format "%s_coil%s = %s" $figure $name [dict get $model $figure]]
    }
    puts [format "round_pct_coil%s = %.2f" $name [dict get $model round_pct]]
}

set table [stage::table $corner $bank start]
foreach level $stage::start_v {
    dict set fixed cin_ff [dict get $cin $level]
    foreach factor $stage::coils {
        set name "[string map {. p} $level]_coil[string map {. p} $factor]"
        set model [stage::point start_$name $level $factor $stage::start_code $table $fixed]
        puts [format "start_%s_net_na = %.1f" $name [expr {1e3 * [dict get $model iout_ua]}]]
        puts [format "start_%s_va_mv = %s" $name [dict get $model va_mv]]
        puts [format "start_%s_round_pct = %.2f" $name [dict get $model round_pct]]
        puts [format "start_%s_floored = %d" $name [dict get $model floored]]
    }
}
