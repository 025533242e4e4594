* ----------------------------------------------------------------------------
* sense_settle_measure.sp    vsense error 300 ns after an rf fall
* ----------------------------------------------------------------------------

.control
* The step and tolerances of the sense step bench, whose settling figure
* this measurement repeats.
option method=trap reltol=1e-4 trtol=100
save v(vsense)
let t_end = tstep_c + 0.5e-6
tran 10p $&t_end 0 50p

* ---------------------------------------------------------------- levels
* A failed or missing measurement keeps the preset unset, and no figure is
* printed. The error 300 ns after the step is taken over one RF cycle, so
* the ripple does not enter it. The settled level is the mean over 0.4 us
* to 0.5 us after the step.
let period = 1/frf_c
let unset = -1e3
let t_last = time[length(time) - 1]
let complete = t_last ge (t_end - 1e-9)
let v_before = unset
let v_300 = unset
let v_final = unset
let t_before = tstep_c - 50e-9
let t_300 = tstep_c + 300e-9
let t_300_end = t_300 + period
let t_final = tstep_c + 0.4e-6
meas tran v_before avg v(vsense) from=$&t_before to=$&tstep_c
meas tran v_300 avg v(vsense) from=$&t_300 to=$&t_300_end
meas tran v_final avg v(vsense) from=$&t_final to=$&t_end

* ---------------------------------------------------------------- figures
if complete & (v_before gt unset) & (v_300 gt unset) & (v_final gt unset)
  let vsense_mv = v_final*1e3
  let step_mv = (v_before - v_final)*1e3
  let settle_error_mv = abs(v_300 - v_final)*1e3
  echo "vsense_mv = $&vsense_mv"
  echo "step_mv = $&step_mv"
  echo "settle_error_mv = $&settle_error_mv"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
