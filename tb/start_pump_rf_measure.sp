* ----------------------------------------------------------------------------
* start_pump_rf_measure.sp    fundamental admittance on rf over 50 RF cycles
* ----------------------------------------------------------------------------

.control
option num_threads=1 method=gear reltol=1e-5
save v(rf) i(Vsense)
tran 5p 120n 0 5p

* Fundamental of the current into the pump over the last 50 RF cycles,
* in phase with v(rf) and in quadrature to it. A failed meas keeps its
* sentinel, which prints nothing.
let trf = 1/915e6
let from = 120n - 50*trf
let w = 2*pi*915e6
let unset = 1e30
let is_int = unset
let ic_int = unset
let vs_int = unset
let vc_int = unset
let ref_sin = sin(w*time)
let ref_cos = cos(w*time)
let prod_sin = i(Vsense)*ref_sin
let prod_cos = i(Vsense)*ref_cos
let vprod_sin = v(rf)*ref_sin
let vprod_cos = v(rf)*ref_cos
meas tran is_int integ prod_sin from=$&from to=120n
meas tran ic_int integ prod_cos from=$&from to=120n
meas tran vs_int integ vprod_sin from=$&from to=120n
meas tran vc_int integ vprod_cos from=$&from to=120n
let t_end = time[length(time) - 1]
let made = (t_end gt 119.9n)*(abs(is_int) lt unset)*(abs(ic_int) lt unset)
let made = made*(abs(vs_int) lt unset)*(abs(vc_int) lt unset)
if made
  let scale = 2/(50*trf)
  let i_re = scale*is_int
  let i_im = scale*ic_int
  let v_re = scale*vs_int
  let v_im = scale*vc_int
  let vmag2 = v_re*v_re + v_im*v_im
  let y_re = (i_re*v_re + i_im*v_im)/vmag2
  let y_im = (i_im*v_re - i_re*v_im)/vmag2
  let c_ff = 1e15*y_im/w
  let g_ns = 1e9*y_re
  let vfund = sqrt(vmag2)
  echo "rf_fundamental_v = $&vfund"
  echo "cin_ff = $&c_ff"
  echo "gin_ns = $&g_ns"
else
  echo "pump RF bench: the run stopped early or a window was not read"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
