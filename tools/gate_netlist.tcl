# ----------------------------------------------------------------------------
# gate_netlist.tcl    routed search logic as a SPICE netlist
# ----------------------------------------------------------------------------
#
# tclsh tools/gate_netlist.tcl NETLIST.v NETLIST.spef CELLS.spice OUT.sp
#
# Writes the flow's routed netlist as the subcircuit zarect_search_gates on
# the kit's cell SPICE, with each net's routed capacitance from the SPEF as
# one capacitor to vss. The cells' supplies are vstore and vss.

source [file join [file dirname [info script]] merge_fingers.tcl]

namespace eval gates {}

# ---------------------------------------------------------------- names
# Verilog escapes a name with a backslash up to the next blank, and SPEF
# escapes each bracket, so both are read back to the bare name.
proc gates::bare {name} {
  set name [string trim $name]
  if {[string index $name 0] eq "\\"} {
    set name [string range $name 1 end]
  }
  return [string map {\\ {}} $name]
}

# A port bit code[3] becomes code3, and any other character that SPICE
# would not take becomes an underscore.
proc gates::node {name ports} {
  if {[regexp {^(\w+)\[([0-9]+)\]$} $name -> bus bit] && [lsearch -exact $ports $bus] >= 0} {
    return $bus$bit
  }
  return [regsub -all {[^A-Za-z0-9_]} $name _]
}

# ---------------------------------------------------------------- routed netlist
# Returns a dict: module, ports as {direction name msb lsb} (msb empty for a
# single bit), and instances as {cell name {pin net ...}}.
proc gates::verilog {text} {
  regsub -all {//[^\n]*} $text {} text
  regsub -all {/\*.*?\*/} $text {} text
  if {![regexp {module\s+(\w+)\s*\(([^;]*)\);(.*)endmodule} $text -> module header body]} {
    error "no module in the netlist"
  }
  set ports {}
  set instances {}
  foreach statement [split $body ";"] {
    set statement [string trim $statement]
    if {$statement eq ""} { continue }
    if {[regexp {^(input|output|inout)\s+(?:\[([0-9]+):([0-9]+)\]\s*)?(\w+)$} $statement \
            -> direction msb lsb name]} {
      lappend ports [list $direction $name $msb $lsb]
      continue
    }
    if {[regexp {^wire\s} $statement]} { continue }
    if {[regexp {^assign\s} $statement]} {
      error "an assign in the routed netlist is not supported: $statement"
    }
    if {![regexp {^(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*)\)$} $statement -> cell name pins]} {
      error "unparsed statement: $statement"
    }
    set map {}
    foreach pin [regexp -all -inline {\.\w+\s*\(\s*(?:\\\S+\s*|[^()\s]*)\s*\)} $pins] {
      regexp {\.(\w+)\s*\(\s*(.*?)\s*\)$} $pin -> pinname net
      if {$net eq ""} { continue }
      lappend map $pinname [gates::bare $net]
    }
    if {[llength $map] == 0} {
      error "instance $name has no pins"
    }
    lappend instances [list $cell [gates::bare $name] $map]
  }
  if {[llength $instances] == 0} {
    error "no cell instances in the netlist"
  }
  return [dict create module $module ports $ports instances $instances]
}

# ---------------------------------------------------------------- SPEF
# Total capacitance of each net, in farads.
proc gates::spef {text} {
  set scale 1.0
  if {[regexp {\*C_UNIT\s+([0-9.eE+-]+)\s+(\w+)} $text -> count unit]} {
    set units {FF 1e-15 PF 1e-12 NF 1e-9 F 1}
    if {![dict exists $units [string toupper $unit]]} {
      error "unknown SPEF capacitance unit $unit"
    }
    set scale [expr {$count * [dict get $units [string toupper $unit]]}]
  } else {
    error "the SPEF has no C_UNIT"
  }
  set names [dict create]
  set caps [dict create]
  set mapping 0
  foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq "*NAME_MAP"} { set mapping 1; continue }
    if {[regexp {^\*[A-Z_]+} $line]} { set mapping 0 }
    if {$mapping && [regexp {^\*([0-9]+)\s+(\S+)$} $line -> index name]} {
      dict set names $index [gates::bare $name]
      continue
    }
    if {[regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> net total]} {
      set mapping 0
      if {[regexp {^\*([0-9]+)$} $net -> index]} {
        if {![dict exists $names $index]} {
          error "SPEF net *$index is not in the name map"
        }
        set net [dict get $names $index]
      }
      if {![string is double -strict $total]} {
        error "unparsed SPEF capacitance: $line"
      }
      dict set caps [gates::bare $net] [expr {$total * $scale}]
    }
  }
  if {[dict size $caps] == 0} {
    error "no D_NET in the SPEF"
  }
  return $caps
}

# ---------------------------------------------------------------- cell SPICE
# Returns a dict of cell name to {ports devices others}, each device as
# {name d g s b model params} with params a dict of numbers, and others the
# lines of any other device (the antenna cells' diodes).
proc gates::cells {text} {
  set cells [dict create]
  set cell {}
  regsub -all {\n\+} $text { } text
  foreach line [split $text \n] {
    set line [string trim $line]
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
      set cell $name
      set devices {}
      set others {}
      continue
    }
    if {[regexp -nocase {^\.ends} $line]} {
      if {$cell ne ""} { dict set cells $cell [list $ports $devices $others] }
      set cell {}
      continue
    }
    if {$cell eq "" || ![regexp {^X} $line]} { continue }
    if {![regexp {^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} \
            $line -> device d g s b model rest]} {
      lappend others $line
      continue
    }
    set params [dict create]
    foreach word $rest {
      if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
        error "unparsed parameter '$word' in $cell"
      }
      dict set params [string tolower $key] [merge::value $value]
    }
    lappend devices [list $device $d $g $s $b $model $params]
  }
  return $cells
}

# ---------------------------------------------------------------- ports
# The subcircuit's ports in the module's order, buses most significant bit
# first, then the supplies.
proc gates::ports {netlist} {
  set names {}
  foreach port [dict get $netlist ports] {
    lassign $port direction name msb lsb
    if {$msb eq ""} {
      lappend names $name
    } else {
      set step [expr {$msb >= $lsb ? -1 : 1}]
      for {set bit $msb} {$bit != $lsb + $step} {incr bit $step} {
        lappend names $name$bit
      }
    }
  }
  return [concat $names vstore vss]
}

# ---------------------------------------------------------------- writer
proc gates::write {netlist caps cells} {
  set buses {}
  foreach port [dict get $netlist ports] {
    lappend buses [lindex $port 1]
  }
  set nodes [dict create]
  set folded [dict create]
  set lines {}
  set out {}
  foreach instance [dict get $netlist instances] {
    lassign $instance cell name map
    if {![dict exists $cells $cell]} {
      error "cell $cell is not in the kit's cell SPICE"
    }
    set words [list X[gates::node $name $buses]]
    foreach pin [lindex [dict get $cells $cell] 0] {
      switch -- $pin {
        VDD { lappend words vstore }
        VSS { lappend words vss }
        default {
          # The clock tree's dummy loads leave their outputs open.
          if {![dict exists $map $pin]} {
            if {[lsearch -exact {X Y Q Q_N L_HI L_LO} $pin] < 0} {
              error "input $pin of $name ($cell) is not connected"
            }
            lappend words [gates::node ${name}_$pin $buses]_open
            continue
          }
          set net [dict get $map $pin]
          # ngspice reads node names in lower case
          set node [gates::node $net $buses]
          set key [string tolower $node]
          if {[dict exists $folded $key] && [dict get $folded $key] ne $net} {
            error "nets [dict get $folded $key] and $net both become node $key"
          }
          dict set folded $key $net
          dict set nodes $node $net
          lappend words $node
        }
      }
    }
    lappend words $cell
    lappend lines [join $words " "]
  }

  lappend out ".subckt zarect_search_gates [join [gates::ports $netlist] { }]"
  lappend out "" "* ---------------------------------------------------------------- cells"
  set out [concat $out $lines]
  lappend out "" "* ---------------------------------------------------------------- routed wiring"
  set index 0
  foreach node [lsort [dict keys $nodes]] {
    set net [dict get $nodes $node]
    if {![dict exists $caps $net]} {
      error "net $net has no capacitance in the SPEF"
    }
    lappend out [format "Cw%d %s vss %.4gf" [incr index] $node [expr {[dict get $caps $net] * 1e15}]]
  }
  lappend out "" ".ends zarect_search_gates"
  return [join $out \n]
}

proc gates::slurp {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# ---------------------------------------------------------------- main
if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
  if {[llength $argv] != 4} {
    puts stderr "usage: tclsh tools/gate_netlist.tcl NETLIST.v NETLIST.spef CELLS.spice OUT.sp"
    exit 2
  }
  lassign $argv verilog spef spice target
  set netlist [gates::verilog [gates::slurp $verilog]]
  set text [gates::write $netlist [gates::spef [gates::slurp $spef]] [gates::cells [gates::slurp $spice]]]
  set channel [open $target w]
  puts $channel "* Generated by tools/gate_netlist.tcl from [file tail $verilog] and [file tail $spef]; do not edit."
  puts $channel $text
  close $channel
}
