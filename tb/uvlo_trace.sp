zarect uvlo hysteresis loop on a slow storage ramp up and down

* ----------------------------------------------------------------------------
* uvlo_trace.sp    UVLO output over a slow vstore triangle
* ----------------------------------------------------------------------------

.include tb/bench_bias.sp
.include cells/zarect_uvlo.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Backward Euler with the step held to 0.25 us, as in the uvlo bench, whose
* release edge ends in a NaN under the trapezoidal rule.
.option method=gear maxord=1 reltol=1e-4 abstol=1e-13

* ---------------------------------------------------------------- storage ramp
* 0.25 mV/us both ways between 0.70 V and 1.00 V, the uvlo bench's rate
* across its thresholds, after a quick rise to 0.70 V that stays below the
* fall threshold.
.param t_low=20u
.param t_high={t_low + 1200u}
.param t_turn={t_high + 20u}
.param t_stop={t_turn + 1200u}
.csparam t_turn_c={t_turn}
.csparam t_stop_c={t_stop}
Vsupply  supply  0  pwl(0 0  {t_low} 0.70  {t_high} 1.00  {t_turn} 1.00  {t_stop} 0.70)
Rsupply  supply  vstore  100
Cstore   vstore  0  100p

* ---------------------------------------------------------------- reference and bias
Vref     ref_source  0  0.5
Rref     ref_source  vref  10k
Xbias    vstore  ibias  0  bench_bias

* ---------------------------------------------------------------- device and load
Xuvlo    vstore  vref  ibias  uvlo_ok  0  zarect_uvlo
Xload    load_out  uvlo_ok  vstore  0  sg13g2_inv_1
Cwire    uvlo_ok   0  5f
Cload    load_out  0  2f

.control
save v(vstore) v(uvlo_ok)
tran 0.25u $&t_stop_c 0 0.25u

* thresholds, read against half of vstore; a failed meas keeps the preset -1
let t_rise = -1
let t_fall = -1
let ok_margin = v(uvlo_ok) - 0.5*v(vstore)
meas tran t_rise when ok_margin=0 rise=1 from=20u
meas tran t_fall when ok_margin=0 fall=1 from=$&t_turn_c

let t_end = time[length(time)-1]
if (t_end gt t_stop_c - 1u) & (t_rise gt 0) & (t_fall gt t_turn_c)
  meas tran rise_v find v(vstore) at=$&t_rise
  meas tran fall_v find v(vstore) at=$&t_fall
  let hyst_mv = (rise_v - fall_v)*1e3
  echo "rise_v = $&rise_v"
  echo "fall_v = $&fall_v"
  echo "hyst_mv = $&hyst_mv"
else
  echo "uvlo trace: the run stopped early or lost an edge"
end

* waveforms into the run folder, which the make target places under build/
set wr_singlescale
set wr_vecnames
wrdata uvlo_trace.txt v(vstore) v(uvlo_ok)
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc

.end
