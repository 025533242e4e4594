zarect uvlo thresholds on a slow storage ramp

.include tb/bench_bias.sp
.include cells/zarect_uvlo.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Backward Euler with the step held to 0.25 us. Under trapezoidal or second
* order Gear about one mismatch run in fifty ends in a NaN and "timestep too
* small" at the release edge.
.option method=gear maxord=1 reltol=1e-4 abstol=1e-13

* ---------------------------------------------------------------- storage ramp
* 0.25 mV/us through each threshold window (0.05 mV/us with slow=5, the run
* that isolates the dynamic part), 10 mV/us elsewhere, with a 40 us hold at
* 1.0 V for the draw and another at 1.3 V, the top of the storage range.
.param slow=1
.param t_high={84u + 480u*slow}
.param t_one={t_high + 4u}
.param t_hold={t_one + 40u}
.param t_top={t_hold + 70u}
.param t_down={t_top + 41u}
.param t_low={t_down + 640u*slow}
.param t_stop={t_low + 16u}
.csparam slow_c={slow}
.csparam t_one_c={t_one}
.csparam t_hold_c={t_hold}
.csparam t_top_c={t_top}
.csparam t_stop_c={t_stop}
Vsupply  supply  0  pwl(0 0  84u 0.84  {t_high} 0.96  {t_one} 1.0  {t_hold} 1.0
+                      {t_hold + 30u} 1.3  {t_top} 1.3  {t_down} 0.89  {t_low} 0.73  {t_low + 13u} 0.6)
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
save v(vstore) v(uvlo_ok) i(Vsupply)
tran 0.25u $&t_stop_c 0 0.25u

* Sentinels first, because a failed meas leaves the old value in place.
let t_rise = -1
let t_fall = -1
let t_86   = -1
let i_hold = 1
let i_top = 1
let ok_top = -1
let ok_margin = v(uvlo_ok) - 0.5*v(vstore)

meas tran t_30 when v(vstore)=0.3 rise=1
meas tran t_86 when v(vstore)=0.86 rise=1
meas tran t_rise when ok_margin=0 rise=1 from=$&t_30
meas tran t_fall when ok_margin=0 fall=1 from=$&t_rise
meas tran uvlo_ok_max_v max v(uvlo_ok) from=0 to=$&t_86
let hold_from = t_hold_c - 10u
let top_from = t_top_c - 10u
let ok_from = t_top_c - 30u
meas tran i_hold avg i(Vsupply) from=$&hold_from to=$&t_hold_c
meas tran i_top avg i(Vsupply) from=$&top_from to=$&t_top_c
meas tran ok_top min v(uvlo_ok) from=$&ok_from to=$&t_top_c

* Print nothing from a run that stopped early or lost an edge.
let t_end = time[length(time)-1]
if t_end > t_stop_c - 1u
  if t_86 > 0
    echo "uvlo_ok_max_v = $&uvlo_ok_max_v"
  end
  if t_rise > 0
    meas tran rise_v find v(vstore) at=$&t_rise
    echo "rise_v = $&rise_v"
    if t_fall > t_rise
      meas tran fall_v find v(vstore) at=$&t_fall
      let hyst_mv = (rise_v - fall_v)*1e3
      echo "hyst_mv = $&hyst_mv"
    end
  end
  if t_rise > 0 & t_rise < t_one_c & i_hold < 0
    let istore_na = -i_hold*1e9
    echo "istore_na = $&istore_na"
  end
  if t_rise > 0 & t_rise < t_one_c & i_top < 0 & ok_top > -0.5
    let istore_top_na = -i_top*1e9
    let ok_top_ratio = ok_top/1.3
    echo "istore_top_na = $&istore_top_na"
    echo "ok_top_ratio = $&ok_top_ratio"
  end
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc

.end
