* ----------------------------------------------------------------------------
* codemap_measure.sp    vsense before the freeze, delivered current after
* ----------------------------------------------------------------------------

.control
* The system bench's integration and step, so that the map and the climb see
* the same match (design notes, section 2, CI time on two cores). No XSPICE
* device is present, so ngspice keeps its own trtol and the step limit
* (tmax, 40 ps unless a run sets it) sets the step. With the sense detector extracted, the operating point failed
* at slow_cold for some codes with ngspice's 100 DC iterations and converged
* with 1000, which leaves a converged operating point unchanged (design
* notes, section 2, operating point with the extracted sense detector).
option method=trap reltol=2e-4 itl1=1000
save i(Vload) v(vsense) v(rf)

* vsense is averaged over the 200 RF cycles before the freeze. The delivered
* current is read as in the system bench, from 0.8 us after the freeze, with
* the current first averaged over one RF cycle, over two bench clock periods
* unless a run sets the window. The clock's 92nd harmonic beats with the
* carrier at 2.25 MHz, which two clock periods do not average out, so a run
* that compares codes to a fraction of a percent takes whole beat periods.
let period = 1/frf_c
let sense_window = 200*period
let settle = 0.8u
let avg_window = window_c
let t_stop = t_freeze_c + settle + avg_window + 1n
tran 25p $&t_stop 0 $&tmax_c

let sense_from = t_freeze_c - sense_window
let vsense_level = -1
let rf_peak = -1
meas tran vsense_level avg v(vsense) from=$&sense_from to=$&t_freeze_c
meas tran rf_peak max v(rf) from=$&sense_from to=$&t_freeze_c
let t_end = time[length(time) - 1]

* window ends placed by the system bench's own arithmetic
let qload = integ(i(Vload))
let window_p = integ(qload)
* The window's two halves as well, whose difference is its drift
let t_avg_start = t_end - avg_window
let t_avg_mid = t_end - avg_window/2
let at_times = vector(6)
let at_times[0] = t_avg_start - period
let at_times[1] = t_avg_start
let at_times[2] = t_end - period
let at_times[3] = t_end
let at_times[4] = t_avg_mid - period
let at_times[5] = t_avg_mid
source $ROOT/tb/window_ends.sp
let iload = ((at_p[3] - at_p[2]) - (at_p[1] - at_p[0]))/(period*avg_window)
let ifirst = ((at_p[5] - at_p[4]) - (at_p[1] - at_p[0]))/(period*avg_window/2)
let isecond = ((at_p[3] - at_p[2]) - (at_p[5] - at_p[4]))/(period*avg_window/2)
let placed = (abs(at_p[0]) lt 0.5) & (abs(at_p[1]) lt 0.5) & (abs(at_p[2]) lt 0.5) & (abs(at_p[3]) lt 0.5)
let placed = placed & (abs(at_p[4]) lt 0.5) & (abs(at_p[5]) lt 0.5)

* rf amplitude in the delivered current's window, frozen
let rf_frozen = -1
meas tran rf_frozen max v(rf) from=$&t_avg_start to=$&t_end

if (t_end gt t_stop - 1n) & (vsense_level gt 0) & (rf_peak gt 0) & (rf_frozen gt 0) & placed
  let iout_ua = iload*1e6
  let vsense_mv = vsense_level*1e3
  let iout_drift_pct = 100*(isecond - ifirst)/iload
  echo "iout_ua = $&iout_ua"
  echo "iout_drift_pct = $&iout_drift_pct"
  echo "vsense_mv = $&vsense_mv"
  echo "rf_peak_v = $&rf_peak"
  echo "rf_frozen_v = $&rf_frozen"
  echo "code = $&code_c"
else
  echo "code map bench: the run stopped early or a level was not measured"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
