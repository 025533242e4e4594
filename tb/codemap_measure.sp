* ----------------------------------------------------------------------------
* codemap_measure.sp    delivered current and vsense over 200 RF cycles
* ----------------------------------------------------------------------------

.control
option method=gear reltol=1e-4
save i(Vload) v(vsense) v(rf)
tran 50p 1.5u 0 50p

let period = 1/frf_c
let from = 1.5u - 200*period
let iload = -1
let vsense_level = -1
let rf_peak = -1
meas tran iload avg i(Vload) from=$&from to=1.5u
meas tran vsense_level avg v(vsense) from=$&from to=1.5u
meas tran rf_peak max v(rf) from=$&from to=1.5u
let t_end = time[length(time) - 1]
if (t_end gt 1.499e-6) & (vsense_level gt 0) & (rf_peak gt 0) & (iload gt -0.5)
  let iout_ua = iload*1e6
  let vsense_mv = vsense_level*1e3
  echo "iout_ua = $&iout_ua"
  echo "vsense_mv = $&vsense_mv"
  echo "rf_peak_v = $&rf_peak"
  echo "code = $&code_c"
else
  echo "code map bench: the run stopped early or a level was not measured"
end
.endc
