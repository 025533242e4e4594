* ----------------------------------------------------------------------------
* codemap_measure.sp    vsense before the freeze, delivered current after
* ----------------------------------------------------------------------------

.control
* The system bench's integration and step, so that the map and the climb see
* the same match (design notes, section 2, CI time on two cores). No XSPICE
* device is present, so ngspice keeps its own trtol and the 40 ps limit sets
* the step. With the sense detector extracted, the operating point failed
* at slow_cold for some codes with ngspice's 100 DC iterations and converged
* with 1000, which leaves a converged operating point unchanged (design
* notes, section 2, operating point with the extracted sense detector).
option method=trap reltol=2e-4 itl1=1000
save i(Vload) v(vsense) v(rf)

* vsense is averaged over the 200 RF cycles before the freeze. The delivered
* current is read as in the system bench, 0.8 us after the freeze over two
* bench clock periods, with the current first averaged over one RF cycle.
let period = 1/frf_c
let sense_window = 200*period
let settle = 0.8u
let t_clock = 100.3n
let avg_window = 2*t_clock
let t_stop = t_freeze_c + settle + avg_window + 1n
tran 25p $&t_stop 0 40p

let sense_from = t_freeze_c - sense_window
let vsense_level = -1
let rf_peak = -1
meas tran vsense_level avg v(vsense) from=$&sense_from to=$&t_freeze_c
meas tran rf_peak max v(rf) from=$&sense_from to=$&t_freeze_c
let t_end = time[length(time) - 1]

* window ends placed by the system bench's own arithmetic
let qload = integ(i(Vload))
let window_p = integ(qload)
let t_avg_start = t_end - avg_window
let at_times = vector(4)
let at_times[0] = t_avg_start - period
let at_times[1] = t_avg_start
let at_times[2] = t_end - period
let at_times[3] = t_end
source $ROOT/tb/window_ends.sp
let iload = ((at_p[3] - at_p[2]) - (at_p[1] - at_p[0]))/(period*avg_window)
let placed = (abs(at_p[0]) lt 0.5) & (abs(at_p[1]) lt 0.5) & (abs(at_p[2]) lt 0.5) & (abs(at_p[3]) lt 0.5)

if (t_end gt t_stop - 1n) & (vsense_level gt 0) & (rf_peak gt 0) & placed
  let iout_ua = iload*1e6
  let vsense_mv = vsense_level*1e3
  echo "iout_ua = $&iout_ua"
  echo "vsense_mv = $&vsense_mv"
  echo "rf_peak_v = $&rf_peak"
  echo "code = $&code_c"
else
  echo "code map bench: the run stopped early or a level was not measured"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
