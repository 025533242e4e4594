* ----------------------------------------------------------------------------
* codemap_measure.sp    vsense before the freeze, delivered current after
* ----------------------------------------------------------------------------

.control
* trtol=1 is what ngspice sets in the system bench, where the d_cosim
* instance lowers it from 7; at 7 the delivered current read about 10% low.
option method=gear reltol=1e-4 trtol=1
save i(Vload) v(vsense) v(rf)

* As in the system bench, the current is averaged over 200 RF cycles that
* end 0.5 us plus those cycles after the freeze.
let period = 1/frf_c
let window = 200*period
let t_stop = t_freeze_c + 0.5u + window
tran 50p $&t_stop 0 50p

let sense_from = t_freeze_c - window
let load_from = t_stop - window
let iload = -1
let vsense_level = -1
let rf_peak = -1
meas tran vsense_level avg v(vsense) from=$&sense_from to=$&t_freeze_c
meas tran rf_peak max v(rf) from=$&sense_from to=$&t_freeze_c
meas tran iload avg i(Vload) from=$&load_from to=$&t_stop
let t_end = time[length(time) - 1]
if (t_end gt t_stop - 1n) & (vsense_level gt 0) & (rf_peak gt 0) & (iload gt -0.5)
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
