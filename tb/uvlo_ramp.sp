zarect uvlo release on the system storage ramp

.include tb/bench_bias.sp
.include cells/zarect_uvlo.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Same integration settings as the slow bench, for the same reason.
.option method=gear maxord=1 reltol=1e-4 abstol=1e-13

* ---------------------------------------------------------------- storage ramp
Vsupply  supply  0  pwl(0 0  1u 1.0)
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
tran 1n 4u 0 5n

* Sentinels first, because a failed meas leaves the old value in place.
let t_90 = -1
let t_release = -1
let ok_margin = v(uvlo_ok) - 0.5*v(vstore)

meas tran t_30 when v(vstore)=0.3 rise=1
meas tran t_90 when v(vstore)=0.9 rise=1
meas tran t_release when ok_margin=0 rise=1 from=$&t_30

* Print nothing from a run that stopped early or lost an edge.
let t_end = time[length(time)-1]
if t_end > 3.99e-6
  if t_90 > 0
    if t_release > 0
      let release_delay_us = (t_release - t_90)*1e6
      echo "release_delay_us = $&release_delay_us"
    end
  end
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc

.end
