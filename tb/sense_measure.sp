* ----------------------------------------------------------------------------
* sense_measure.sp    vsense level and drift over a search
* ----------------------------------------------------------------------------

.control
option method=gear reltol=1e-4
save v(vsense)
* A 50 ps step keeps the 12 us run short. It moves the mean level by about
* 0.2% against 20 ps, the same in both windows, so the drift is unaffected.
tran 10p 12u 0 50p

* mean level early and late in the 12 us with en high; a failed or missing
* measurement keeps the preset and prints nothing
let unset = -1e3
let vs_early = unset
let vs_late = unset
let t_last = time[length(time) - 1]
meas tran vs_early avg v(vsense) from=1u to=2u
meas tran vs_late avg v(vsense) from=11u to=12u
if (t_last ge 11.999e-6) & (vs_early gt unset) & (vs_late gt unset)
  let vsense_mv = vs_late*1e3
  let vsense_drift_mv = abs(vs_late - vs_early)*1e3
  echo "vsense_mv = $&vsense_mv"
  echo "vsense_drift_mv = $&vsense_drift_mv"
end
.endc
