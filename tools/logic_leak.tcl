# ----------------------------------------------------------------------------
# logic_leak.tcl    leakage equivalent of the routed search logic
# ----------------------------------------------------------------------------
#
# tclsh tools/logic_leak.tcl NETLIST.v CELLS.spice STATES.vcd OUT.sp NODESET.sp
#
# Every cell of the routed netlist is solved at switch level from its pin
# levels at the two marked instants of STATES.vcd (in reset, and frozen),
# and its biased devices are summed by kind into zarect_search_leak_reset
# and _frozen. The frozen state is also written as node sets (NODESET.sp)
# and as initial conditions (beside it, _ic.sp) for the benches that start
# the netlist frozen.

source [file join [file dirname [info script]] gate_netlist.tcl]

namespace eval leak {}

# ---------------------------------------------------------------- VCD
# Returns a dict of mark name to a dict of net to 0, 1 or x: the levels in
# the dut's scope at each rising edge of a mark in the bench's scope.
proc leak::vcd {text marks} {
  set codes [dict create]
  set scope {}
  set levels [dict create]
  set found [dict create]
  set header 1
  foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq ""} { continue }
    if {$header} {
      if {[regexp {^\$scope\s+\w+\s+(\S+)\s+\$end$} $line -> name]} {
        lappend scope $name
      } elseif {[regexp {^\$upscope} $line]} {
        set scope [lrange $scope 0 end-1]
      } elseif {[regexp {^\$var\s+\w+\s+([0-9]+)\s+(\S+)\s+(.*?)\s+\$end$} $line -> width code name]} {
        set range {}
        if {[regexp {^(.*?)\s*\[([0-9]+):([0-9]+)\]$} $name -> name msb lsb]} {
          set range [list $msb $lsb]
        } elseif {$width != 1} {
          error "VCD variable $name has $width bits and no range"
        }
        set name [gates::bare $name]
        if {[llength $scope] == 2 && [lindex $scope 1] eq "dut"} {
          dict lappend codes $code [list net $name $range]
        } elseif {[llength $scope] == 1 && [lsearch -exact $marks $name] >= 0} {
          dict lappend codes $code [list mark $name {}]
        }
      } elseif {[regexp {^\$enddefinitions} $line]} {
        set header 0
      }
      continue
    }
    if {[regexp {^#[0-9]+$} $line] || [regexp {^\$} $line]} { continue }
    if {[regexp {^([01xzXZ])(\S+)$} $line -> value code]} {
      set bits $value
    } elseif {[regexp {^b([01xzXZ]+)\s+(\S+)$} $line -> bits code]} {
    } else {
      error "unparsed VCD line: $line"
    }
    if {![dict exists $codes $code]} { continue }
    foreach variable [dict get $codes $code] {
      lassign $variable kind name range
      if {$kind eq "mark"} {
        if {$bits eq "1"} {
          if {[dict exists $found $name]} {
            error "mark $name rises twice"
          }
          dict set found $name $levels
        }
        continue
      }
      if {$range eq ""} {
        dict set levels $name [leak::level $bits]
        continue
      }
      lassign $range msb lsb
      set count [expr {abs($msb - $lsb) + 1}]
      set bits [leak::extend $bits $count]
      set step [expr {$msb >= $lsb ? -1 : 1}]
      set index 0
      for {set bit $msb} {$bit != $lsb + $step} {incr bit $step} {
        dict set levels "$name\[$bit\]" [leak::level [string index $bits $index]]
        incr index
      }
    }
  }
  foreach mark $marks {
    if {![dict exists $found $mark]} {
      error "mark $mark never rises in the VCD"
    }
  }
  return $found
}

proc leak::level {bit} {
  switch -- [string tolower $bit] {
    0 { return 0 }
    1 { return 1 }
    default { return x }
  }
}

# A VCD vector drops its leading zeros, and an x or z on the left extends.
proc leak::extend {bits count} {
  set fill [string index $bits 0]
  if {$fill eq "1"} { set fill 0 }
  while {[string length $bits] < $count} {
    set bits $fill$bits
  }
  return $bits
}

# ---------------------------------------------------------------- switch level
# levels maps nodes to 0 or 1. Returns the node levels that follow through
# every on device, with nodes that nothing drives left out, or an error on a
# node driven both ways.
proc leak::propagate {devices levels} {
  while {1} {
    set parent [dict create]
    foreach device $devices {
      lassign $device name d g s b model
      if {[leak::state $model $g $levels] eq "on"} {
        leak::union parent $d $s
      }
    }
    set groups [dict create]
    foreach device $devices {
      foreach node [list [lindex $device 1] [lindex $device 3]] {
        dict set groups [leak::find parent $node] $node 1
      }
    }
    dict for {node level} $levels {
      dict set groups [leak::find parent $node] $node 1
    }
    set next $levels
    dict for {root members} $groups {
      set value {}
      foreach node [dict keys $members] {
        if {[dict exists $levels $node]} {
          if {$value ne "" && $value ne [dict get $levels $node]} {
            error "node $node is driven both high and low"
          }
          set value [dict get $levels $node]
        }
      }
      if {$value eq ""} { continue }
      foreach node [dict keys $members] {
        dict set next $node $value
      }
    }
    if {[dict size $next] == [dict size $levels]} {
      return $levels
    }
    set levels $next
  }
}

proc leak::state {model gate levels} {
  if {![dict exists $levels $gate]} { return unknown }
  set level [dict get $levels $gate]
  if {[string match *nmos $model]} {
    return [expr {$level == 1 ? "on" : "off"}]
  }
  return [expr {$level == 0 ? "on" : "off"}]
}

proc leak::find {parentName node} {
  upvar 1 $parentName parent
  while {[dict exists $parent $node]} {
    set node [dict get $parent $node]
  }
  return $node
}

proc leak::union {parentName a b} {
  upvar 1 $parentName parent
  set a [leak::find parent $a]
  set b [leak::find parent $b]
  if {$a ne $b} { dict set parent $a $b }
}

# The tie cells hold a node with a diode-connected device alone, which its
# own leakage settles at the rail: an nMOS at vss, a pMOS at the supply.
proc leak::settles {devices node level} {
  foreach device $devices {
    lassign $device name d g s b model
    if {$g ne $node || ($d ne $node && $s ne $node)} { continue }
    set rail [expr {$d eq $node ? $s : $d}]
    if {[string match *nmos $model] && $rail eq "VSS" && $level == 0} { return 1 }
    if {[string match *pmos $model] && $rail eq "VDD" && $level == 1} { return 1 }
  }
  return 0
}

# Solves one cell: known holds its rails and the pins with a level. Gate
# nodes that nothing fixes are the cell's stored state, and every assignment
# of them is tried. Exactly one must be held by the devices it turns on and
# agree with every known pin.
proc leak::solve {cell devices known} {
  set levels [leak::propagate $devices $known]
  set free {}
  foreach device $devices {
    set gate [lindex $device 2]
    if {![dict exists $levels $gate] && [lsearch -exact $free $gate] < 0} {
      lappend free $gate
    }
  }
  if {[llength $free] == 0} {
    return $levels
  }
  if {[llength $free] > 10} {
    error "$cell has [llength $free] undetermined gate nodes"
  }
  set solutions {}
  for {set pattern 0} {$pattern < (1 << [llength $free])} {incr pattern} {
    set guess $levels
    set index 0
    foreach node $free {
      dict set guess $node [expr {($pattern >> $index) & 1}]
      incr index
    }
    if {[catch {leak::propagate $devices $guess} result]} { continue }
    set held 1
    foreach node $free {
      # a guessed node must also be driven by the devices it turns on
      if {[leak::settles $devices $node [dict get $guess $node]]} { continue }
      set others [dict remove $guess $node]
      if {[catch {leak::propagate $devices $others} driven] ||
          ![dict exists $driven $node] ||
          [dict get $driven $node] != [dict get $guess $node]} {
        set held 0
        break
      }
    }
    if {$held} { lappend solutions $result }
  }
  if {[llength $solutions] != 1} {
    error "$cell has [llength $solutions] consistent states"
  }
  return [lindex $solutions 0]
}

# ---------------------------------------------------------------- leak paths
# Returns the leak paths of one solved cell. A device whose three terminals
# all have a level is a path of its own, unless nothing across it is biased.
# Floating nodes joined by an on device are one node, and the devices that
# meet at floating nodes form one path, which carries current only if it
# reaches both levels. Each path is a list of devices
# {type l gate end end w ng area perimeter}, with gate 0 or 1 and ends H,
# L or a floating node's number.
proc leak::paths {cell devices levels} {
  set same [dict create]
  foreach device $devices {
    lassign $device name d g s b model
    set state [leak::state $model $g $levels]
    if {$state eq "unknown"} {
      error "$cell: gate $g of $name has no level"
    }
    if {$state eq "on" && ![dict exists $levels $d]} {
      leak::union same $d $s
    }
  }

  set parent [dict create]
  set ends [dict create]
  foreach device $devices {
    lassign $device name d g s
    set pair {}
    foreach node [list $d $s] {
      if {[dict exists $levels $node]} {
        lappend pair [dict get $levels $node]
      } else {
        lappend pair f:[leak::find same $node]
      }
    }
    dict set ends $name $pair
    lassign $pair a b
    if {[string match f:* $a] && [string match f:* $b] && $a ne $b} {
      leak::union parent $a $b
    }
  }

  set paths [dict create]
  foreach device $devices {
    lassign $device name d g s b model
    lassign [dict get $ends $name] a b
    set gate [dict get $levels $g]
    if {![string match f:* $a] && ![string match f:* $b]} {
      set rail [expr {[string match *nmos $model] ? 0 : 1}]
      if {$a == $rail && $b == $rail && $gate == $rail} { continue }
      if {$a != $b && [leak::state $model $g $levels] eq "on"} {
        error "$cell: $name is on between a high and a low node"
      }
      dict lappend paths single:$name $device
      continue
    }
    set floating [expr {[string match f:* $a] ? $a : $b}]
    dict lappend paths [leak::find parent $floating] $device
  }

  set result {}
  dict for {key members} $paths {
    set seen {}
    foreach device $members {
      foreach end [dict get $ends [lindex $device 0]] {
        if {![string match f:* $end]} { lappend seen $end }
      }
    }
    if {[string match single:* $key] ||
        ([lsearch -exact $seen 0] >= 0 && [lsearch -exact $seen 1] >= 0)} {
      lappend result [leak::canonical $members $ends $levels]
    }
  }
  return $result
}

# The path's devices with their floating nodes numbered so that paths of
# the same shape read alike: every numbering is tried and the smallest
# sorted list of shapes kept, with each device's size after its shape.
proc leak::canonical {members ends levels} {
  set floating {}
  foreach device $members {
    foreach end [dict get $ends [lindex $device 0]] {
      if {[string match f:* $end] && [lsearch -exact $floating $end] < 0} {
        lappend floating $end
      }
    }
  }
  if {[llength $floating] > 4} {
    error "a leak path with [llength $floating] floating nodes"
  }
  set best {}
  set best_shape {}
  foreach order [leak::permutations $floating] {
    set names [dict create 0 L 1 H]
    set index 0
    foreach node $order { dict set names $node n[incr index] }
    set rows {}
    foreach device $members {
      lassign $device name d g s b model params
      set pair {}
      foreach end [dict get $ends $name] {
        lappend pair [dict get $names $end]
      }
      set shape [list [expr {[string match *nmos $model] ? "n" : "p"}] [dict get $params l] \
                     [dict get $levels $g] {*}[lsort $pair]]
      set size [list [dict get $params w] [dict get $params ng] \
                    [expr {([dict get $params ad] + [dict get $params as]) / 2}] \
                    [expr {([dict get $params pd] + [dict get $params ps]) / 2}]]
      lappend rows [concat $shape $size]
    }
    set rows [lsort $rows]
    set shape [lmap row $rows { lrange $row 0 4 }]
    if {$best eq "" || [string compare $shape $best_shape] < 0} {
      set best $rows
      set best_shape $shape
    }
  }
  return $best
}

proc leak::permutations {items} {
  if {[llength $items] <= 1} { return [list $items] }
  set result {}
  foreach item $items {
    set rest [lsearch -all -inline -not -exact $items $item]
    foreach tail [leak::permutations $rest] {
      lappend result [concat [list $item] $tail]
    }
  }
  return $result
}

# ---------------------------------------------------------------- whole netlist
# Returns a dict of each path's shape to its devices' summed sizes over
# every cell, and a dict
# of every solved node inside a cell, as INSTANCE.NODE, to its level.
proc leak::netlist {netlist cells levels} {
  set counts [dict create]
  set inside [dict create]
  foreach instance [dict get $netlist instances] {
    lassign $instance cell name map
    lassign [dict get $cells $cell] ports devices others
    if {[llength $others] > 0 && [llength $devices] > 0} {
      error "$cell holds devices other than MOS"
    }
    set known [dict create VDD 1 VSS 0]
    foreach {pin net} $map {
      if {[dict exists $levels $net] && [dict get $levels $net] ne "x"} {
        dict set known $pin [dict get $levels $net]
      }
    }
    foreach device $devices {
      lassign $device device_name d g s b model
      set rail [expr {[string match *nmos $model] ? "VSS" : "VDD"}]
      if {$b ne $rail} {
        error "$cell: bulk of $device_name is on $b"
      }
    }
    if {[catch {leak::solve "$name ($cell)" $devices $known} solved]} {
      error $solved
    }
    foreach path [leak::paths "$name ($cell)" $devices $solved] {
      set shape [lmap row $path { lrange $row 0 4 }]
      set sizes [lmap row $path { lrange $row 5 8 }]
      if {[dict exists $counts $shape]} {
        set sizes [lmap old [dict get $counts $shape] new $sizes {
          lmap a $old b $new { expr {$a + $b} }
        }]
      }
      dict set counts $shape $sizes
    }
    dict for {node level} $solved {
      if {$node ni {VDD VSS} && $node ni $ports} {
        dict set inside $name.$node $level
      }
    }
  }
  return [list $counts $inside]
}

# ---------------------------------------------------------------- frozen state
# Node sets that start the netlist's operating point in the frozen state:
# every net and every node inside a cell at its level, high as the deck's
# parameter vnodeset, under the instance xlogic. The frozen outputs follow
# as parameters, so that a deck can check the state that it settled in.
proc leak::nodesets {netlist inside levels} {
  set buses {}
  foreach port [dict get $netlist ports] {
    lappend buses [lindex $port 1]
  }
  set lines {}
  set nets [dict create]
  foreach instance [dict get $netlist instances] {
    foreach {pin net} [lindex $instance 2] {
      dict set nets $net 1
    }
  }
  set outputs [dict create]
  foreach net [lsort [dict keys $nets]] {
    if {![dict exists $levels $net] || [dict get $levels $net] eq "x"} {
      error "net $net has no level in the frozen state"
    }
    set node [gates::node $net $buses]
    if {[regexp {^(code|trim)[0-9]$} $node] || $node eq "run"} {
      dict set outputs $node [dict get $levels $net]
      continue
    }
    if {$node in {better clk_g rst_n sense_en strobe track} || [regexp {^trim_n[0-9]$} $node]} {
      continue
    }
    lappend lines [leak::nodeset xlogic.$node [dict get $levels $net]]
  }
  dict for {key level} $inside {
    set dot [string last . $key]
    set instance [gates::node [string range $key 0 [expr {$dot - 1}]] $buses]
    lappend lines [leak::nodeset xlogic.x$instance.[string range $key [expr {$dot + 1}] end] $level]
  }
  foreach bus {code trim} {
    set value 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
      if {![dict exists $outputs $bus$bit]} {
        error "output $bus\[$bit\] is not driven in the netlist"
      }
      set value [expr {2 * $value + [dict get $outputs $bus$bit]}]
    }
    lappend lines ".param frozen_$bus=$value"
  }
  if {![dict exists $outputs run] || [dict get $outputs run] != 0} {
    error "run is not low in the frozen state"
  }
  return [join $lines \n]
}

proc leak::nodeset {node level} {
  return [format ".nodeset v(%s)=%s" [string tolower $node] [expr {$level ? "{vnodeset}" : "0"}]]
}

# ---------------------------------------------------------------- compact form
# Every device of every system run is evaluated at each step, and the whole
# set of paths cost a tt system run 38% more CPU. Four kinds carry about 98%
# of the leakage at every corner: off devices across the supply, and on
# devices whose gate oxide sees the supply. Each kind keeps two lengths, the
# minimum one (0.15 um folded into 0.13 um) and the delay cells' 0.5 um,
# because the long devices leak more for their width. Stacks and every other
# shape are left out, and their widths are returned beside the kept shapes.
proc leak::compact {counts} {
  set kinds {
    {n 0 H L} {n 1 L L} {p 1 H L} {p 0 H H}
  }
  set kept [dict create]
  set left 0.0
  dict for {shape sizes} $counts {
    set key {}
    if {[llength $shape] == 1} {
      lassign [lindex $shape 0] type l gate a b
      if {[lsearch -exact $kinds [list $type $gate $a $b]] >= 0} {
        set length [expr {$l > 0.3e-6 ? 0.5e-6 : 0.13e-6}]
        set key [list [list $type $length $gate $a $b]]
      }
    }
    if {$key eq ""} {
      foreach size $sizes { set left [expr {$left + [lindex $size 0]}] }
      continue
    }
    if {[dict exists $kept $key]} {
      set sizes [list [lmap a [lindex [dict get $kept $key] 0] b [lindex $sizes 0] {
        expr {$a + $b}
      }]]
    }
    dict set kept $key $sizes
  }
  return [list $kept $left]
}

# ---------------------------------------------------------------- writer
# Each shape becomes one group of devices, each device with the summed
# width, fingers and junctions of every cell's device in its place, so that
# the finger width is the cells' mean. H is vstore and L is vss. The devices
# are symmetric, so each keeps its ends in the shape's order.
proc leak::write {name counts} {
  set lines [list ".subckt $name vstore vss"]
  set group 0
  foreach shape [lsort [dict keys $counts]] {
    incr group
    set index 0
    foreach row $shape size [dict get $counts $shape] {
      lassign $row type l gate a b
      lassign $size w ng area perimeter
      set nodes {}
      foreach end [list $a $b] {
        switch -- $end {
          H { lappend nodes vstore }
          L { lappend nodes vss }
          default { lappend nodes p${group}_$end }
        }
      }
      set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
      set bulk  [expr {$type eq "n" ? "vss" : "vstore"}]
      lappend lines [format "XM%d_%d %s %s %s %s %s w=%.4gu l=%.4gu ng=%d ad=%.4gp as=%.4gp pd=%.4gu ps=%.4gu" \
          $group [incr index] [lindex $nodes 0] [expr {$gate ? "vstore" : "vss"}] [lindex $nodes 1] \
          $bulk $model [expr {$w * 1e6}] [expr {$l * 1e6}] $ng \
          [expr {$area * 1e12}] [expr {$area * 1e12}] [expr {$perimeter * 1e6}] [expr {$perimeter * 1e6}]]
    }
  }
  lappend lines ".ends $name"
  return [join $lines \n]
}

# ---------------------------------------------------------------- main
if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
  if {[llength $argv] != 5} {
    puts stderr "usage: tclsh tools/logic_leak.tcl NETLIST.v CELLS.spice STATES.vcd OUT.sp NODESET.sp"
    exit 2
  }
  lassign $argv verilog spice vcd target nodeset
  set netlist [gates::verilog [gates::slurp $verilog]]
  set cells [gates::cells [gates::slurp $spice]]
  set states [leak::vcd [gates::slurp $vcd] {reset_mark frozen_mark}]
  set out {}
  foreach {mark subckt} {reset_mark zarect_search_leak_reset frozen_mark zarect_search_leak_frozen} {
    lassign [leak::netlist $netlist $cells [dict get $states $mark]] counts inside
    lassign [leak::compact $counts] kept left
    lappend out [format "* %s: %.1f um of stacked and other devices left out" $subckt [expr {$left * 1e6}]]
    lappend out [leak::write $subckt $kept] ""
  }
  set channel [open $target w]
  puts $channel "* Generated by tools/logic_leak.tcl from the flow's routed netlist and the"
  puts $channel "* states of tools/logic_states_tb.sv; do not edit."
  puts $channel ""
  puts $channel [join $out \n]
  close $channel

  # The same state as node sets for an operating point, and as initial
  # conditions for a transient's.
  set lines [leak::nodesets $netlist $inside [dict get $states frozen_mark]]
  foreach {path keyword} [list $nodeset .nodeset [file rootname $nodeset]_ic.sp .ic] {
    set channel [open $path w]
    puts $channel "* Generated by tools/logic_leak.tcl: the routed netlist's frozen state"
    puts $channel "* under xlogic; do not edit."
    puts $channel [string map [list ".nodeset " "$keyword "] $lines]
    close $channel
  }
}
