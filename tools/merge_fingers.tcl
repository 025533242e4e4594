# ----------------------------------------------------------------------------
# merge_fingers.tcl    extracted fingers merged into multiplied devices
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
  set merged [merge::netlist $text]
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
