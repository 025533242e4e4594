* ----------------------------------------------------------------------------
* start_rail_measure.sp    time to the trip, charge share and the final rail
* ----------------------------------------------------------------------------

.control
save v(vrail) v(vstart) v(trip) v(hold) v(xdut.idle) i(Vhold)
tran 20n $&tstop_c 0 1u

* The trip is the first fall of the detector's idle through half the rail
* after the first 2 us, in which the operating point settles and uvlo_ok
* falls, with the rail above 0.4 V, below which idle and half the rail
* are both near vss. The share is
* the rail's lowest level in the 50 us after it, against its level at the
* trip, the highest level is taken over the whole run after the trip, and
* the end levels are read at the last time point. The draw is the mean
* current from vstore over the second half of the run, from its charge. A
* run that stops early or never trips prints no figure.
let points = length(time)
let rail = v(vrail)
let state = v(xdut.idle) - 0.5*rail
let t_end = time[points - 1]
let fell = (state[0,points-2] gt 0)*(state[1,points-1] le 0)*(time[1,points-1] gt 2u)*(rail[1,points-1] gt 0.4)
let n_fell = floor(mean(fell)*(points - 1) + 0.5)
if (n_fell ge 1)*(t_end gt tstop_c*0.999)
  let segment = vector(points - 1)
  let j = vecmin(segment + 1e9*(1 - fell))
  let t_trip = time[j] + (0 - state[j])*(time[j+1] - time[j])/(state[j+1] - state[j])
  let rail_trip = rail[j] + (rail[j+1] - rail[j])*(t_trip - time[j])/(time[j+1] - time[j])
  let after = (time ge t_trip)*(time le t_trip + 50u)
  let rail_low = vecmin(rail + 1e3*(1 - after))
  let trip_ms = 1e3*t_trip
  let share_mv = 1e3*(rail_trip - rail_low)
  let rail_max = vecmax(rail - 1e3*(time lt t_trip))
  let rail_end = rail[points - 1]
  let q_store = integ(i(Vhold))
  let at_times = vector(2)
  let at_times[0] = 0.5*t_end
  let at_times[1] = t_end
  let window_p = q_store
  source $ROOT/tb/window_ends.sp
  let draw = -1e9*(at_p[1] - at_p[0])/(0.5*t_end)
  let start_end = v(vstart)[points - 1]
  let trip_end = v(trip)[points - 1]
  echo "trip_ms = $&trip_ms"
  echo "rail_at_trip_v = $&rail_trip"
  echo "share_drop_mv = $&share_mv"
  echo "rail_low_v = $&rail_low"
  echo "rail_max_v = $&rail_max"
  echo "draw_na = $&draw"
  echo "rail_end_v = $&rail_end"
  echo "start_end_v = $&start_end"
  echo "trip_end_v = $&trip_end"
else
  echo "start rail bench: no trip, or the run stopped early"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
