# ----------------------------------------------------------------------------
# procs.tcl    drawing helpers shared by the layout scripts
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# Via stack centred on (x, y) from metal "from" up to metal "to". The cuts
# fill 0.62 um squares inside 0.72 um pads, which keeps every endcap rule;
# TopVia1 needs 1.64 um of TopMetal1 above it.
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        if {$level < 6} {
            rect m$level [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
        } else {
            rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        }
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

# One cut between metal "lower" and the metal above it, with 0.3 um pads.
proc cut {x y lower} {
    set upper [expr {$lower + 1}]
    rect m$lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m$upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$lower [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}
