# ----------------------------------------------------------------------------
# zarect_sense.tcl    Magic layout of the replica sense detector
# ----------------------------------------------------------------------------

# Run from the project root with the kit's magicrc, in batch mode:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/zarect_sense.tcl
# Paths stay relative, so that a copy of the project writes its own build.
# The GDS still needs the rppd EXTBlock (tools/resistor_blocks.py), which
# the Makefile adds.

set out_dir build/layout
file mkdir $out_dir
drc off
units microns

# ---------------------------------------------------------------- helpers
source layout/procs.tcl

# Cuts from a metal1 strip up to metal3 on a 0.2 um metal2 pad.
proc strip_up {x y} {
    rect m2 [expr {$x - 0.10}] [expr {$y - 0.36}] [expr {$x + 0.10}] [expr {$y + 0.36}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect m3 [expr {$x - 0.155}] [expr {$y - 0.155}] [expr {$x + 0.155}] [expr {$y + 0.155}]
}

proc strip_via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# Link between two resistor heads at height y. The metal2 joins the heads'
# own pads, which alone are under the Metal2 area rule.
proc head_link {x1 x2 y} {
    rect m1 [expr {$x1 - 0.23}] [expr {$y - 0.145}] [expr {$x2 + 0.23}] [expr {$y + 0.145}]
    rect m2 [expr {$x1 - 0.18}] [expr {$y - 0.185}] [expr {$x2 + 0.18}] [expr {$y + 0.185}]
}

# A head's metal2 pad continued up to the channel bus, with its cut onto
# metal3 there.
proc head_exit {x y_head y_bus} {
    rect m2 [expr {$x - 0.15}] [expr {$y_head - 0.1}] [expr {$x + 0.15}] [expr {$y_bus + 0.15}]
    cut $x $y_bus 2
}

# ---------------------------------------------------------------- devices
# Resistors are straight segments of at most 20 um in series, because
# Magic's GDS input does not extract the generator's snake geometry. Each
# joint adds two heads of 70 ohm, about 1% on each resistor.
set diode_options {l 0.3 guard 1 conn_gates 1 viasrc 0 viadrn 0}
set clamp     [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2.5 nf 2 {*}$diode_options]
set rectifier [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2.5 nf 1 {*}$diode_options]

set pump [magic::gencell_makecell sg13g2::cap_cmim w 18 l 18]
set hold [magic::gencell_makecell sg13g2::cap_cmim w 10.6 l 10.6]
set mid  [magic::gencell_makecell sg13g2::cap_cmim w 9.6 l 9.6]
set filt [magic::gencell_makecell sg13g2::cap_cmim w 8.1 l 8.1]

set resistor_options {w 0.5 bar 0 guard 1}
set bleed   [magic::gencell_makecell sg13g2::rppd l 20 nx 4 {*}$resistor_options]
set filter1 [magic::gencell_makecell sg13g2::rppd l 13.5 nx 2 {*}$resistor_options]
set filter2 [magic::gencell_makecell sg13g2::rppd l 17.5 nx 2 {*}$resistor_options]

set logic_options {l 0.13 nf 1 viagate 0 viasrc 0 viadrn 0 guard 0}
set nmos   [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 topc 1 botc 0 {*}$logic_options]
set pmos   [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1 topc 0 botc 1 {*}$logic_options]
set switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 topc 1 botc 0 {*}$logic_options]

load zarect_sense
box values 0 0 0 0

# ---------------------------------------------------------------- floorplan
# Bottom row, left to right in signal order: hold, bleed, first filter
# resistor, mid capacitor, second filter resistor, filter capacitor. Every
# resistor terminal is on its top heads, under a channel at y = 0 to 3
# whose metal3 buses carry hold, mid and vsense. Above the channel sit the
# pump, the two diodes and the enable buffer with the bleed switch.
# The pump stands over the hold end, away from mid and vsense, because
# about 0.03 fF from rf or pump onto vsense takes the whole ripple limit.
set bus         1.0
set track       2.3
set vss_top     {3.0 3.7}
set vss_bottom  {-23.2 -22.5}
set cap_top     -0.8
set head_drop   0.93
set bar_pitch   0.98
set strap_left  {-1.0 -0.4}
set gap         1.0

# Half widths of the generator's cells at these sizes, and the resistor
# cells' half heights.
array set half  {hold 5.9 bleed 2.46 filter1 1.48 mid 5.4 filter2 1.48 filt 4.65}
array set depth {bleed 11.17 filter1 7.92 filter2 9.92}

proc bars {center count} {
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        lappend list [expr {$center + ($k - ($count - 1) / 2.0) * $::bar_pitch}]
    }
    return $list
}

proc pitch {from to} {
    return [expr {$::half($from) + $::gap + $::half($to)}]
}

# The rectifying diode's source lands on the first filter resistor's left
# head, which sets the bottom row from the pump's width.
set pump_size  19.2
set pump_stack [expr {$pump_size + 1.2}]
set rect_x     [expr {$pump_stack + 1.6}]
set filter1_x  [expr {$rect_x + 0.34 + $bar_pitch / 2}]
set bleed_x    [expr {$filter1_x - [pitch filter1 bleed]}]
set hold_x     [expr {$bleed_x - [pitch bleed hold]}]
set mid_x      [expr {$filter1_x + [pitch filter1 mid]}]
set filter2_x  [expr {$mid_x + [pitch mid filter2]}]
set filt_x     [expr {$filter2_x + [pitch filter2 filt]}]
set right      [expr {$filt_x + $half(filt)}]

# ---------------------------------------------------------------- bottom row
place $hold Chold $hold_x [expr {$cap_top - $half(hold)}]
place $mid  Cmid  $mid_x  [expr {$cap_top - $half(mid)}]
place $filt Cfilt $filt_x [expr {$cap_top - $half(filt)}]

place $bleed   Rbleed $bleed_x   [expr {-$depth(bleed)}]
place $filter1 Rfilt1 $filter1_x [expr {-$depth(filter1)}]
place $filter2 Rfilt2 $filter2_x [expr {-$depth(filter2)}]

set top_head [expr {-$head_drop}]
foreach name {bleed filter1 filter2} {
    set bottom($name) [expr {-2 * $depth($name)}]
    set low_head($name) [expr {$bottom($name) + $head_drop}]
}
lassign [bars $bleed_x 4] b1 b2 b3 b4
lassign [bars $filter1_x 2] f1 f2
lassign [bars $filter2_x 2] g1 g2

# series links: bleed up, down, up, down; filters down and back
head_link $b2 $b3 $top_head
head_link $b1 $b2 $low_head(bleed)
head_link $b3 $b4 $low_head(bleed)
head_link $f1 $f2 $low_head(filter1)
head_link $g1 $g2 $low_head(filter2)

# hold, mid and vsense buses with the capacitors' top plates
# Each top plate leaves through a TopMetal1 tab to a stack in the channel,
# clear of its own bottom plate.
proc plate_stack {x} {
    stack $x $::bus 3 6
    rect m6 [expr {$x - 0.82}] [expr {$::cap_top - 1.2}] [expr {$x + 0.82}] $::bus
}

set hold_stack [expr {$hold_x + 4.0}]
set mid_stack  [expr {$mid_x + 3.3}]
set filt_stack [expr {$filt_x - 2.7}]
plate_stack $hold_stack
plate_stack $mid_stack
plate_stack $filt_stack

rect m3 [expr {$hold_stack - 0.36}] [expr {$bus - 0.15}] [expr {$f1 + 0.15}] [expr {$bus + 0.15}]
rect m3 [expr {$f2 - 0.15}] [expr {$bus - 0.15}] [expr {$g1 + 0.15}] [expr {$bus + 0.15}]
rect m3 [expr {$g2 - 0.15}] [expr {$bus - 0.15}] $right [expr {$bus + 0.15}]
foreach x [list $b1 $f1 $f2 $g1 $g2] {
    head_exit $x $top_head $bus
}

# bottom plates and resistor rings down to the vss rail
set rail_y [expr {([lindex $vss_bottom 0] + [lindex $vss_bottom 1]) / 2}]
foreach name {hold mid filt} x [list $hold_x $mid_x $filt_x] {
    set xt [expr {$x - $half($name) + 0.6}]
    set plate_bottom [expr {$cap_top - 2 * $half($name)}]
    rect m5 $xt [expr {$plate_bottom + 0.5}] [expr {$xt + 2.0}] [lindex $vss_bottom 1]
    stack [expr {$xt + 1.0}] $rail_y 1 5
}
foreach name {bleed filter1 filter2} x [list $bleed_x $filter1_x $filter2_x] {
    rect m1 [expr {$x - 0.3}] [lindex $vss_bottom 0] [expr {$x + 0.3}] [expr {$bottom($name) + 0.26}]
}

# ---------------------------------------------------------------- pump
# The pump's top plate is pump and its bottom plate rf, as in the schematic.
# Its stack stands 1.2 um off the plate, so that Via4 keeps 0.81 um from
# the MIM.
set pump_bottom 3.8
set pump_bar    8.6
place $pump Cpump [expr {$pump_size / 2}] [expr {$pump_bottom + $pump_size / 2}]
stack $pump_stack $pump_bar 3 6
rect m6 [expr {$pump_size - 1.4}] [expr {$pump_bar - 0.82}] [expr {$pump_stack + 0.82}] [expr {$pump_bar + 0.82}]

# ---------------------------------------------------------------- diodes
# The rectifying diode's drain and gates are pump, its source hold, which
# drops onto the first filter resistor's exit. The clamp is vss on its
# outer pair, gates and ring, and pump on its middle diffusion.
set diode_y  5.5
set clamp_x  [expr {$rect_x + 4.1}]
place $rectifier Mrect $rect_x $diode_y
place $clamp Mclamp $clamp_x $diode_y

rect m1 [expr {$rect_x - 0.47}] [expr {$diode_y + 1.18}] [expr {$rect_x - 0.21}] [expr {$diode_y + 1.575}]
strip_up $f1 $diode_y
rect m3 [expr {$f1 - 0.155}] [expr {$bus - 0.15}] [expr {$f1 + 0.155}] $diode_y
cut $rect_x [expr {$diode_y + 1.47}] 2
rect m3 [expr {$rect_x - 0.155}] [expr {$diode_y + 1.47}] [expr {$rect_x + 0.155}] [expr {$pump_bar + 0.15}]

# The lower gate strap is filled down to the ring, which leaves no long
# narrow gap between them (M1.e).
foreach dx {-0.68 0.68} {
    set x [expr {$clamp_x + $dx}]
    rect m1 [expr {$x - 0.13}] [expr {$diode_y - 1.365}] [expr {$x + 0.13}] [expr {$diode_y - 1.18}]
}
rect m1 [expr {$clamp_x - 0.81}] [expr {$diode_y - 1.76}] [expr {$clamp_x + 0.81}] [expr {$diode_y - 1.365}]
strip_up $clamp_x $diode_y
rect m3 [expr {$clamp_x - 0.155}] $diode_y [expr {$clamp_x + 0.155}] [expr {$pump_bar + 0.15}]

rect m3 $pump_stack [expr {$pump_bar - 0.15}] [expr {$clamp_x + 0.155}] [expr {$pump_bar + 0.15}]

# ---------------------------------------------------------------- enable buffer and bleed switch
# nMOS row on the vss rail above the channel, pMOS row above it and the
# vstore rail on top. From the right, en drives the first inverter, whose
# output enb drives the second; its output engate is the bleed switch's
# gate. The bleed node comes from the last bleed segment along a metal2
# track in the channel.
set nmos_base   3.95
set pmos_base   6.8
set vstore_rail {8.25 8.95}
set input_y     5.45
set gate_y      6.25
set switch_x    [expr {$clamp_x + 2.9}]
set xb          [expr {$switch_x + 1.5}]
set xa          [expr {$switch_x + 3.0}]

set nmos_y   [expr {$nmos_base + 0.345}]
set switch_y [expr {$nmos_base + 1.095}]
set pmos_y   [expr {$pmos_base + 0.405}]

place $nmos   Men1n  $xa $nmos_y
place $pmos   Men1p  $xa $pmos_y
place $nmos   Men2n  $xb $nmos_y
place $pmos   Men2p  $xb $pmos_y
place $switch Mbleed $switch_x $switch_y

foreach x [list $xa $xb] {
    # sources to the rails
    rect m1 [expr {$x + 0.125}] [lindex $vss_top 1] [expr {$x + 0.385}] [expr {$nmos_y - 0.2}]
    rect m1 [expr {$x + 0.125}] [expr {$pmos_y + 0.4}] [expr {$x + 0.385}] [lindex $vstore_rail 0]

    # gate link, input stub and the output on metal2
    rect m1 [expr {$x - 0.1}] [expr {$nmos_y + 0.295}] [expr {$x + 0.1}] [expr {$pmos_y - 0.545}]
    rect m1 [expr {$x - 0.1}] [expr {$input_y - 0.15}] [expr {$x + 0.65}] [expr {$input_y + 0.15}]
    strip_via [expr {$x + 0.5}] $input_y
    strip_via [expr {$x - 0.255}] [expr {$nmos_y - 0.095}]
    strip_via [expr {$x - 0.255}] [expr {$pmos_y + 0.095}]
    rect m2 [expr {$x - 0.355}] [expr {$nmos_y - 0.245}] [expr {$x - 0.155}] [expr {$pmos_y + 0.245}]
}

# enb into the second inverter, engate across to the switch's gate
rect m2 [expr {$xb + 0.4}] [expr {$input_y - 0.15}] [expr {$xa - 0.155}] [expr {$input_y + 0.15}]
rect m1 [expr {$switch_x - 0.15}] [expr {$switch_y + 1.045}] [expr {$switch_x + 0.15}] [expr {$gate_y + 0.2}]
strip_via $switch_x $gate_y
rect m2 [expr {$switch_x - 0.1}] [expr {$gate_y - 0.15}] [expr {$xb - 0.155}] [expr {$gate_y + 0.15}]

# switch source to vss, drain to the bleed track
set switch_drain [expr {$switch_x - 0.255}]
rect m1 [expr {$switch_x + 0.125}] [lindex $vss_top 1] [expr {$switch_x + 0.385}] [expr {$switch_y - 0.9}]
strip_via $switch_drain [expr {$switch_y - 0.6}]
rect m2 [expr {$switch_drain - 0.15}] [expr {$track - 0.15}] [expr {$switch_drain + 0.15}] [expr {$switch_y - 0.45}]
rect m2 [expr {$b4 - 0.15}] [expr {$top_head - 0.1}] [expr {$b4 + 0.15}] [expr {$track + 0.15}]
rect m2 [expr {$b4 - 0.15}] [expr {$track - 0.15}] [expr {$switch_drain + 0.15}] [expr {$track + 0.15}]

# taps and well
set logic_left  [expr {$switch_x - 1.0}]
set logic_right [expr {$xa + 1.0}]
set well_left   [expr {$xb - 1.0}]
rect psd [expr {$logic_left + 0.2}] [expr {[lindex $vss_top 0] + 0.1}] [expr {$logic_right - 0.2}] [expr {[lindex $vss_top 1] - 0.1}]
rect psc [expr {$logic_left + 0.27}] [expr {[lindex $vss_top 0] + 0.22}] [expr {$logic_right - 0.27}] [expr {[lindex $vss_top 1] - 0.22}]
rect m1 $well_left [lindex $vstore_rail 0] $logic_right [lindex $vstore_rail 1]
rect nsd [expr {$well_left + 0.2}] [expr {[lindex $vstore_rail 0] + 0.15}] [expr {$logic_right - 0.2}] [expr {[lindex $vstore_rail 1] - 0.15}]
rect nsc [expr {$well_left + 0.27}] [expr {[lindex $vstore_rail 0] + 0.27}] [expr {$logic_right - 0.27}] [expr {[lindex $vstore_rail 1] - 0.27}]
rect nwell [expr {$well_left - 0.1}] [expr {$pmos_base - 0.31}] [expr {$logic_right + 0.1}] [expr {[lindex $vstore_rail 1] + 0.3}]

# ---------------------------------------------------------------- rails and ports
set left [lindex $strap_left 0]
rect m1 $left [lindex $vss_bottom 0] $right [lindex $vss_bottom 1]
rect m1 $left [lindex $vss_top 0] $logic_right [lindex $vss_top 1]
rect m1 $left [lindex $vss_bottom 0] [lindex $strap_left 1] [lindex $vss_top 1]

rect m2 [expr {$xa + 0.4}] [expr {$input_y - 0.15}] $right [expr {$input_y + 0.15}]
set pump_top [expr {$pump_bottom + $pump_size}]
rect m5 0 $pump_top 2.0 [expr {$pump_top + 1.0}]

pin rf     m5 0 $pump_top 2.0 [expr {$pump_top + 1.0}]
pin en     m2 [expr {$right - 1.0}] [expr {$input_y - 0.15}] $right [expr {$input_y + 0.15}]
pin vsense m3 [expr {$right - 1.0}] [expr {$bus - 0.15}] $right [expr {$bus + 0.15}]
pin vstore m1 [expr {$logic_right - 1.0}] [lindex $vstore_rail 0] $logic_right [lindex $vstore_rail 1]
pin vss    m1 $left [lindex $vss_bottom 0] [expr {$left + 1.0}] [lindex $vss_bottom 1]

# ---------------------------------------------------------------- output
select top cell
gds write $out_dir/zarect_sense.gds
quit -noprompt
