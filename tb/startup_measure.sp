* ----------------------------------------------------------------------------
* startup_measure.sp    settled net current into the held storage node
* ----------------------------------------------------------------------------

.control
option method=gear reltol=1e-4
save i(Vhold) v(rf) v(xdut.uvlo_ok) v(xdut.xbank.gate4)
tran 50p 2u 0 50p

* Two windows of 200 RF cycles. The later one is the figure (current into
* vstore from the front end, so positive when it charges), and the change
* between them shows whether the node had settled.
let period = 1/frf_c
let late_from = 2u - 200*period
let early_from = 1.5u - 200*period
let i_late = 1
let i_early = 1
let rf_peak = -1
let ok_max = -1
let gate4_level = -1
meas tran i_late avg i(Vhold) from=$&late_from to=2u
meas tran i_early avg i(Vhold) from=$&early_from to=1.5u
meas tran rf_peak max v(rf) from=$&late_from to=2u
meas tran ok_max max v(xdut.uvlo_ok) from=0.5u to=2u
meas tran gate4_level avg v(xdut.xbank.gate4) from=$&late_from to=2u
let t_end = time[length(time) - 1]
if (t_end gt 1.99e-6) & (i_late lt 0.5) & (i_early lt 0.5) & (rf_peak gt 0) & (gate4_level gt -0.5)
  let net_na = i_late*1e9
  let drift_na = (i_early - i_late)*1e9
  echo "net_na = $&net_na"
  echo "drift_na = $&drift_na"
  echo "rf_peak_v = $&rf_peak"
  echo "uvlo_ok_max_v = $&ok_max"
  echo "gate4_v = $&gate4_level"
else
  echo "startup bench: the transient stopped early or a window was not measured"
end
.endc
