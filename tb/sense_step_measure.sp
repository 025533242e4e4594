* ----------------------------------------------------------------------------
* sense_step_measure.sp    fall time, settling, ripple, DC return and rf load
* ----------------------------------------------------------------------------

.control
* The trapezoidal rule at a held 50 ps step read every figure within 0.7% of
* Gear at 20 ps at every corner. trtol=100 keeps the truncation error control
* from cutting the step: at the default trtol and 60 ps the step varied and
* the load change read 15% high, against 0.2% low with the step held.
option method=trap reltol=1e-4 trtol=100
save v(vsense) v(rf) v(rf_src) i(Vprobe)
tran 10p 2.06u 0 50p

* ---------------------------------------------------------------- setup
* A failed or missing measurement keeps the preset unset, which no waveform
* of the bench can give, and the figures that depend on it are not printed.
let period = 1/frf_c
let omega = 2*3.14159265*frf_c
let unset = -1e3
let t_last = time[length(time) - 1]
let complete = t_last ge 2.059e-6

* ---------------------------------------------------------------- bleed fall
* The envelope falls to 40% at 0.25 us. vsense then decays towards vss with
* the bleed's time constant, read between 85% and 50% of its start level,
* where both diodes are off. The compare's capacitance on vsense is the
* charge it gives up over the same span.
let v_start = unset
let t_upper = unset
let t_lower = unset
let q_compare = unset
meas tran v_start avg v(vsense) from=0.20u to=0.25u
let v_upper = 0.85*v_start
let v_lower = 0.5*v_start
meas tran t_upper when v(vsense)=$&v_upper fall=1 from=0.25u
meas tran t_lower when v(vsense)=$&v_lower fall=1 from=0.25u
let fall_found = (v_start gt 0) & (t_upper gt 0.25e-6) & (t_lower gt t_upper) & (t_lower lt 0.40e-6)
if fall_found
  meas tran q_compare integ i(Vprobe) from=$&t_upper to=$&t_lower
end

* ---------------------------------------------------------------- settling and ripple
* vrf+vstep steps down to vrf at 0.60 us. The error 300 ns later is taken
* over one RF cycle, so the ripple does not enter it. The settled level is
* the mean over 1.00 us to 1.10 us, and the ripple its peak-to-peak over the
* last 50 ns of that span.
let v_before = unset
let v_300 = unset
let v_final = unset
let v_high = unset
let v_low = unset
let t_300 = 0.90e-6
let t_300_end = t_300 + period
meas tran v_before avg v(vsense) from=0.55u to=0.60u
meas tran v_300 avg v(vsense) from=$&t_300 to=$&t_300_end
meas tran v_final avg v(vsense) from=1.00u to=1.10u
meas tran v_high max v(vsense) from=1.05u to=1.10u
meas tran v_low min v(vsense) from=1.05u to=1.10u
let levels_found = complete & (v_before gt unset) & (v_300 gt unset) & (v_final gt unset)
let ripple_found = complete & (v_high gt unset) & (v_low gt unset)

* ---------------------------------------------------------------- rf load and power
* Quadrature current over exactly 100 RF cycles (109.29 ns) with en high and
* with en low, 0.85 us after en falls.
let q_on = unset
let q_off = unset
let p_on = unset
let i_rf = (v(rf_src) - v(rf))/rsrc_c
let quadrature = i_rf*cos(omega*time)
let p_rf = v(rf)*i_rf
meas tran q_on integ quadrature from=0.99e-6 to=1.099290e-6
meas tran q_off integ quadrature from=1.95e-6 to=2.059290e-6
meas tran p_on avg p_rf from=0.99e-6 to=1.099290e-6
let load_found = complete & (q_on gt unset) & (q_off gt unset) & (p_on gt unset)

* ---------------------------------------------------------------- figures
if fall_found
  let tau_ns = (t_lower - t_upper)/ln(v_upper/v_lower)*1e9
  echo "tau_ns = $&tau_ns"
end
if fall_found & (q_compare gt unset)
  let c_compare_ff = q_compare/(v_lower - v_upper)*1e15
  echo "c_compare_ff = $&c_compare_ff"
end
if levels_found
  let vsense_mv = v_final*1e3
  let step_mv = (v_before - v_final)*1e3
  let settle_error_mv = abs(v_300 - v_final)*1e3
  echo "vsense_mv = $&vsense_mv"
  echo "step_mv = $&step_mv"
  echo "settle_error_mv = $&settle_error_mv"
end
if ripple_found
  let ripple_mv = (v_high - v_low)*1e3
  echo "ripple_mv = $&ripple_mv"
end
if load_found
  let c_on = 2*q_on/(100*period)/(omega*vrf_c)
  let c_off = 2*q_off/(100*period)/(omega*vrf_c)
  let c_on_ff = c_on*1e15
  let c_off_ff = c_off*1e15
  let load_change_lsb = abs(c_on - c_off)/lsb_c
  let rf_power_uw = p_on*1e6
  echo "c_on_ff = $&c_on_ff"
  echo "c_off_ff = $&c_off_ff"
  echo "load_change_lsb = $&load_change_lsb"
  echo "rf_power_uw = $&rf_power_uw"
end

* ---------------------------------------------------------------- antenna with no DC return
* The detector is run again through the antenna's series capacitor up to
* the end of the first hold, and its level is compared with v_start there.
* A second copy of the detector in the same run read the same difference,
* to 0.1 uV, at 0.2 us and at 1.4 us, at twice the CPU.
if (length(dc_path_c) gt 0) & complete & (v_start gt unset)
  set main_plot = $curplot
  alterparam dc_path=0
  reset
  save v(vsense)
  tran 10p 0.25u 0 50p
  let unset = -1e3
  let v_start_ac = unset
  let t_last_ac = time[length(time) - 1]
  meas tran v_start_ac avg v(vsense) from=0.20u to=0.25u
  if (t_last_ac ge 0.249e-6) & (v_start_ac gt unset)
    let dc_return_mv = (v_start_ac - {$main_plot}.v_start)*1e3
    echo "dc_return_mv = $&dc_return_mv"
  end
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
