# ----------------------------------------------------------------------------
# zarect_bank.tcl    Magic layout of the 5-bit MIM tuning bank
# ----------------------------------------------------------------------------

# Run from the project root with the kit's magicrc, in batch mode:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/zarect_bank.tcl
# Paths stay relative, so that a copy of the project writes its own build.

set out_dir build/layout
file mkdir $out_dir
drc off
units microns

# ---------------------------------------------------------------- helpers
source layout/procs.tcl

# ---------------------------------------------------------------- devices
# The generator widens a cap_cmim under 2 um to 2 um unless its own lower
# limit is set. The kit's rule (MIM.a) allows 1.14 um, but below 1.54 um the
# generator's TopVia1 array leaves the MIM (MIM.h).
set unit [magic::gencell_makecell sg13g2::cap_cmim w 1.54 l 1.54 wmin 1.54 lmin 1.54]

# Switches have their gates contacted at the bottom, towards the drivers,
# so that the sources rise to the vss rail and the drains pass over it in
# metal2. The generator's S fingers carry the vias and are the drains.
# Contacts cover half of each finger, which halves the metal1 sidewall
# between drain and source strips, the largest wiring load on a drain.
set switch_options {l 0.13 topc 0 botc 1 conn_gates 1 viagate 0 viasrc 50 viadrn 0 diffcov 50 guard 0}
foreach bit {0 1 2 3 4} fingers {1 2 4 8 16} {
    set switch($bit) [magic::gencell_makecell sg13g2::sg13_lv_nmos \
        w 2.1 nf $fingers {*}$switch_options]
}

set driver_options {l 0.13 viagate 0 viasrc 0 viadrn 0 guard 0}
set nmos_a [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 nf 1 topc 0 botc 1 {*}$driver_options]
set pmos   [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1 nf 1 topc 1 botc 0 {*}$driver_options]
set clamp  [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.3 nf 1 topc 0 botc 1 {*}$driver_options]
set nmos_b(0) [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1 nf 1 topc 0 botc 1 {*}$driver_options]
set nmos_b(1) $nmos_b(0)
set nmos_b(2) [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 nf 1 topc 0 botc 1 {*}$driver_options]
set nmos_b(3) [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 nf 2 topc 0 botc 1 conn_gates 1 {*}$driver_options]
set nmos_b(4) [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 nf 4 topc 0 botc 1 conn_gates 1 {*}$driver_options]

load zarect_bank
box values 0 0 0 0

# ---------------------------------------------------------------- floorplan
# Bottom to top: vstore rail, pMOS row, nMOS row, vss rail, switches, vss
# rail, drain bars, the clamps' well, then the capacitor array, whose
# bottom dummy row lies over the clamps. x = 0 is the array's centre.
set pitch      3.42
set row_zero   16.62
set pmos_base  1.0
set nmos_top   5.6
set switch_y   8.05                 ;# 2.1 um fingers keep pSD.j to the rail's tap
set vstore_rail {0.0 0.7}
set rail_a     {5.85 6.45}
set rail_b     {9.4 10.1}
set bar        {10.45 10.85}
set gap_stub   {2.75 3.05}
set gap_m3     3.5
set clamp_base 11.6
set clamp_top  11.96

proc column {c} { return [expr {($c - 3.5) * $::pitch}] }
proc row {r}    { return [expr {$::row_zero + $r * $::pitch}] }

# ---------------------------------------------------------------- capacitor array
# Eight columns by four rows of units inside a ring of dummies, at a pitch
# that leaves 1.78 um between TopMetal1 plates, so that a TopVia2 pad fits
# inside the rf mesh. Every top plate is rf and every arm's bottom plate
# is one metal5 rectangle, its drain. The arms are whole columns, with the
# two smallest sharing column 4 and its last unit a dummy.
#   arm 4  columns 0-3     arm 0  column 4, row 0    arm 2  column 5
#   arm 3  columns 6-7     arm 1  column 4, rows 1-2
for {set c -1} {$c <= 8} {incr c} {
    for {set r -1} {$r <= 4} {incr r} {
        place $unit C_${c}_$r [column $c] [row $r]
    }
}

proc plate {c1 r1 c2 r2} {
    rect m5 [expr {[column $c1] - 1.4}] [expr {[row $r1] - 1.4}] \
        [expr {[column $c2] + 1.4}] [expr {[row $r2] + 1.4}]
}
plate 0 0 3 3
plate 4 0 4 0
plate 4 1 4 2
plate 5 0 5 3
plate 6 0 7 3

# rf mesh: straps up each column and across row 1
for {set c 0} {$c <= 7} {incr c} {
    set x [column $c]
    set top [expr {$c == 4 ? 2 : 3}]
    for {set r 0} {$r < $top} {incr r} {
        rect m6 [expr {$x - 0.82}] [expr {[row $r] + 0.82}] [expr {$x + 0.82}] [expr {[row [expr {$r + 1}]] - 0.82}]
    }
}
for {set c 0} {$c < 7} {incr c} {
    rect m6 [expr {[column $c] + 0.82}] [expr {[row 1] - 0.82}] [expr {[column [expr {$c + 1}]] - 0.82}] [expr {[row 1] + 0.82}]
}

# rf leaves on TopMetal2 from a strap of the largest arm, where its
# coupling to the arm's plate is the smallest share of the arm.
set rf_x [column 1]
set rf_y [expr {([row 2] + [row 3]) / 2}]
set top_edge [expr {[row 4] + 2.5}]
rect m6 [expr {$rf_x - 0.95}] [expr {$rf_y - 0.95}] [expr {$rf_x + 0.95}] [expr {$rf_y + 0.95}]
rect via6 [expr {$rf_x - 0.95}] [expr {$rf_y - 0.95}] [expr {$rf_x + 0.95}] [expr {$rf_y + 0.95}]
rect m7 [expr {$rf_x - 1.0}] [expr {$rf_y - 1.0}] [expr {$rf_x + 1.0}] $top_edge

# ---------------------------------------------------------------- dummy ring
# The ring's bottom plates form one metal5 ring with a 0.6 um rim outside,
# where each dummy's top plate drops through TopVia1 onto it, so both
# plates are on vss.
set left  [expr {[column -1] - 2.0}]
set right [expr {[column 8] + 2.0}]
set lower [expr {[row -1] - 2.0}]
set upper [expr {[row 4] + 2.0}]
rect m5 $left $lower $right [expr {[row -1] + 1.4}]
rect m5 $left [expr {[row 4] - 1.4}] $right $upper
rect m5 $left $lower [expr {[column -1] + 1.4}] $upper
rect m5 [expr {[column 8] - 1.4}] $lower $right $upper
rect m5 [expr {[column 4] - 1.4}] [expr {[row 3] - 1.4}] [expr {[column 4] + 1.4}] [row 4]

proc tie {x y dx dy} {
    # TopMetal1 tab from the plate's edge outwards, and its TopVia1
    set near 0.82
    set far  2.24
    if {$dx != 0} {
        set x1 [expr {$x + $dx * $near}]
        set x2 [expr {$x + $dx * $far}]
        rect m6 [expr {min($x1, $x2)}] [expr {$y - 0.82}] [expr {max($x1, $x2)}] [expr {$y + 0.82}]
        set v1 [expr {$x + $dx * 1.3}]
        set v2 [expr {$x + $dx * 1.92}]
        rect via5 [expr {min($v1, $v2)}] [expr {$y - 0.31}] [expr {max($v1, $v2)}] [expr {$y + 0.31}]
    } else {
        set y1 [expr {$y + $dy * $near}]
        set y2 [expr {$y + $dy * $far}]
        rect m6 [expr {$x - 0.82}] [expr {min($y1, $y2)}] [expr {$x + 0.82}] [expr {max($y1, $y2)}]
        set v1 [expr {$y + $dy * 1.3}]
        set v2 [expr {$y + $dy * 1.92}]
        rect via5 [expr {$x - 0.31}] [expr {min($v1, $v2)}] [expr {$x + 0.31}] [expr {max($v1, $v2)}]
    }
}

for {set c -1} {$c <= 8} {incr c} {
    tie [column $c] [row -1] 0 -1
    tie [column $c] [row 4] 0 1
}
for {set r 0} {$r <= 3} {incr r} {
    tie [column -1] [row $r] -1 0
    tie [column 8] [row $r] 1 0
}

# the spare unit in column 4 is tied through the dummy above it
rect m6 [expr {[column 4] - 0.82}] [expr {[row 3] + 0.82}] [expr {[column 4] + 0.82}] [expr {[row 4] - 0.82}]

# ring down to the vss rail at both lower corners
foreach side {-1 1} {
    set x [expr {$side * ([column 8] + 1.7)}]
    stack $x [row -1] 1 5
    rect m1 [expr {$x - 0.36}] [lindex $rail_b 0] [expr {$x + 0.36}] [row -1]
}

# ---------------------------------------------------------------- switches
# Each switch sits under its arm, with its drain fingers as near the arm's
# via stack as the row allows. The gate wire rises under one of the
# switch's source fingers and its via lands on the gate bar there.
set order {4 0 1 2 3}
set fingers  {0 1 1 2 2 4 3 8 4 16}
set switch_x [dict create 4 [expr {([column 1] + [column 2]) / 2}] 0 -0.3 1 2.6 2 [column 5] 3 [expr {([column 6] + [column 7]) / 2}]]
set landing  {0 -0.255 1 0.51 2 1.02 3 -1.02 4 0}

foreach bit $order {
    set nf [dict get $fingers $bit]
    set x [dict get $switch_x $bit]
    set g [expr {$x + [dict get $landing $bit]}]
    set gate($bit) $g
    place $switch($bit) Msw$bit $x $switch_y

    # gate bar out to the landing and the via onto it
    rect m1 [expr {min($g - 0.15, $x - 0.1)}] [expr {$switch_y - 1.205}] [expr {max($g + 0.15, $x + 0.1)}] [expr {$switch_y - 1.045}]
    rect m1 [expr {$g - 0.15}] [expr {$switch_y - 1.35}] [expr {$g + 0.15}] [expr {$switch_y - 1.045}]
    rect via1 [expr {$g - 0.1}] [expr {$switch_y - 1.3}] [expr {$g + 0.1}] [expr {$switch_y - 1.1}]
    rect m2 [expr {$g - 0.15}] [expr {$switch_y - 1.35}] [expr {$g + 0.15}] [expr {$switch_y - 1.05}]

    # sources up into the rail, drains over it to the bar
    set lo 1e9
    set hi -1e9
    for {set f 0} {$f <= $nf} {incr f} {
        set xf [expr {$x + ($f - $nf / 2.0) * 0.51}]
        if {$f % 2 == 0} {
            rect m1 [expr {$xf - 0.13}] [expr {$switch_y + 0.45}] [expr {$xf + 0.13}] [expr {[lindex $rail_b 0] + 0.05}]
        } else {
            rect m2 [expr {$xf - 0.1}] [expr {$switch_y + 0.5}] [expr {$xf + 0.1}] [lindex $bar 1]
            set lo [expr {min($lo, $xf - 0.1)}]
            set hi [expr {max($hi, $xf + 0.1)}]
        }
    }
    set drain_lo($bit) $lo
    set drain_hi($bit) $hi
}

# ---------------------------------------------------------------- drivers
# Each bit has two inverters under its switch, the code inverter (code_k
# to code_kb) and the gate inverter (code_kb to gate_k), each with its pMOS
# under its nMOS. The gate inverter's output rises straight to the landing.
set extra  {0 0.0 1 0.0 2 0.0 3 0.0 4 0.9}
set out_dx {0 0.255 1 0.255 2 0.255 3 0.0 4 0.51}
foreach bit $order {
    set xb($bit) [expr {$gate($bit) - [dict get $out_dx $bit]}]
    set xa($bit) [expr {$xb($bit) - 1.3 - [dict get $extra $bit]}]
}
set driver_left  [expr {$xa(4) - 1.0}]
set driver_right [expr {$xb(3) + 1.0}]

# Device frames: pMOS diffusions start at pmos_base, nMOS diffusions end
# at nmos_top. The offsets are those of the kit's generator at these sizes.
set pmos_y  [expr {$pmos_base + 0.595}]
set clamp_y [expr {$clamp_base + 0.055}]
set pmos_gate [expr {$pmos_base + 1.22}]
set na_y    [expr {$nmos_top - 0.345}]
set na_gate [expr {$nmos_top - 0.72}]
set nb_top  {0 0.595 1 0.595 2 1.095 3 1.095 4 1.095}
set nb_gate {0 -0.625 1 -0.625 2 -1.125 3 -1.125 4 -1.125}

proc source_up {x} {
    rect m1 [expr {$x - 0.13}] [expr {$::nmos_top - 0.15}] [expr {$x + 0.13}] [lindex $::rail_a 0]
}
proc source_down {x} {
    rect m1 [expr {$x - 0.13}] [lindex $::vstore_rail 1] [expr {$x + 0.13}] [expr {$::pmos_base + 0.1}]
}
proc strip_via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}
proc gate_link {x y1 y2} {
    rect m1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Clamps sit over the drain bars, each with its own metal4 wire from
# code_kb. side is +1 where the drain and gate tie are on the right.
set clamp_at {4 {-9.255 -1} 0 {0.2 1} 1 {2.1 -1} 2 {4.8 1} 3 {9.055 1}}

foreach bit $order {
    set a $xa($bit)
    set b $xb($bit)
    set nb_y [expr {$nmos_top - [dict get $nb_top $bit]}]
    set nb_g [expr {$nb_y + [dict get $nb_gate $bit]}]
    lassign [dict get $clamp_at $bit] clamp_x side
    set clamp_source [expr {$clamp_x - $side * 0.255}]

    place $pmos    Mbp${bit}a $a $pmos_y
    place $nmos_a  Mbn${bit}a $a $na_y
    place $pmos    Mbp${bit}b $b $pmos_y
    place $nmos_b($bit) Mbn${bit}b $b $nb_y

    # sources to the rails
    source_down [expr {$a - 0.255}]
    source_down [expr {$b - 0.255}]
    source_up [expr {$a - 0.255}]
    switch $bit {
        3 { foreach dx {-0.51 0.51} { source_up [expr {$b + $dx}] } }
        4 { foreach dx {-1.02 0 1.02} { source_up [expr {$b + $dx}] } }
        default { source_up [expr {$b - 0.255}] }
    }

    # code inverter: input from the port below, output code_kb in metal2
    gate_link $a $pmos_gate $na_gate
    rect m1 [expr {$a - 0.65}] [lindex $gap_stub 0] [expr {$a + 0.1}] [lindex $gap_stub 1]
    set stub_y [expr {([lindex $gap_stub 0] + [lindex $gap_stub 1]) / 2}]
    rect via1 [expr {$a - 0.6}] [expr {$stub_y - 0.1}] [expr {$a - 0.4}] [expr {$stub_y + 0.1}]
    rect m2 [expr {$a - 0.6}] -0.6 [expr {$a - 0.4}] [lindex $gap_stub 1]
    strip_via [expr {$a + 0.255}] [expr {$nmos_top - 0.25}]
    strip_via [expr {$a + 0.255}] [expr {$pmos_base + 0.4}]
    rect m2 [expr {$a + 0.155}] [expr {$pmos_base + 0.25}] [expr {$a + 0.355}] [expr {$nmos_top - 0.15}]

    # code_kb on metal3 to the gate inverter and up to the clamp on metal4
    gate_link $b $pmos_gate $nb_g
    set pad [expr {$bit == 4 ? $b - 1.35 : $b - 0.55}]
    rect m1 [expr {$pad - 0.15}] [lindex $gap_stub 0] [expr {$b + 0.1}] [lindex $gap_stub 1]
    rect via1 [expr {$pad - 0.1}] [expr {$stub_y - 0.1}] [expr {$pad + 0.1}] [expr {$stub_y + 0.1}]
    rect m2 [expr {$pad - 0.15}] [lindex $gap_stub 0] [expr {$pad + 0.15}] [expr {$gap_m3 + 0.15}]
    rect via2 [expr {$pad - 0.1}] [expr {$gap_m3 - 0.1}] [expr {$pad + 0.1}] [expr {$gap_m3 + 0.1}]
    rect via2 [expr {$a + 0.155}] [expr {$gap_m3 - 0.1}] [expr {$a + 0.355}] [expr {$gap_m3 + 0.1}]
    rect m3 [expr {min($a + 0.105, $clamp_source - 0.15)}] [expr {$gap_m3 - 0.15}] \
        [expr {max($pad + 0.15, $clamp_source + 0.15)}] [expr {$gap_m3 + 0.15}]
    cut $clamp_source $gap_m3 3
    rect m4 [expr {$clamp_source - 0.15}] [expr {$gap_m3 - 0.15}] [expr {$clamp_source + 0.15}] [expr {$clamp_top + 0.15}]

    # gate inverter output, gate_k
    strip_via [expr {$b + 0.255}] [expr {$pmos_base + 0.4}]
    switch $bit {
        3 {
            strip_via $b [expr {$nmos_top - 0.4}]
            rect m2 [expr {$b + 0.155}] [expr {$pmos_base + 0.25}] [expr {$b + 0.355}] 2.7
            rect m2 [expr {$b - 0.1}] 2.5 [expr {$b + 0.355}] 2.7
            rect m2 [expr {$b - 0.1}] 2.5 [expr {$b + 0.1}] 7.05
        }
        4 {
            foreach dx {-0.51 0.51} {
                strip_via [expr {$b + $dx}] [expr {$nmos_top - 0.4}]
                rect m2 [expr {$b + $dx - 0.1}] 2.95 [expr {$b + $dx + 0.1}] [expr {$nmos_top - 0.25}]
            }
            rect m2 [expr {$b + 0.155}] [expr {$pmos_base + 0.25}] [expr {$b + 0.355}] 3.15
            rect m2 [expr {$b - 0.61}] 2.95 [expr {$b + 0.61}] 3.15
            rect m2 [expr {$b + 0.41}] 2.95 [expr {$b + 0.61}] 7.05
        }
        default {
            strip_via [expr {$b + 0.255}] [expr {$nmos_top - 0.25}]
            rect m2 [expr {$b + 0.155}] [expr {$pmos_base + 0.25}] [expr {$b + 0.355}] 7.05
        }
    }

    # clamp: gate tied to the drain, which drops onto the bar below
    place $clamp Mcl$bit $clamp_x $clamp_y
    set d [expr {$clamp_x + $side * 0.255}]
    set s $clamp_source
    rect m1 [expr {$d - 0.13}] [expr {$clamp_base - 0.3}] [expr {$d + 0.13}] [expr {$clamp_base + 0.23}]
    rect m1 [expr {min($d, $clamp_x) - 0.13}] [expr {$clamp_base - 0.3}] [expr {max($d, $clamp_x) + 0.13}] [expr {$clamp_base - 0.14}]
    rect via1 [expr {$d - 0.1}] [expr {$clamp_base - 0.2}] [expr {$d + 0.1}] $clamp_base
    rect m2 [expr {$d - 0.1}] [lindex $bar 0] [expr {$d + 0.1}] [expr {$clamp_base + 0.05}]
    foreach level {1 2 3} {
        cut $s [expr {$clamp_top - 0.155}] $level
    }
    foreach layer {m2 m3} {
        rect $layer [expr {$s - 0.15}] [expr {$clamp_top - 0.31}] [expr {$s + 0.15}] [expr {$clamp_top + 0.2}]
    }
}

# ---------------------------------------------------------------- drains
# Each arm's plate drops through a via stack to metal3 and on to its bar.
# Stacks sit between units, off the MIM, except arm 0's single cuts in the
# margin below its unit.
set stack_at [dict create \
    4 [list [expr {([column 1] + [column 2]) / 2}] [row 0]] \
    3 [list [expr {([column 6] + [column 7]) / 2}] [row 0]] \
    2 [list [column 5] [expr {([row 0] + [row 1]) / 2}]] \
    1 [list [column 4] [expr {([row 1] + [row 2]) / 2}]] \
    0 [list [expr {[column 4] - 0.91}] [expr {[row 0] - 1.1}]]]

foreach bit $order {
    lassign [dict get $stack_at $bit] sx sy
    if {$bit == 0} {
        foreach level {3 4} { cut $sx $sy $level }
        rect m4 [expr {$sx - 0.15}] [expr {$sy - 0.25}] [expr {$sx + 0.15}] [expr {$sy + 0.25}]
    } else {
        stack $sx $sy 3 5
    }
    rect m2 [expr {min($drain_lo($bit), $sx - 0.15)}] [lindex $bar 0] [expr {max($drain_hi($bit), $sx + 0.15)}] [lindex $bar 1]
    rect via2 [expr {$sx - 0.1}] [expr {[lindex $bar 0] + 0.1}] [expr {$sx + 0.1}] [expr {[lindex $bar 1] - 0.1}]
    rect m3 [expr {$sx - 0.15}] [lindex $bar 0] [expr {$sx + 0.15}] $sy
}

# ---------------------------------------------------------------- rails and ports
# vstore reaches the clamps' well tie on metal4 beyond the switch row.
set vstore_x 13.5
set rail_left  [expr {$driver_left - 0.3}]
set rail_right [expr {$driver_right + 0.3}]
rect m1 $rail_left [lindex $vstore_rail 0] [expr {$vstore_x + 0.36}] [lindex $vstore_rail 1]
rect nsd [expr {$rail_left + 0.2}] 0.15 [expr {$rail_right - 0.2}] 0.55
rect nsc [expr {$rail_left + 0.27}] 0.27 [expr {$rail_right - 0.27}] 0.43
rect nwell [expr {$rail_left - 0.1}] -0.3 [expr {$rail_right + 0.1}] [expr {$pmos_base + 1.31}]

set well_left [expr {[lindex [dict get $clamp_at 4] 0] - 1.0}]
rect nwell $well_left [expr {$clamp_base - 0.35}] [expr {$vstore_x + 0.5}] [expr {$clamp_top + 0.95}]
rect m1 $well_left [expr {$clamp_top + 0.3}] [expr {$vstore_x + 0.36}] [expr {$clamp_top + 0.7}]
rect nsd [expr {$well_left + 0.3}] [expr {$clamp_top + 0.35}] [expr {$vstore_x + 0.2}] [expr {$clamp_top + 0.65}]
rect nsc [expr {$well_left + 0.37}] [expr {$clamp_top + 0.42}] [expr {$vstore_x + 0.13}] [expr {$clamp_top + 0.58}]
stack $vstore_x 0.35 1 4
stack $vstore_x [expr {$clamp_top + 0.5}] 1 4
rect m4 [expr {$vstore_x - 0.15}] 0.35 [expr {$vstore_x + 0.15}] [expr {$clamp_top + 0.5}]

set tie_x 15.0
rect m1 -$tie_x [lindex $rail_a 0] $tie_x [lindex $rail_a 1]
rect psd [expr {$rail_left + 0.2}] [expr {[lindex $rail_a 0] + 0.1}] [expr {$rail_right - 0.2}] [expr {[lindex $rail_a 1] - 0.1}]
rect psc [expr {$rail_left + 0.27}] [expr {[lindex $rail_a 0] + 0.22}] [expr {$rail_right - 0.27}] [expr {[lindex $rail_a 1] - 0.22}]

set ring_left [expr {-[column 8] - 2.1}]
rect m1 $ring_left [lindex $rail_b 0] [expr {-$ring_left}] [lindex $rail_b 1]
rect psd -14.2 [expr {[lindex $rail_b 0] + 0.15}] 14.2 [expr {[lindex $rail_b 1] - 0.15}]
rect psc -14.13 [expr {[lindex $rail_b 0] + 0.27}] 14.13 [expr {[lindex $rail_b 1] - 0.27}]

# the two vss rails joined past the ends of the switch row
foreach x [list -$tie_x [expr {$tie_x - 0.4}]] {
    rect m1 $x [lindex $rail_a 0] [expr {$x + 0.4}] [lindex $rail_b 1]
}

foreach bit $order {
    set x [expr {$xa($bit) - 0.5}]
    pin code$bit m2 [expr {$x - 0.1}] -0.6 [expr {$x + 0.1}] -0.2
}
pin rf     m7 [expr {$rf_x - 1.0}] [expr {$top_edge - 1.0}] [expr {$rf_x + 1.0}] $top_edge
pin vstore m1 $rail_left [lindex $vstore_rail 0] [expr {$rail_left + 1.0}] [lindex $vstore_rail 1]
pin vss    m1 $ring_left [lindex $rail_b 0] [expr {$ring_left + 1.0}] [lindex $rail_b 1]

# ---------------------------------------------------------------- output
select top cell
gds write $out_dir/zarect_bank.gds
quit -noprompt
