* ----------------------------------------------------------------------------
* logic_release_measure.sp    rail, reset and first clocks after a release
* ----------------------------------------------------------------------------

* Every level is read against half of vstore at the same instant, because
* vstore ramps. The release is uvlo_ok's rise, the rail is up once vlogic
* reaches 0.9 of vstore, and the reset ends at rst_n's rise through half of
* vstore. The holds hand over as rst_n starts to rise, at a tenth of
* vstore, and until then every held line must sit at its fixed level,
* run_h at vstore and sense_en_h, track_h and strobe_h at vss. The trim
* lines are not held and take the reset's trim code as the rail rises.
* The largest error is read while locked and, apart, over the rail's rise
* from the release to the hand-over. The code lines and run are read at
* the end of the reset, and the clocks to each output's first edge are the
* clk_g rises after it, the edge's own included.
.control
* The trapezoidal rule at trtol 1, reltol 1e-4 and a 1 ns step limit, as
* the logic clocked bench runs the netlist.
option method=trap reltol=1e-4 trtol=1
save v(vstore) v(uvlo_ok) v(vlogic) v(rst_n) v(clk_g) v(run) i(Vsw)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(run_h) v(sense_en_h) v(track_h) v(strobe_h)
tran 1n $&tstop_c 0 1n

* Sentinels first, because a failed meas keeps its old value.
let t_release = -1
let t_rail = -1
let t_rst = -1
let t_hand = -1
let last = length(time) - 1
let t_end = time[last]
let ok_margin = v(uvlo_ok) - 0.5*v(vstore)
let rail_margin = v(vlogic) - 0.9*v(vstore)
let rst_margin = v(rst_n) - 0.5*v(vstore)
let hand_margin = v(rst_n) - 0.1*v(vstore)
meas tran t_release when ok_margin=0 rise=1
if t_release gt 0
  meas tran t_rail when rail_margin=0 rise=1 from=$&t_release
  meas tran t_rst when rst_margin=0 rise=1 from=$&t_release
  meas tran t_hand when hand_margin=0 rise=1 from=$&t_release
end

if (t_release gt 0) & (t_rail gt t_release) & (t_hand gt t_release) & (t_rst ge t_hand) & (t_end gt t_rst)
  let release_us = t_release*1e6
  let rail_ns = (t_rail - t_release)*1e9
  let rst_ns = (t_rst - t_release)*1e9
  meas tran vlogic_rst find v(vlogic) at=$&t_rst
  meas tran vstore_rst find v(vstore) at=$&t_rst
  let rail_at_rst_pct = 100*vlogic_rst/vstore_rst
  echo "release_us = $&release_us"
  echo "rail_ns = $&rail_ns"
  echo "rst_ns = $&rst_ns"
  echo "rail_at_rst_pct = $&rail_at_rst_pct"

* held lines while locked and over the rail's rise, rst_n up to the
* hand-over and the rail while locked, each up to 1 ns before the edge that
* ends it
  let t_held = t_hand - 1n
  let held = time lt t_held
  let locked = time lt (t_release - 1n)
  let rising = held - locked
  let low_err = abs(v(sense_en_h))
  let low_err = max(low_err, abs(v(track_h)))
  let low_err = max(low_err, abs(v(strobe_h)))
  let held_err = max(low_err, abs(v(vstore) - v(run_h)))
  let held_locked_mv = vecmax(held_err*locked)*1e3
  let held_ramp_mv = vecmax(held_err*rising)*1e3
  let vlogic_locked_mv = vecmax(v(vlogic)*locked)*1e3
  let rst_locked_mv = vecmax(v(rst_n)*held)*1e3
  echo "held_locked_mv = $&held_locked_mv"
  echo "held_ramp_mv = $&held_ramp_mv"
  echo "vlogic_locked_mv = $&vlogic_locked_mv"
  echo "rst_locked_mv = $&rst_locked_mv"

* the logic's reset state as the reset ends
  meas tran c4 find v(code4) at=$&t_rst
  meas tran c3 find v(code3) at=$&t_rst
  meas tran c2 find v(code2) at=$&t_rst
  meas tran c1 find v(code1) at=$&t_rst
  meas tran c0 find v(code0) at=$&t_rst
  meas tran run_rst find v(run) at=$&t_rst
  let half_rst = vstore_rst/2
  let reset_code = (c4 gt half_rst)*16 + (c3 gt half_rst)*8 + (c2 gt half_rst)*4 + (c1 gt half_rst)*2 + (c0 gt half_rst)
  let reset_run = run_rst gt half_rst
  echo "reset_code = $&reset_code"
  echo "reset_run = $&reset_run"

* clk_g rises after the reset, and each held output's first edge after it
  let before = last - 1
  let clk_high = v(clk_g) gt 0.5*v(vstore)
  let after = time gt t_rst
  let rises = ((clk_high[1,$&last] - clk_high[0,$&before]) gt 0.5)*after[1,$&last]
  let rise_time = time[1,$&last]
  let clocks_run = mean(rises)*length(rises)
  echo "clocks_after_reset = $&clocks_run"
  let sense_margin = v(sense_en_h) - 0.5*v(vstore)
  let track_margin = v(track_h) - 0.5*v(vstore)
  let strobe_margin = v(strobe_h) - 0.5*v(vstore)
  let t_sense = -1
  let t_track = -1
  let t_track_fall = -1
  let t_strobe = -1
  meas tran t_sense when sense_margin=0 rise=1 from=$&t_rst
  meas tran t_track when track_margin=0 rise=1 from=$&t_rst
  meas tran t_track_fall when track_margin=0 fall=1 from=$&t_rst
  meas tran t_strobe when strobe_margin=0 rise=1 from=$&t_rst
  if t_sense gt t_rst
    let sense_en_clocks = mean(rises*(rise_time le t_sense))*length(rises)
    echo "sense_en_clocks = $&sense_en_clocks"
  else
    echo "logic release bench: sense_en_h did not rise after the reset"
  end
  if t_track gt t_rst
    let track_clocks = mean(rises*(rise_time le t_track))*length(rises)
    echo "track_clocks = $&track_clocks"
  else
    echo "logic release bench: track_h did not rise after the reset"
  end
  if t_track_fall gt t_track
    let track_fall_clocks = mean(rises*(rise_time le t_track_fall))*length(rises)
    echo "track_fall_clocks = $&track_fall_clocks"
  else
    echo "logic release bench: track_h did not fall after it rose"
  end
  if t_strobe gt t_rst
    let strobe_clocks = mean(rises*(rise_time le t_strobe))*length(rises)
    echo "strobe_clocks = $&strobe_clocks"
  else
    echo "logic release bench: strobe_h did not rise after the reset"
  end

* The logic's reset state must hold the start code and run high, sense_en
* and track must rise at the third clk_g rise after the reset (two for the
* release synchroniser, one to enter the start phase), track must fall at
* the sixth and the trim search's first strobe come at the seventh; each
* held line and rst_n must stay within 50 mV of their levels until the
* hand-over, far below the blocks' input threshold (about 0.35 V), and the
* rail within 10 mV of vss while locked. Each miss counts once. The clock
* counts are sums of samples, so they are compared to the half clock.
  let release_failures = (reset_code ne start_code_c) + (reset_run ne 1)
  let release_failures = release_failures + (held_locked_mv ge 50) + (held_ramp_mv ge 50)
  let release_failures = release_failures + (vlogic_locked_mv ge 10) + (rst_locked_mv ge 50)
  let release_failures = release_failures + (t_sense le t_rst) + (t_track le t_rst) + (t_track_fall le t_track) + (t_strobe le t_rst)
  if t_sense gt t_rst
    let release_failures = release_failures + (abs(sense_en_clocks - 3) gt 0.5)
  end
  if t_track gt t_rst
    let release_failures = release_failures + (abs(track_clocks - 3) gt 0.5)
  end
  if t_track_fall gt t_track
    let release_failures = release_failures + (abs(track_fall_clocks - 6) gt 0.5)
  end
  if t_strobe gt t_rst
    let release_failures = release_failures + (abs(strobe_clocks - 7) gt 0.5)
  end
  echo "release_failures = $&release_failures"

* the rail under the clocked logic, from the first clk_g rise after the
* reset to the run's end, and the switch's draw with the logic's
  let t_first = vecmin(rise_time + 1 - rises)
  if (clocks_run gt 0) & (t_first lt t_end)
    let rail_drop = v(vstore) - v(vlogic)
    meas tran drop_avg avg rail_drop from=$&t_first to=$&t_end
    meas tran drop_max max rail_drop from=$&t_first to=$&t_end
    meas tran isw_avg avg i(Vsw) from=$&t_first to=$&t_end
    let vlogic_drop_mv = drop_avg*1e3
    let vlogic_droop_mv = drop_max*1e3
    let switch_ua = isw_avg*1e6
    echo "vlogic_drop_mv = $&vlogic_drop_mv"
    echo "vlogic_droop_mv = $&vlogic_droop_mv"
    echo "switch_ua = $&switch_ua"
  else
    echo "logic release bench: no clk_g rise after the reset"
  end
else
  echo "logic release bench: no release, no rail, or no end of the reset within the run"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
