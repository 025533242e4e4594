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

# Wiring of one diode in the device's own frame. Both diodes of a stage keep
# their pump node on the middle diffusion, which leaves upwards; the outer
# pair leaves downwards to the stage outputs. tie names the diffusion that
# carries the gate: middle for the rectifier, outer for the clamp. The
# offsets are those of the kit's generator at this size, so a new diode
# size needs them redrawn.
proc diode_wiring {cx reach tie} {
    if {$tie eq "middle"} {
        # gate tie to the middle diffusion
        rect m1 [expr {$cx - 0.13}] 2.40 [expr {$cx + 0.13}] 2.64

        # middle node out past the guard ring, ending in a pad at reach
        rect m2 [expr {$cx - 0.44}] 2.80 [expr {$cx + 0.44}] 2.865
        rect m2 [expr {$cx - 0.15}] 2.80 [expr {$cx + 0.15}] $reach
        rect m2 [expr {$cx - 0.36}] [expr {$reach - 0.72}] [expr {$cx + 0.36}] $reach

        # outer pair joined across the middle in metal3, out below
        rect m3 [expr {$cx - 0.83}] -0.15 [expr {$cx + 0.83}] 0.15
        foreach dx {-0.68 0.68} {
            set x [expr {$cx + $dx}]
            rect m2 [expr {$x - 0.10}] -0.36 [expr {$x + 0.10}] 0.36
            rect via1 [expr {$x - 0.10}] -0.10 [expr {$x + 0.10}] 0.10
            rect via2 [expr {$x - 0.10}] -0.10 [expr {$x + 0.10}] 0.10
        }
        rect m3 [expr {$cx - 0.155}] [expr {-$reach}] [expr {$cx + 0.155}] 0
    } else {
        # outer pair tied to the lower gate strap
        foreach dx {-0.68 0.68} {
            set x [expr {$cx + $dx}]
            rect m1 [expr {$x - 0.13}] -2.825 [expr {$x + 0.13}] -2.40
        }

        # gate node out past the guard ring, ending in a pad at -reach
        rect m2 [expr {$cx - 0.44}] -2.865 [expr {$cx + 0.44}] -2.80
        rect m2 [expr {$cx - 0.15}] [expr {-$reach}] [expr {$cx + 0.15}] -2.80
        rect m2 [expr {$cx - 0.36}] [expr {-$reach}] [expr {$cx + 0.36}] [expr {0.72 - $reach}]

        # middle node up in metal3, over the upper gate strap
        rect m2 [expr {$cx - 0.10}] -0.36 [expr {$cx + 0.10}] 0.36
        rect via1 [expr {$cx - 0.10}] -0.10 [expr {$cx + 0.10}] 0.10
        rect via2 [expr {$cx - 0.10}] -0.10 [expr {$cx + 0.10}] 0.10
        rect m3 [expr {$cx - 0.155}] -0.15 [expr {$cx + 0.155}] $reach
    }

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
set pump  [magic::gencell_makecell sg13g2::cap_cmim w 14.5 l 14.5]
set store [magic::gencell_makecell sg13g2::cap_cmim w 15 l 15]

load zarect_rectifier
box values 0 0 0 0

# ---------------------------------------------------------------- floorplan
# The three pump capacitors stand in one row above their diodes. Their top
# plates are rf, joined in TopMetal1, and each metal5 bottom plate is its own
# pump node, fed straight from a metal3 bar above the diodes. The storage
# capacitor of node vk sits below the diodes, between stage k and stage
# k+1, on a metal3 bus that carries each stage output.
# An 18 um pitch leaves the metal5 plates 1.8 um apart and the TopMetal1
# plates 3.4 um apart; the storage capacitors below set it.
set pump_size  15.7
set store_size 16.2
set pitch      18.0
set plate_edge 0.8
set cap_bottom 4.8
set join_half  2.0
set reach      4.52
set bar        [list [expr {$reach - 0.72}] $reach]
set bus        [list [expr {-$reach}] [expr {0.72 - $reach}]]
set rail       {-7.5 -6.5}
set store_top  -10.0
set store_via  -8.8
set left       0.0
set right      [expr {2*$pitch + $pump_size}]
set pump_mid   [expr {$cap_bottom + $pump_size/2}]
set pump_top   [expr {$cap_bottom + $pump_size - $plate_edge}]

for {set k 1} {$k <= 3} {incr k} {
    set xp [expr {$pump_size/2 + ($k - 1)*$pitch}]
    set xclamp [expr {$xp - 3.0}]
    set xrect  [expr {$xp + 3.0}]

    place $diode Mclamp$k $xclamp 0
    place $diode Mrect$k  $xrect  0
    place $pump  Cpump$k  $xp $pump_mid
    diode_wiring $xclamp $reach outer
    diode_wiring $xrect  $reach middle

    # pump node pk: both middle diffusions and the pump's bottom plate
    # Via4 keeps 0.81 um from the MIM, so the stack stops below the plate
    # and a short metal5 tab reaches it.
    rect m3 [expr {$xclamp - 0.36}] [lindex $bar 0] [expr {$xrect + 0.36}] [lindex $bar 1]
    stack $xrect [expr {$reach - 0.36}] 2 3
    stack $xp [expr {$reach - 0.36}] 3 5
    rect m5 [expr {$xp - 0.36}] [lindex $bar 0] [expr {$xp + 0.36}] [expr {$cap_bottom + 0.2}]

    # top plates joined across the gap to the next pump
    if {$k < 3} {
        rect m6 [expr {$xp + $pump_size/2 - $plate_edge - 0.2}] [expr {$pump_mid - $join_half}] \
                [expr {$xp + $pitch - $pump_size/2 + $plate_edge + 0.2}] [expr {$pump_mid + $join_half}]
    }

    # stage output vk: rectifier outer pair, next clamp and the storage top plate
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

# first clamp's gate-tied node on vss
set xclamp1 [expr {$pump_size/2 - 3.0}]
rect m2 [expr {$xclamp1 - 0.15}] -7.0 [expr {$xclamp1 + 0.15}] [expr {0.72 - $reach}]
stack $xclamp1 -7.0 1 2

# ---------------------------------------------------------------- rails and ports
rect m1 [expr {$left - 1.0}] [lindex $rail 0] [expr {$right + 1.0}] [lindex $rail 1]

set rf_x [expr {$left + $plate_edge}]
rect m6 $rf_x [expr {$pump_top - 2.0}] [expr {$rf_x + 2.0}] $pump_top
pin rf     m6 $rf_x [expr {$pump_top - 2.0}] [expr {$rf_x + 2.0}] $pump_top
pin vstore m3 $right [lindex $bus 0] [expr {$right + 1.0}] [lindex $bus 1]
pin vss    m1 [expr {$left - 1.0}] [lindex $rail 0] [expr {$left + 1.0}] [lindex $rail 1]

# ---------------------------------------------------------------- output
select top cell
gds write $out_dir/zarect_rectifier.gds
quit -noprompt
