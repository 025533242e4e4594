* ----------------------------------------------------------------------------
* system_measure.sp    release, freeze and delivered-current measurement
* ----------------------------------------------------------------------------

.control
* Trapezoidal integration adds no damping to the resonant match (design
* notes, section 2, CI time with the trim). With the XSPICE instances present
* ngspice would lower trtol to 1; xtrtol keeps its own 7, and the step limit
* (tmax, 40 ps in the decks) then sets the step. The rule's frequency warping at 50 ps moved the
* match by about one code, so the climb froze one code low at tt (design
* notes, section 2, CI time on two cores). At a reltol of 4e-4 the
* operating point ran for minutes on singular matrices at slow_cold and
* failed for a mismatch draw at tt, so every corner runs at 2e-4, which
* takes about 1% more iterations. The operating point at slow_cold rests on
* the leakage of off devices (the compare's boosted track gates, the
* replica's pump and hold) and failed after a change of the logic's
* leakage equivalent alone, so every node carries a 1e12 ohm shunt, as in
* the model bench, with which it converges by gmin stepping.
option method=trap reltol=2e-4 xtrtol=7 rshunt=1e12
* The delivered current settles after the freeze with a time constant near
* 0.8 us, and it is read 0.8 us after the freeze, where the settled record
* puts it within 0.63% of its settled value at every corner (design
* notes, section 3, system bench settled). The window (window in the decks)
* is two periods of the bench clock, 100.3 ns, with the current first
* averaged over one RF cycle, so that neither the carrier nor the clock's
* feedthrough into vstore leaves a remainder. The clock's 92nd harmonic
* beats with the carrier at 2.25 MHz, which moves a two-period window by
* up to 1.5% at slow_cold, so a run that compares two steps takes whole
* beat periods instead.
let settle = 0.8u
let t_clock = 100.3n
let avg_window = window_c
let trf = 1/frf_c
save i(Vload) v(vstore) v(rf) v(xdut.uvlo_ok) v(xdut.run) v(xdut.strobe) v(xdut.clk_g)
+ v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(xdut.vsense)
+ v(xdut.track) v(xdut.xcore.xcompare.held)
+ v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
* The run stops 0.8 us plus the window after the freeze, or at tstop when
* no freeze comes. Breakpoints are set in turn, because run is low for the
* first nanoseconds while the bridges start. One stop for both conditions
* ended every corner on "timestep too small" at a dac_bridge output at
* 1.909 us, where the runs with a resume at 0.5 us passed (design notes,
* section 2, CI time on two cores).
stop when time > 0.5u
tran 25p $&tstop_c 0 $&tmax_c
delete all
stop when v(xdut.run) < 0.5
resume
* The stop can land a few picoseconds before the interpolated freeze, which
* once put the window 24 ps short of its settling time, so 1 ns is added.
let t_stop = time[length(time) - 1]
let t_end = t_stop + settle + avg_window + 1n
delete all
stop when time > $&t_end
resume
let t_end = time[length(time) - 1]

* release and freeze; a failed meas keeps the preset -1
let vhalf = 0.5*vdd_c
let t_release = -1
let t_freeze = -1
meas tran t_release when v(xdut.uvlo_ok)=$&vhalf rise=1
let t_crossing = -1
meas tran t_crossing when v(vstore)=0.9 rise=1
meas tran t_freeze when v(xdut.run)=0.5 fall=1
let t_avg_start = t_end - avg_window
let t_settled = t_freeze + settle

if (t_crossing gt 0) & (t_release gt 0) & (t_freeze gt t_release) & (t_avg_start gt t_settled)
* The window's mean is the mean of the charge over the RF cycle that ends at
* each of its two ends, differenced and over its length. A cycle's mean of
* the charge is the difference of the charge's integral across it, each end
* interpolated here between the two time points around it. meas is not used
* for it: meas avg extends its interval to the next time point, which on a
* 40 ps step leaves up to 4% of a cycle's ripple in a one-cycle average,
* and meas keeps its results to about seven digits, too few for a
* difference of two integrals.
  let qload = integ(i(Vload))
  let window_p = integ(qload)
  let at_times = vector(4)
  let at_times[0] = t_avg_start - trf
  let at_times[1] = t_avg_start
  let at_times[2] = t_end - trf
  let at_times[3] = t_end
  source $ROOT/tb/window_ends.sp
  let iload = ((at_p[3] - at_p[2]) - (at_p[1] - at_p[0]))/(trf*avg_window)
  let iout_ua = iload*1e6

* mean current into the load from the release to the freeze, with the
* replica on and the codes of the search; a failed meas would keep 1 A
  let ical = 1
  meas tran ical avg i(Vload) from=$&t_release to=$&t_freeze
  let pav_w = 1e-3*10^(pav_dbm_c/10)
  let eff_pct = 100*iload*vdd_c/pav_w
  let cal_us = (t_freeze - t_release)*1e6
  let release_us = t_release*1e6
  let release_delay_us = (t_release - t_crossing)*1e6
  let freeze_us = t_freeze*1e6

* frozen code, read from the bridged bits at the end; gt stands for >,
* which ngspice would take as an output redirect
  let bits = (v(xdut.code4) gt 0.5)*16 + (v(xdut.code3) gt 0.5)*8 + (v(xdut.code2) gt 0.5)*4
  let bits = bits + (v(xdut.code1) gt 0.5)*2 + (v(xdut.code0) gt 0.5)
  let last = length(bits) - 1
  let frozen_code = bits[$&last]

* strobe period of the climb and clock events between release and freeze;
* the first five strobes are the trim search's
  meas tran t_strobe1 when v(xdut.strobe)=0.5 rise=6
  meas tran t_strobe2 when v(xdut.strobe)=0.5 rise=7
  let strobe_period_ns = (t_strobe2 - t_strobe1)*1e9
  let before = last - 1
  let later = time[1,$&last]
  let window = (later gt t_release)*(t_freeze gt later)
  let high = v(xdut.clk_g) gt vhalf
  let rises = ((high[1,$&last] - high[0,$&before]) gt 0.5)*window
  let clkg_rises = mean(rises)*length(rises)
  let strobe_high = v(xdut.strobe) gt 0.5
  let strobe_rises = ((strobe_high[1,$&last] - strobe_high[0,$&before]) gt 0.5)*window
  let trials = mean(strobe_rises)*length(strobe_rises) - 5
  let logic_clocks = 20 + 4*trials

* clk_g rises while uvlo_ok is low, from the first sample on. Both are read
* against half of vstore, so a clk_g that follows a ramping vstore counts no
* edge. Below 0.2 V on vstore no gate can switch, so those samples are left
* out.
  let rel_high = v(xdut.clk_g) gt 0.5*v(vstore)
  let locked = (v(xdut.uvlo_ok) lt 0.5*v(vstore))*(v(vstore) gt 0.2)
  let locked_rises = ((rel_high[1,$&last] - rel_high[0,$&before]) gt 0.5)*locked[1,$&last]
  let clkg_locked_rises = mean(locked_rises)*length(locked_rises)

* held start level against vsense 2 ns before the start code is held, on
* track's sixth fall, after the five of the trim search
  let t_track_fall = -1
  meas tran t_track_fall when v(xdut.track)=0.5 fall=6
  if t_track_fall gt t_release
    let t_held = t_track_fall - 2n
    meas tran held_start find v(xdut.xcore.xcompare.held) at=$&t_held
    meas tran vsense_start find v(xdut.vsense) at=$&t_held
    let start_error_mv = (held_start - vsense_start)*1e3
    echo "start_error_mv = $&start_error_mv"
  end

* an interpolation that could not be made keeps the preset 1
  if (abs(at_p[0]) lt 0.5) & (abs(at_p[1]) lt 0.5) & (abs(at_p[2]) lt 0.5) & (abs(at_p[3]) lt 0.5)
    echo "iout_ua = $&iout_ua"
    echo "eff_pct = $&eff_pct"
  end
  echo "cal_us = $&cal_us"
  if abs(ical) lt 0.5
    let cal_iout_ua = ical*1e6
    echo "cal_iout_ua = $&cal_iout_ua"
  end
  echo "release_us = $&release_us"
  echo "release_delay_us = $&release_delay_us"
  echo "freeze_us = $&freeze_us"
  echo "frozen_code = $&frozen_code"
  echo "trials = $&trials"
  let trim_bits = (v(xdut.trim4) gt 0.5)*16 + (v(xdut.trim3) gt 0.5)*8 + (v(xdut.trim2) gt 0.5)*4
  let trim_bits = trim_bits + (v(xdut.trim1) gt 0.5)*2 + (v(xdut.trim0) gt 0.5)
  let trim_code = trim_bits[$&last]
  echo "trim_code = $&trim_code"
  echo "strobe_period_ns = $&strobe_period_ns"
  echo "clkg_rises = $&clkg_rises"
  echo "logic_clocks = $&logic_clocks"
  echo "clkg_locked_rises = $&clkg_locked_rises"
else
  echo "system bench: no release, no freeze, or a freeze too late to settle before the average"
end

* ---------------------------------------------------------------- census
echo "simulated time: $&t_end s"
rusage accept rejected
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
