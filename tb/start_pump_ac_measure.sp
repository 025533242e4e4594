* ----------------------------------------------------------------------------
* start_pump_ac_measure.sp    capacitance and conductance on rf at 915 MHz
* ----------------------------------------------------------------------------

.control
option num_threads=1
ac lin 1 915e6 915e6

* Sentinels first, because a let on a missing vector keeps the old value.
let unset = -1e30
let g = unset
let b = unset
let g = real(-i(Vrf))
let b = imag(-i(Vrf))
if (g gt unset) & (b gt unset)
  let c_ff = 1e15*b/(2*pi*915e6)
  let g_ns = 1e9*g
  echo "cin_ff = $&c_ff"
  echo "gin_ns = $&g_ns"
else
  echo "pump AC bench: the current on rf was not read"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
