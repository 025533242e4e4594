* ----------------------------------------------------------------------------
* startup_measure.sp    net current into the held node at each step
* ----------------------------------------------------------------------------

.control
* trtol=1 is what ngspice sets in the system bench, where the d_cosim
* instance lowers it from 7; at 7 the delivered current read about 10% low.
option method=gear reltol=1e-4 trtol=1
save i(Vhold) v(rf) v(xdut.xbank.gate4)
* A 100 ps step, twice the system bench's, halves the run. Gear damps the
* match more at the longer step, so the net current is expected to read
* lower than at 50 ps, not higher (a rectifier run at 50 ps read 10% below
* one at 10 ps).
tran 100p 4.4u 0 100p

* Each step ends at 0.8 us + 0.45 us k. Its figure is the current into vstore
* from the front end (positive when it charges) over the last 200 RF cycles,
* and the 200 cycles before show whether the step had settled.
let period = 1/frf_c
let steps = 9
let net = vector(steps)
let drift = vector(steps)
let rf_level = vector(steps)
let measured = 0
let k = 0
while k lt steps
  let step_end = 0.8u + 0.45u*k
  let late_from = step_end - 200*period
  let early_from = step_end - 400*period
  let i_late = 1
  let i_early = 1
  let rf_peak = -1
  meas tran i_late avg i(Vhold) from=$&late_from to=$&step_end
  meas tran i_early avg i(Vhold) from=$&early_from to=$&late_from
  meas tran rf_peak max v(rf) from=$&late_from to=$&step_end
  if (i_late lt 0.5) & (i_early lt 0.5) & (rf_peak gt 0)
    let net[k] = i_late*1e9
    let drift[k] = (i_early - i_late)*1e9
    let rf_level[k] = rf_peak
    let measured = measured + 1
  end
  let k = k + 1
end

let t_end = time[length(time) - 1]
if (t_end gt 4.39e-6) & (measured eq steps)
  let net_na = vecmin(net)
  let worst = 0
  let k = 0
  while k lt steps
    if net[k] eq net_na
      let worst = k
    end
    let k = k + 1
  end
  let worst_v = 0.1 + 0.1*worst
  let worst_drift_na = drift[worst]
  let worst_rf_v = rf_level[worst]
  echo "net_na = $&net_na"
  echo "worst_vstore_v = $&worst_v"
  echo "worst_drift_na = $&worst_drift_na"
  echo "worst_rf_peak_v = $&worst_rf_v"
  let k = 0
  while k lt steps
    let level_mv = 100 + 100*k
    let step_net = net[k]
    echo "step $&level_mv mV: $&step_net nA"
    let k = k + 1
  end
else
  echo "startup bench: the transient stopped early or a step was not measured"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
