* ----------------------------------------------------------------------------
* start_mult_measure.sp    mean rail and store currents over whole periods
* ----------------------------------------------------------------------------

.control
* With the default chgtol the run stopped on a 1e-18 s step at vstore at
* tt. At a chgtol of 1e-18 C both slow_cold and tt read within 0.2% of runs
* at a tenth of reltol and abstol and a fifth or a twentieth of the step
* (design notes, section 3, start rail clocked from vstore).
option num_threads=1 method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18
save i(Vrail) i(Vhold) v(xdut.r5) v(hold)
tran 20n $&tstop_c 0 1u

* The ring's rising crossings of the middle of its swing over the second
* half of the run mark its periods; the footer lifts the swing's foot when
* it limits, so the middle is the swing's own. A swing under a fifth of
* vstore is no ring. The last twelve periods are cut into two windows of
* six, and each current is averaged over each window from its charge, so
* no part period is left.
* The later window is the figure, and its step from the earlier one says
* how far from settled it is. Positive rail current charges vrail, and
* positive draw leaves vstore.
let t_end = time[length(time) - 1]
let n_last = length(time) - 1
let r5 = v(xdut.r5)
let late = time gt 0.5*t_end
let r5_hi = vecmax(r5 - 1e3*(1 - late))
let r5_lo = vecmin(r5 + 1e3*(1 - late))
let vmid = 0.5*(r5_hi + r5_lo)
let swing = (r5_hi - r5_lo) gt 0.2*v(hold)[n_last]
let r5_a = r5[0,n_last - 1]
let r5_b = r5[1,n_last]
let up = (r5_a lt vmid)*(r5_b ge vmid)
let count = mean(up)*length(up) + 0.5
let count = floor(count)
if (count ge 13)*(t_end gt tstop_c*0.999)*swing
  let na = count - 12
  let nb = count - 6
  let nc = count
  meas tran ta when v(xdut.r5)=$&vmid rise=$&na
  meas tran tb when v(xdut.r5)=$&vmid rise=$&nb
  meas tran tc when v(xdut.r5)=$&vmid rise=$&nc
  let q_rail = integ(i(Vrail))
  let q_store = integ(i(Vhold))
  let at_times = vector(3)
  let at_times[0] = ta
  let at_times[1] = tb
  let at_times[2] = tc
  let window_p = q_rail
  source $ROOT/tb/window_ends.sp
  let rail1 = 1e12*(at_p[1] - at_p[0])/(tb - ta)
  let rail2 = 1e12*(at_p[2] - at_p[1])/(tc - tb)
  let window_p = q_store
  source $ROOT/tb/window_ends.sp
  let draw1 = -1e9*(at_p[1] - at_p[0])/(tb - ta)
  let draw2 = -1e9*(at_p[2] - at_p[1])/(tc - tb)
  let freq = 1e-3*6/(tc - tb)
  let rail_step = rail2 - rail1
  let draw_step_pct = 100*(draw2 - draw1)/draw2
  echo "ring_khz = $&freq"
  echo "rail_pa = $&rail2"
  echo "rail_step_pa = $&rail_step"
  echo "draw_na = $&draw2"
  echo "draw_step_pct = $&draw_step_pct"
else
  echo "start multiplier bench: no ring swing, fewer than thirteen ring periods, or the run stopped early"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
