* ----------------------------------------------------------------------------
* startup_measure.sp    net current into the held node, settled from three
*                       windows
* ----------------------------------------------------------------------------

.control
* The model bench's judged front end runs at this step and tolerance
* (design notes, section 2, transistor reference against the step).
option method=trap reltol=2e-4
save i(Vhold) v(rf) v(uvlo_ok)
tran 15p $&tstop_c 0 15p

* Three windows of two bench clock periods, ending 0.45 us apart at the end
* of the run. Each is the current averaged over one RF cycle and then over
* the window, from the charge's integral with both ends interpolated, so
* that neither the carrier nor the clock leaves a remainder (the same
* arithmetic as tools/settle.tcl writes for the model bench). Positive
* charges vstore.
let win_trf = 1/frf_c
let win_length = 200.6e-9
let win_q = integ(i(Vhold))
let window_p = integ(win_q)
let at_times = vector(12)
let k = 0
while k lt 3
  let to = tstop_c - (2 - k)*0.45e-6
  let at_times[4*k] = to - win_length - win_trf
  let at_times[4*k + 1] = to - win_length
  let at_times[4*k + 2] = to - win_trf
  let at_times[4*k + 3] = to
  let k = k + 1
end
source $ROOT/tb/window_ends.sp
let t_end = time[length(time) - 1]
let made = (at_times[0] gt 0)*(t_end gt tstop_c*0.999)
let k = 0
while k lt 12
  let made = made*(abs(at_p[k]) lt 0.5)
  let k = k + 1
end
if made
  let w1 = 1e9*((at_p[3] - at_p[2]) - (at_p[1] - at_p[0]))/(win_trf*win_length)
  let w2 = 1e9*((at_p[7] - at_p[6]) - (at_p[5] - at_p[4]))/(win_trf*win_length)
  let w3 = 1e9*((at_p[11] - at_p[10]) - (at_p[9] - at_p[8]))/(win_trf*win_length)
  let from = tstop_c - win_length
  meas tran rf_peak_v max v(rf) from=$&from to=$&tstop_c
  meas tran uvlo_ok_v avg v(uvlo_ok) from=$&from to=$&tstop_c
  echo "vstore_v = $&vhold_c"
  echo "windows_na = $&w1 $&w2 $&w3"
  echo "net_last_na = $&w3"
  echo "rf_peak_v = $&rf_peak_v"
  echo "uvlo_ok_v = $&uvlo_ok_v"
  * ngspice's progress line ends without a newline, so the fit starts a line
  shell echo
  shell tclsh $ROOT/tools/settle.tcl --name net_na 0.45 $&w1 $&w2 $&w3
else
  echo "startup bench: the run stopped early or a window's end was not read"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
