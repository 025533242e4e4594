# ----------------------------------------------------------------------------
# zarect_rectifier.tcl    Magic layout of the three-stage Dickson rectifier
# ----------------------------------------------------------------------------

# Run from the project root with the kit's magicrc, in batch mode:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/zarect_rectifier.tcl
# Paths stay relative, so that a copy of the project writes its own build.

set out_dir build/layout
file mkdir $out_dir
drc off
units microns

# ---------------------------------------------------------------- helpers
source layout/procs.tcl

# Wiring of one diode, drawn in the device's own frame and flipped by side.
# The middle diffusion is the gate-tied node (drain) and the two outer ones
# the source. side is +1 when the middle node leaves upwards and the source
# downwards, -1 for a device turned by 180 degrees. The offsets are those of
# the kit's generator at this size, so a new diode size needs them redrawn.
proc span {side a b} {
    return [list [expr {min($side*$a, $side*$b)}] [expr {max($side*$a, $side*$b)}]]
}

proc diode_wiring {cx side reach} {
    # gate tie to the middle diffusion
    lassign [span $side 2.40 2.64] y1 y2
    rect m1 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2

    # middle node out past the guard ring, ending in a pad at reach
    lassign [span $side 2.80 2.865] y1 y2
    rect m2 [expr {$cx - 0.44}] $y1 [expr {$cx + 0.44}] $y2
    lassign [span $side 2.80 $reach] y1 y2
    rect m2 [expr {$cx - 0.15}] $y1 [expr {$cx + 0.15}] $y2
    lassign [span $side [expr {$reach - 0.72}] $reach] y1 y2
    rect m2 [expr {$cx - 0.36}] $y1 [expr {$cx + 0.36}] $y2

    # source pair joined across the middle in metal3, out on the other side
    rect m3 [expr {$cx - 0.83}] -0.15 [expr {$cx + 0.83}] 0.15
    foreach dx {-0.68 0.68} {
        set x [expr {$cx + $dx}]
        rect m2 [expr {$x - 0.10}] -0.36 [expr {$x + 0.10}] 0.36
        rect via1 [expr {$x - 0.10}] -0.10 [expr {$x + 0.10}] 0.10
        rect via2 [expr {$x - 0.10}] -0.10 [expr {$x + 0.10}] 0.10
    }
    lassign [span $side 0 [expr {-$reach}]] y1 y2
    rect m3 [expr {$cx - 0.155}] $y1 [expr {$cx + 0.155}] $y2

    # guard ring down to the vss rail
    foreach x0 [list [expr {$cx - 1.40}] [expr {$cx + 1.11}]] {
        rect m1 $x0 -7.0 [expr {$x0 + 0.29}] -3.1
    }
}

# ---------------------------------------------------------------- devices
# Each diode is 10 um by 0.3 um in two fingers of 5 um, with its own
# substrate ring and its gates strapped at both ends. Source and drain stay
# in metal1 alone, which halves their coupling to each other.
set diode [magic::gencell_makecell sg13g2::sg13_lv_nmos \
    w 5 l 0.3 nf 2 guard 1 conn_gates 1 viasrc 0 viadrn 0]
set pump  [magic::gencell_makecell sg13g2::cap_cmim w 20 l 20]
set store [magic::gencell_makecell sg13g2::cap_cmim w 15 l 15]

load zarect_rectifier
box values 0 0 0 0

# ---------------------------------------------------------------- floorplan
# The three pump capacitors stand in one row above their diodes and share
# one metal5 bottom plate, the rf node, so that no rail adds its fringe to
# the tuned node. The storage capacitor of node vk sits below the diodes,
# between stage k and stage k+1. The pump node runs along a metal3 bar
# above the diodes, each stage output along a metal3 bus below them.
# A 22 um pitch leaves the TopMetal1 plates 2.4 um apart, over their 1.64 um
# spacing rule, while the metal5 plates nearly touch and are joined.
set pump_size  21.2
set store_size 16.2
set pitch      22.0
set cap_bottom 10.0
set via_row    8.3
set reach      4.52
set bar        [list [expr {$reach - 0.72}] $reach]
set bus        [list [expr {-$reach}] [expr {0.72 - $reach}]]
set rail       {-7.5 -6.5}
set store_top  -10.0
set store_via  -8.8
set left       0.0
set right      [expr {2*$pitch + $pump_size}]

for {set k 1} {$k <= 3} {incr k} {
    set xp [expr {$pump_size/2 + ($k - 1)*$pitch}]
    set xclamp [expr {$xp - 3.0}]
    set xrect  [expr {$xp + 3.0}]

    place $diode Mclamp$k $xclamp 0 180
    place $diode Mrect$k  $xrect  0
    place $pump  Cpump$k  $xp [expr {$cap_bottom + $pump_size/2}]
    diode_wiring $xclamp -1 $reach
    diode_wiring $xrect   1 $reach

    # pump node pk: clamp source, rectifier gate and the pump's top plate
    rect m3 [expr {$xclamp - 0.36}] [lindex $bar 0] [expr {$xrect + 0.36}] [lindex $bar 1]
    stack $xrect [expr {$reach - 0.36}] 2 3
    rect m3 [expr {$xp - 0.36}] [lindex $bar 0] [expr {$xp + 0.36}] $via_row
    stack $xp $via_row 3 6
    rect m6 [expr {$xp - 0.82}] $via_row [expr {$xp + 0.82}] [expr {$cap_bottom + 1.5}]

    # stage output vk: rectifier source, next clamp and the storage top plate
    if {$k < 3} {
        set xs [expr {$xp + $pitch/2}]
        set xs0 [expr {$xs - $store_size/2}]
        set xnext [expr {$xclamp + $pitch}]
        place $store Cstore$k $xs [expr {$store_top - $store_size/2}]
        rect m3 [expr {$xrect - 0.36}] [lindex $bus 0] [expr {$xnext + 0.36}] [lindex $bus 1]
        stack $xnext [expr {0.36 - $reach}] 2 3
        rect m3 [expr {$xs - 0.36}] $store_via [expr {$xs + 0.36}] [lindex $bus 1]
        stack $xs $store_via 3 6
        rect m6 [expr {$xs - 0.82}] [expr {$store_top - 1.5}] [expr {$xs + 0.82}] $store_via

        # storage bottom plate up to the vss rail
        set xt [expr {$xs0 + 0.6}]
        rect m5 $xt [expr {$store_top - 0.5}] [expr {$xt + 2.0}] [lindex $rail 1]
        stack [expr {$xt + 1.0}] -7.0 1 5
    } else {
        rect m3 [expr {$xrect - 0.36}] [lindex $bus 0] [expr {$right + 1.0}] [lindex $bus 1]
    }
}

# pump bottom plates joined across the gaps between them
rect m5 $left $cap_bottom $right [expr {$cap_bottom + $pump_size}]

# first clamp's gate-tied node on vss
set xclamp1 [expr {$pump_size/2 - 3.0}]
rect m2 [expr {$xclamp1 - 0.15}] -7.0 [expr {$xclamp1 + 0.15}] [expr {0.72 - $reach}]
stack $xclamp1 -7.0 1 2

# ---------------------------------------------------------------- rails and ports
rect m1 [expr {$left - 1.0}] [lindex $rail 0] [expr {$right + 1.0}] [lindex $rail 1]

pin rf     m5 $left [expr {$cap_bottom + $pump_size - 2.0}] [expr {$left + 2.0}] [expr {$cap_bottom + $pump_size}]
pin vstore m3 $right [lindex $bus 0] [expr {$right + 1.0}] [lindex $bus 1]
pin vss    m1 [expr {$left - 1.0}] [lindex $rail 0] [expr {$left + 1.0}] [lindex $rail 1]

# ---------------------------------------------------------------- output
select top cell
gds write $out_dir/zarect_rectifier.gds
quit -noprompt
