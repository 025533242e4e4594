* ----------------------------------------------------------------------------
* bank_step_measure.sp    bank capacitance 200 ns after a code step
* ----------------------------------------------------------------------------

.control
* The figure is a change of about 0.1 fF in 100 fF, so it moves with the
* step pattern. The trapezoidal rule at a 30 ps step, which the truncation
* error control leaves alone, with the final reading at 1 us, reads it
* within 0.004 LSB of Gear at 20 ps with the reading at 1.2 us at every
* corner and power. From 60 ps the control sets the step and the figure
* moved by up to 0.05 LSB.
option method=trap reltol=1e-4
save i(Vbank) v(rf)
let t_final = tstep_c + 1u
tran 20p $&t_final 0 30p

* The bank's capacitance over 20 RF cycles from the fundamental of its
* current and of v(rf), at 200 ns and 1 us after the step. The error is in
* units of the bank's nominal LSB.
let omega = 2*3.14159265*frf_c
let span = 20/frf_c
let vi = v(rf)*sin(omega*time)
let vq = v(rf)*cos(omega*time)
let ii = i(Vbank)*sin(omega*time)
let iq = i(Vbank)*cos(omega*time)
let c_early = -1
let c_late = -1
let t_from = tstep_c + 200n - span/2
let t_to = tstep_c + 200n + span/2
meas tran a_vi integ vi from=$&t_from to=$&t_to
meas tran a_vq integ vq from=$&t_from to=$&t_to
meas tran a_ii integ ii from=$&t_from to=$&t_to
meas tran a_iq integ iq from=$&t_from to=$&t_to
let c_early = (a_iq*a_vi - a_ii*a_vq)/(a_vi*a_vi + a_vq*a_vq)/omega
let t_from = t_final - span - 1n
let t_to = t_final - 1n
meas tran b_vi integ vi from=$&t_from to=$&t_to
meas tran b_vq integ vq from=$&t_from to=$&t_to
meas tran b_ii integ ii from=$&t_from to=$&t_to
meas tran b_iq integ iq from=$&t_from to=$&t_to
let c_late = (b_iq*b_vi - b_ii*b_vq)/(b_vi*b_vi + b_vq*b_vq)/omega
let t_end = time[length(time) - 1]

if (t_end gt t_final - 1n) & (c_early gt 0) & (c_late gt 0)
  let settle_error_lsb = (c_early - c_late)/lsb_c
  let c_early_ff = c_early*1e15
  let c_late_ff = c_late*1e15
  echo "settle_error_lsb = $&settle_error_lsb"
  echo "c_early_ff = $&c_early_ff"
  echo "c_late_ff = $&c_late_ff"
else
  echo "bank step bench: the run stopped early or a capacitance was not measured"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
