* ----------------------------------------------------------------------------
* compare_measure.sp    decisions, tracking, decision time, trip and noise
* ----------------------------------------------------------------------------
* Reads the timeline of tb/compare.sp. A decision is read 5 ns before its
* strobe falls; one between 20% and 80% of vctl, or one not read at all, is
* unresolved, which fails the figures that depend on it.
* The step limits were checked against the 1 ns and 2 ns limits at every
* corner and level and on the thirty mismatch samples at tt. With 20 ns in
* the trim and trip passes and 5 ns in the trials every decision, trim code
* and trip point read the same, the decision time within 0.3% and the
* tracking error within 0.007 mV. With 10 ns in the trials the tracking
* error at slow_cold and 0.4 V read 0.021 mV low: the truncation error test
* hardly sees the held side's small charge, so there the step limit sets
* the accuracy.

.control
save v(better) v(strobe) v(vsense) v(xdut.held) v(xdut.live) v(xdut.hold_gate) v(xdut.live_gate)

let unset = -1e3
let half = 0.5*vctl_c
let low  = 0.2*vctl_c
let high = 0.8*vctl_c

* ---------------------------------------------------------------- trim search
* The logic's binary search: each bit is set on trial and kept when a tie
* still reads better, with the held side sampled one clock before the
* strobe, as in the logic. The skew of one code that the logic adds after
* the search (TRIM_SKEW) is then applied, saturating at 31. The passes are
* without noise.
set trim = 0
set searched = 1
set h_start = -1e3
set l_start = -1e3
alterparam trimpass = 1
reset
foreach weight 16 8 4 2 1
  let trial = $trim + $weight
  let bit4 = floor(trial/16) - 2*floor(trial/32)
  let bit3 = floor(trial/8) - 2*floor(trial/16)
  let bit2 = floor(trial/4) - 2*floor(trial/8)
  let bit1 = floor(trial/2) - 2*floor(trial/4)
  let bit0 = trial - 2*floor(trial/2)
  let line4 = bit4*vctl_c
  let line3 = bit3*vctl_c
  let line2 = bit2*vctl_c
  let line1 = bit1*vctl_c
  let line0 = bit0*vctl_c
  alter vtrim4 = $&line4
  alter vtrim3 = $&line3
  alter vtrim2 = $&line2
  alter vtrim1 = $&line1
  alter vtrim0 = $&line0
  let line_n4 = vctl_c - line4
  let line_n3 = vctl_c - line3
  let line_n2 = vctl_c - line2
  let line_n1 = vctl_c - line1
  let line_n0 = vctl_c - line0
  alter vtrim_n4 = $&line_n4
  alter vtrim_n3 = $&line_n3
  alter vtrim_n2 = $&line_n2
  alter vtrim_n1 = $&line_n1
  alter vtrim_n0 = $&line_n0
  tran 1n 1000n 0 20n
  let t_last = time[length(time) - 1]
  if t_last lt 0.999e-6
    set searched = 0
  end
  let level = -1e3
  meas tran level find v(better) at=995n
  if (level gt 0.2*vctl_c) & (level lt 0.8*vctl_c)
    set searched = 0
  end
  if level lt -0.5
    set searched = 0
  end
  if level gt 0.5*vctl_c
    set trim = "$&trial"
  end
* held less live after the start track, before the strobe
  let h_start = unset
  let l_start = unset
  meas tran h_start find v(xdut.held) at=895n
  meas tran l_start find v(xdut.live) at=895n
  set h_start = "$&h_start"
  set l_start = "$&l_start"
end
let trim_code = $trim + 1
if trim_code gt 31
  let trim_code = 31
end
* The climb's retry lowers the skewed trim by two codes where it has room.
if (retry_c gt 0.5) & (trim_code ge 2)
  let trim_code = trim_code - 2
end
let bit4 = floor(trim_code/16) - 2*floor(trim_code/32)
let bit3 = floor(trim_code/8) - 2*floor(trim_code/16)
let bit2 = floor(trim_code/4) - 2*floor(trim_code/8)
let bit1 = floor(trim_code/2) - 2*floor(trim_code/4)
let bit0 = trim_code - 2*floor(trim_code/2)
alterparam b4 = $&bit4
alterparam b3 = $&bit3
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0
alterparam trimpass = 0
reset
if $searched
  echo "trim_code = $&trim_code"
end

* ---------------------------------------------------------------- pass 1, the six trials
* The run ends as the last strobe falls, after the last read.
tran 1n 3300n 0 5n
let t_last = time[length(time) - 1]
let complete = t_last ge 3.299e-6

let reads = vector(6)
let resolved = vector(6)
compose at_read values 1295n 1695n 2095n 2495n 2895n 3295n
let k = 0
while k lt 6
  let t_read = at_read[k]
  let level = unset
  meas tran level find v(better) at=$&t_read
  let reads[k] = level gt half
  let resolved[k] = ((level gt -0.5) & (level lt low)) | (level gt high)
  let k = k + 1
end

* Steps as vsense saw them: up against the level tracked at the start, down
* against the level tracked after trial 2.
let v_ref = unset
let v_up = unset
let v_down = unset
meas tran v_ref  find v(vsense) at=995n
meas tran v_up   find v(vsense) at=1595n
meas tran v_down find v(vsense) at=1995n

* Decision time from the strobe's rise to the output's edge, for the rise
* of trial 2 and the fall of trial 3; the longer is the figure.
let t_s2 = unset
let t_s3 = unset
let t_b2 = unset
let t_b3 = unset
meas tran t_s2 when v(strobe)=$&half rise=1 from=1550n to=1700n
meas tran t_b2 when v(better)=$&half rise=1 from=1550n to=1700n
meas tran t_s3 when v(strobe)=$&half rise=1 from=1950n to=2100n
meas tran t_b3 when v(better)=$&half fall=1 from=1950n to=2100n
let timed = (t_s2 gt 0) & (t_b2 gt t_s2) & (t_s3 gt 0) & (t_b3 gt t_s3)

* Tracking error after one clock: held less live while the live side
* follows vsense, after the one-clock track of trial 5, less the same
* difference after the long start track of the trim search's last pass (the
* switches' common pedestal).
let h_start = $h_start
let l_start = $l_start
let h_track = unset
let l_track = unset
meas tran h_track find v(xdut.held) at=3195n
meas tran l_track find v(xdut.live) at=3195n
let d_start = h_start - l_start
let d_track = h_track - l_track
let tracked = (h_start gt 0) & (l_start gt 0) & (h_track gt 0) & (l_track gt 0)

* Gate levels while tracking, for the noise pass: the hold gate at the end
* of trial 5's track and the live gate before the last strobe.
let gate_h = unset
let gate_l = unset
meas tran gate_h find v(xdut.hold_gate) at=2995n
meas tran gate_l find v(xdut.live_gate) at=3195n
set gate_h = "$&gate_h"
set gate_l = "$&gate_l"

if complete & (v_ref gt 0) & (v_up gt 0) & (v_down gt 0) & tracked
  let step_up_mv = (v_up - v_ref)*1e3
  let step_down_mv = (v_down - v_up)*1e3
  echo "step_up_mv = $&step_up_mv"
  echo "step_down_mv = $&step_down_mv"
  let track_error_mv = (d_track - d_start)*1e3
  echo "track_error_mv = $&track_error_mv"
end
if complete & resolved[1]
  let up_better = reads[1]
  echo "up_better = $&up_better"
end
* Both steps down, the first after the start phase and the one after a
* better decision, must read not better.
if complete & resolved[0] & resolved[2]
  let down_better = reads[0] | reads[2]
  echo "down_better = $&down_better"
end
if complete & resolved[3]
  let tie_better = reads[3]
  echo "tie_better = $&tie_better"
end
if complete & resolved[5]
  let tracked_tie_better = reads[5]
  echo "tracked_tie_better = $&tracked_tie_better"
end
if complete & timed & reads[1] & resolved[1] & (reads[2] eq 0) & resolved[2]
  let t_decide_ns = max(t_b2 - t_s2, t_b3 - t_s3)*1e9
  echo "t_decide_ns = $&t_decide_ns"
end

* ---------------------------------------------------------------- trip point
* Trial 1 alone, with its step moved on a grid of 0.125 mV between -16 mV
* and +16 mV until two neighbouring steps read apart: the middle of that
* interval is the trip point. A decision that is still unresolved at the
* read lies within microvolts of the trip point and is taken as it reads. A
* trip point that never left an end of the range lies outside it and is not
* printed. Each pass makes a new plot, so the search keeps its state in
* variables, with lo, hi and the probe counted in grid steps.
* After the trim and its one-code skew the trip point lies within about a
* code above a tie (0.17 mV to 0.96 mV a code), so the search starts at
* +0.25 mV and doubles its reach from there until it brackets the trip
* point, and then halves. It ends on the same interval as a bisection of the
* whole range, in two to five passes in place of eight for trip points from
* -0.25 mV to +0.75 mV.
* Vlevel is cut to its first step, since a pass ends at trial 1's read.
set lo = -128
set hi = 128
set start = 2
set probe = $start
set reach = 1
set bisected = 1
while $hi - $lo gt 1
  let level_step = vlevel_c + $probe*0.125e-3
  alter @vlevel[pwl] = [ 0 $&vlevel_c 1000n $&vlevel_c 1002n $&level_step ]
  tran 1n 1300n 0 20n
  let t_last = time[length(time) - 1]
  if t_last lt 1.299e-6
    set bisected = 0
  end
  let level = -1e3
  meas tran level find v(better) at=1295n
  if level lt -0.5
    set bisected = 0
  end
  if $bisected eq 0
    break
  end
  if level gt 0.5*vctl_c
    set hi = "$probe"
  else
    set lo = "$probe"
  end

* next probe: outward from the start until both ends have read, then halving
  let next = floor(($lo + $hi)/2)
  if $hi eq 128
    let next = $start + $reach
  end
  if $lo eq -128
    let next = $start - $reach
  end
  if (next ge $hi) | (next le $lo)
    let next = floor(($lo + $hi)/2)
  end
  let reach = 2*$reach
  set reach = "$&reach"
  set probe = "$&next"
end
let inside = ($lo gt -128) & ($hi lt 128)
let trip_mv = ($lo + $hi)*0.0625
set trip_mv = "$&trip_mv"
set trip_found = 0
if $bisected & inside
  set trip_found = 1
  echo "trip_mv = $trip_mv"
end

* ---------------------------------------------------------------- noise
* An estimate, since ngspice has no periodic noise analysis: the integrated
* noise on the held side with both switches closed, as each side samples it,
* from .noise at the operating point with track high, strobe low and
* uvlo_ok high. The two sides sample at different instants, so their
* difference carries it twice. The input pair's noise while the latch
* decides is not in this estimate.
* An operating point cannot boost a gate, so the pass holds both track gates
* at the levels read in pass 1. Without those levels no noise is printed.
let held_noise = 0
if ($gate_h gt 0) & ($gate_l gt 0)
  alter vgate_hold = $gate_h
  alter vgate_live = $gate_l
  alter rgate_hold = 1
  alter rgate_live = 1
  alter @vtrack[pwl] = [ 0 $&vctl_c 1n $&vctl_c ]
  alter @vuvlo[pwl] = [ 0 $&vctl_c 1n $&vctl_c ]
  noise v(xdut.held) Vlevel dec 10 1k 100g
  let held_noise = onoise_total
end
if held_noise gt 0
  let noise_mv = sqrt(2)*held_noise*1e3
  echo "noise_mv = $&noise_mv"
* The decision error of this sample: its trip point plus one draw of that
* noise from the run's seeded generator, so that the 3-sigma statistic over
* the samples holds both.
  if $trip_found & $searched
    let draw = sgauss(0)
    let error_mv = $trip_mv + noise_mv*draw
    echo "noise_draw = $&draw"
    echo "error_mv = $&error_mv"
  end
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
