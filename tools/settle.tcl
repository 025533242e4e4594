# ----------------------------------------------------------------------------
# settle.tcl    settled value of a figure from three equally spaced windows
# ----------------------------------------------------------------------------

# A node that charges towards its level as an exponential gives window means
# I1, I2 and I3 whose differences d1 = I2 - I1 and d2 = I3 - I2 shrink by the
# same ratio r = d2 / d1 each spacing. What is left after the third window is
# d2 r / (1 - r) = d2^2 / (d1 - d2), so the settled value is
#
#     I = I3 + (I3 - I2)^2 / ((I2 - I1) - (I3 - I2))
#
# and the correction is I - I3. The windows fit a settling curve when d1 and
# d2 have one sign and d2 is the smaller, that is 0 < r < 1. Differences that
# both lie within flat_pct of the last window are the solver's noise around a
# level, whatever their signs, and the figure is then the last window with
# no correction. So is a d2 within flat_pct after a larger d1: the record has
# settled by its second window, and what can be left is at most
# flat_pct r / (1 - r) with r below flat_pct / |d1|. The time constant is
# spacing / ln(1 / r).

namespace eval settle {
    variable flat_pct  0.1
    variable limit_pct 1.0
}

# Returns a dict of settled, correction, correction_pct, ratio and shape
# (settling, flat or settled). Fails on a record that is not three numbers or that
# does not fit a settling curve.
proc settle::fit {windows} {
    variable flat_pct
    if {[llength $windows] != 3} {
        error "a settled figure needs three windows, got [llength $windows]: $windows"
    }
    set k 0
    foreach value $windows {
        incr k
        if {![string is double -strict $value] || !($value == $value)
            || abs($value) > 1e300} {
            error "window $k is not a finite number: $value"
        }
    }
    lassign $windows i1 i2 i3
    set d1 [expr {double($i2) - $i1}]
    set d2 [expr {double($i3) - $i2}]
    set floor [expr {1e-2 * $flat_pct * abs($i3)}]
    if {$d1 * $d2 > 0 && abs($d2) < abs($d1)} {
        set correction [expr {$d2 * $d2 / ($d1 - $d2)}]
        set ratio [expr {$d2 / $d1}]
        set shape settling
    } elseif {abs($d1) <= $floor && abs($d2) <= $floor} {
        set correction 0.0
        set ratio 0.0
        set shape flat
    } elseif {abs($d2) <= $floor} {
        set correction 0.0
        set ratio 0.0
        set shape settled
    } else {
        error "the windows $i1, $i2, $i3 do not fit a settling curve"
    }
    if {$i3 == 0} {
        error "the last window is zero, so the correction has no relative size"
    }
    set settled [expr {$i3 + $correction}]
    return [dict create settled $settled correction $correction \
                correction_pct [expr {100.0 * $correction / abs($settled)}] \
                ratio $ratio shape $shape]
}

# The time constant that the ratio of a settling fit implies, in the unit of
# the spacing; a flat record has none and gives 0.
proc settle::time_constant {fit spacing} {
    set ratio [dict get $fit ratio]
    if {$ratio <= 0} {
        return 0.0
    }
    return [expr {$spacing / log(1.0 / $ratio)}]
}

# Judges a record: the fit, with ok set to 1 when the correction is within
# limit_pct of the settled figure, and a reason when it is not or when the
# windows do not fit. Never fails on the record itself.
proc settle::judge {windows {limit ""}} {
    variable limit_pct
    if {$limit eq ""} {
        set limit $limit_pct
    }
    if {[catch {fit $windows} result]} {
        return [dict create ok 0 reason $result]
    }
    if {abs([dict get $result correction_pct]) > $limit} {
        return [dict merge $result [dict create ok 0 reason [format \
            "the correction is %.2f%% of the settled figure, over %g%%" \
            [dict get $result correction_pct] $limit]]]
    }
    return [dict merge $result [dict create ok 1 reason ""]]
}

# ---------------------------------------------------------------- windows in ngspice
# ngspice control text that reads three windows of a current vector, each
# window long and ending spacing apart, the last at t_stop, and echoes
# "windows W1 W2 W3" in uA, or a line without them when a window's end can't
# be read. Each window's mean is the mean of the charge over the RF cycle of
# length trf ending at each of its two ends, differenced and over its
# length: the current averaged over one RF cycle and then over the window,
# which a window of whole clock periods leaves without the carrier's or the
# clock's remainder. A cycle's mean of the charge is the difference of the
# charge's integral across it, each end interpolated between the two time
# points around it. meas is not used, because meas avg extends its interval
# to the next time point and meas keeps its results to about seven digits.
proc settle::window_control {vector trf window spacing t_stop} {
    set text "  let win_trf = $trf
  let win_length = $window
  let win_q = integ($vector)
  let win_p = integ(win_q)
  let at_times = vector(12)
"
    set k 0
    foreach back {2 1 0} {
        set to "$t_stop - $back*$spacing"
        foreach point [list "$to - win_length - win_trf" "$to - win_length" "$to - win_trf" $to] {
            append text "  let at_times\[$k\] = $point\n"
            incr k
        }
    }
    append text {  let at_p = vector(12)*0 + 1
  let k = 0
  while k lt 12
    let x = at_times[k]
    let n = mean(time lt x)*length(time)
    let n = n - (n gt length(time) - 1)
    let n0 = n - 1
    let t1 = time[n0]
    let t2 = time[n]
    let p1 = win_p[n0]
    let p2 = win_p[n]
    let at_p[k] = p1 + (p2 - p1)*(x - t1)/(t2 - t1)
    let k = k + 1
  end
  let made = (at_times[0] gt 0)
  let k = 0
  while k lt 12
    let made = made*(abs(at_p[k]) lt 0.5)
    let k = k + 1
  end
  if made
    let w1_ua = 1e6*((at_p[3] - at_p[2]) - (at_p[1] - at_p[0]))/(win_trf*win_length)
    let w2_ua = 1e6*((at_p[7] - at_p[6]) - (at_p[5] - at_p[4]))/(win_trf*win_length)
    let w3_ua = 1e6*((at_p[11] - at_p[10]) - (at_p[9] - at_p[8]))/(win_trf*win_length)
    echo "windows $&w1_ua $&w2_ua $&w3_ua"
  else
    echo "settle: the first window starts before the run, or a window's end was not read"
  end
}
    return $text
}

# ---------------------------------------------------------------- command
# tclsh tools/settle.tcl [--name NAME] SPACING W1 W2 W3 ... fits the last
# three windows and prints the settled figure, the last window's correction,
# each window's offset from the settled figure in percent and the time
# constant in the spacing's unit. With --name the lines are NAME,
# NAME_correction_pct and so on, so that a bench's figures keep their own
# names. A record that does not fit exits 1.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set name ""
    if {[lindex $::argv 0] eq "--name"} {
        set name [lindex $::argv 1]
        set ::argv [lrange $::argv 2 end]
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            puts stderr "settle: --name needs a figure name, got '$name'"
            exit 1
        }
    }
    if {[llength $::argv] < 4 || ![string is double -strict [lindex $::argv 0]]} {
        puts stderr "usage: tclsh tools/settle.tcl \[--name NAME\] SPACING W1 W2 W3 ..."
        exit 1
    }
    set windows [lrange $::argv 1 end]
    if {[catch {settle::fit [lrange $windows end-2 end]} fit]} {
        puts stderr "settle: $fit"
        exit 1
    }
    set settled [dict get $fit settled]
    set prefix [expr {$name eq "" ? "" : "${name}_"}]
    puts [format "%s = %.6g" [expr {$name eq "" ? "settled" : $name}] $settled]
    puts [format "%scorrection_pct = %.3f" $prefix [dict get $fit correction_pct]]
    set k 0
    foreach value $windows {
        incr k
        if {![string is double -strict $value]} {
            puts stderr "settle: window $k is not a finite number: $value"
            exit 1
        }
        puts [format "%sw%d_offset_pct = %.3f" $prefix $k [expr {100.0 * ($value - $settled) / abs($settled)}]]
    }
    puts [format "%stau = %.4g" $prefix [settle::time_constant $fit [lindex $::argv 0]]]
}
