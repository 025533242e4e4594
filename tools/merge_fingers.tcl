# ----------------------------------------------------------------------------
# merge_fingers.tcl    extracted fingers merged, resistor bodies folded
# ----------------------------------------------------------------------------
#
# tclsh tools/merge_fingers.tcl EXTRACTED.spice MERGED.spice
#
# Magic writes every finger of a drawn MOS as a device of its own. Fingers
# with the same model, gate, bulk, size and pair of diffusion nets are written
# back as one finger with m copies and the fingers' mean diffusion areas and
# perimeters, which sums every junction exactly. Merged with ng in place of m,
# the compact model counts the gate-side junction edges once a device, and
# the MSB switch's drain read 14.8 fF against 20.7 fF for its sixteen
# fingers. Two-terminal dummies shorted to one net are dropped.
#
# Magic 8.3.629 keeps the body of each poly resistor as a node of its own,
# which carries the body's capacitance and sits on no device, so signoff
# ties it to ground through 1e15 ohm. Each such node is folded onto its
# resistor's two terminals, half to each: the pi model that later Magic
# releases apply to a body's substrate capacitance, here applied to its
# coupling as well.

namespace eval merge {}

# ---------------------------------------------------------------- numbers
proc merge::value {text} {
  set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1}
  if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> number unit]} {
    error "not a number: $text"
  }
  return [expr {$number * [dict get $scale [string tolower $unit]]}]
}

# ---------------------------------------------------------------- one instance
# Returns {name d g s b model params} for a MOS line, or {} for any other.
proc merge::mos {line} {
  if {![regexp {^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+_[np]mos)(\s.*)?$} \
          $line -> name d g s b model rest]} {
    return {}
  }
  set params [dict create ng 1]
  foreach word $rest {
    if {![regexp {^(\w+)=(\S+)$} $word -> key text]} {
      error "unparsed parameter '$word' in: $line"
    }
    dict set params [string tolower $key] $text
  }
  foreach key {w l ad as pd ps} {
    if {![dict exists $params $key]} {
      error "no $key in: $line"
    }
  }
  foreach key {w ad as pd ps ng} {
    dict set params $key [merge::value [dict get $params $key]]
  }
  return [list $name $d $g $s $b $model $params]
}

proc merge::shorted {line} {
  if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+cap_\w+(\s|$)} $line -> plus minus]} {
    return 0
  }
  return [string equal $plus $minus]
}

# ---------------------------------------------------------------- one netlist
proc merge::netlist {text} {
  set out {}
  set inside 0
  foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s} $line]} {
      if {$inside} { error "a .subckt inside a .subckt: $line" }
      set inside 1
      set body {}
      set groups [dict create]
      lappend out $line
      continue
    }
    if {[regexp -nocase {^\.ends} $line]} {
      if {!$inside} { error ".ends with no .subckt" }
      foreach item $body {
        lassign $item kind content
        if {$kind eq "line"} {
          lappend out $content
        } else {
          lappend out [merge::write [dict get $groups $content]]
        }
      }
      lappend out $line
      set inside 0
      continue
    }
    if {!$inside} {
      lappend out $line
      continue
    }
    if {[merge::shorted $line]} continue
    set device [merge::mos $line]
    if {$device eq {}} {
      lappend body [list line $line]
      continue
    }
    lassign $device name d g s b model params
    if {[dict get $params ng] != 1 || [dict exists $params m]} {
      lappend body [list line $line]
      continue
    }
    set key [list $model $g $b [lsort [list $d $s]] \
                 [dict filter $params script {k v} {expr {$k ni {ad as pd ps}}}]]
    if {![dict exists $groups $key]} {
      dict set groups $key [dict create name $name d $d g $g s $s b $b model $model \
                                params $params copies 1 line $line]
      lappend body [list device $key]
      continue
    }
    set group [dict get $groups $key]
    set sum [dict get $group params]
    if {$d eq [dict get $group d]} {
      set pairs {ad ad as as pd pd ps ps}
    } else {
      set pairs {ad as as ad pd ps ps pd}
    }
    foreach {mine theirs} $pairs {
      dict set sum $mine [expr {[dict get $sum $mine] + [dict get $params $theirs]}]
    }
    dict set group params $sum
    dict incr group copies
    dict set groups $key $group
  }
  if {$inside} { error "no .ends for the last .subckt" }
  return [join $out \n]
}

proc merge::write {group} {
  set copies [dict get $group copies]
  if {$copies == 1} { return [dict get $group line] }
  set params [dict get $group params]
  set words [list [dict get $group name] [dict get $group d] [dict get $group g] \
                 [dict get $group s] [dict get $group b] [dict get $group model]]
  dict for {key value} $params {
    switch -- $key {
      ng      {}
      ad - as - pd - ps {lappend words $key=[format %.6g [expr {$value / $copies}]]}
      w       {lappend words w=[format %.6g $value]}
      default {lappend words $key=$value}
    }
  }
  lappend words m=$copies
  return [join $words " "]
}

# ---------------------------------------------------------------- resistor bodies
# A body node is found by its coupling to its own resistor's heads, which
# touch it along the bar's width. The resistor whose weaker head coupling
# is largest owns it; a tie, a second body on one resistor, or a node that
# couples to no resistor's two heads is an error, because floating metal
# must not pass as a body. The body's coupling to its own heads goes, since
# both belong to one conductor.
proc merge::element_nodes {line} {
  set nodes {}
  foreach word [lrange $line 1 end] {
    if {[string first = $word] >= 0} break
    lappend nodes $word
  }
  if {[string match X* $line]} { set nodes [lrange $nodes 0 end-1] }
  return $nodes
}

proc merge::owners {lines ports} {
  set resistors [dict create]
  set wired [dict create 0 1]
  foreach port $ports { dict set wired $port 1 }
  set coupling [dict create]
  foreach line $lines {
    if {[regexp {^(X\S*)\s+(\S+)\s+(\S+)\s+\S+\s+(rppd|rhigh|rsil)(\s|$)} $line -> name one two]} {
      dict set resistors $name [list $one $two]
    }
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> a b farads]} {
      set farads [merge::value $farads]
      dict set coupling $a $b [expr {[merge::lookup $coupling $a $b] + $farads}]
      dict set coupling $b $a [expr {[merge::lookup $coupling $b $a] + $farads}]
    } elseif {[regexp {^[XR]} $line] && ![string match Rfloat* $line]} {
      foreach node [merge::element_nodes $line] { dict set wired $node 1 }
    }
  }
  set owners [dict create]
  set owned [dict create]
  foreach node [lsort [dict keys $coupling]] {
    if {[dict exists $wired $node]} continue
    set scores {}
    dict for {name heads} $resistors {
      lassign $heads one two
      lappend scores [list [expr {min([merge::lookup $coupling $node $one], \
                                      [merge::lookup $coupling $node $two])}] $name]
    }
    set scores [lsort -real -decreasing -index 0 $scores]
    lassign [lindex $scores 0] best name
    set next [expr {[llength $scores] > 1 ? [lindex $scores 1 0] : 0.0}]
    if {$best <= 0} {
      error "$node is on no device and next to no resistor body"
    }
    if {$best < 1.5 * $next} {
      error "$node couples to the heads of more than one resistor"
    }
    if {[dict exists $owned $name]} {
      error "$name has two body nodes, [dict get $owned $name] and $node"
    }
    dict set owned $name $node
    dict set owners $node [dict get $resistors $name]
  }
  return $owners
}

proc merge::lookup {coupling a b} {
  if {[dict exists $coupling $a $b]} { return [dict get $coupling $a $b] }
  return 0.0
}

proc merge::bodies {text} {
  set lines [split $text \n]
  set starts [lsearch -all -regexp $lines {(?i)^\.subckt\s}]
  if {[llength $starts] != 1} {
    error "resistor bodies are folded in a netlist of one .subckt, not [llength $starts]"
  }
  set ports [lrange [lindex $lines [lindex $starts 0]] 2 end]
  set owners [merge::owners $lines $ports]
  if {[dict size $owners] == 0} { return $text }

  # every capacitor's share on the nets that stay
  set shares [dict create]
  foreach line $lines {
    if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> a b farads]} continue
    set farads [merge::value $farads]
    if {[dict exists $owners $a] && $b in [dict get $owners $a]} continue
    if {[dict exists $owners $b] && $a in [dict get $owners $b]} continue
    set ends {}
    foreach node [list $a $b] {
      if {[dict exists $owners $node]} {
        lappend ends [lmap head [dict get $owners $node] {list $head 0.5}]
      } else {
        lappend ends [list [list $node 1.0]]
      }
    }
    foreach left [lindex $ends 0] {
      foreach right [lindex $ends 1] {
        lassign $left x wx
        lassign $right y wy
        if {$x eq $y} continue
        set pair [lsort [list $x $y]]
        set sum [expr {[dict exists $shares $pair] ? [dict get $shares $pair] : 0.0}]
        dict set shares $pair [expr {$sum + $farads * $wx * $wy}]
      }
    }
  }

  # capacitors rewritten in place, new pairs before .ends
  set out {}
  set added 0
  foreach line $lines {
    if {[regexp {^Rfloat\S*\s+(\S+)\s} $line -> node] && [dict exists $owners $node]} continue
    if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+\S+$} $line -> name a b]} {
      set pair [lsort [list $a $b]]
      if {![dict exists $shares $pair]} continue
      lappend out "$name $a $b [format %.6g [dict get $shares $pair]]"
      dict unset shares $pair
      continue
    }
    if {[regexp {(?i)^\.ends} $line]} {
      dict for {pair farads} $shares {
        lappend out "Cb$added [join $pair] [format %.6g $farads]"
        incr added
      }
    }
    lappend out $line
  }
  return [join $out \n]
}

# ---------------------------------------------------------------- command
proc merge::main {argv} {
  if {[llength $argv] != 2} {
    error "usage: tclsh tools/merge_fingers.tcl EXTRACTED.spice MERGED.spice"
  }
  lassign $argv source target
  set channel [open $source]
  set text [read $channel]
  close $channel
  if {![regexp -nocase -line {^\.subckt\s} $text]} { error "$source holds no .subckt" }
  set merged [merge::bodies [merge::netlist $text]]
  set channel [open $target w]
  puts $channel "* Generated by tools/merge_fingers.tcl from $source, do not edit"
  puts $channel $merged
  close $channel
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
  if {[catch {merge::main $argv} message]} {
    puts stderr "merge_fingers: $message"
    exit 1
  }
}
