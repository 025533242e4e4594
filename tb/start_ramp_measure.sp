* ----------------------------------------------------------------------------
* start_ramp_measure.sp    trip edges, charge sharing and hand-back on a ramp
* ----------------------------------------------------------------------------

* The levels and times are the deck's: vstore at 0.27 V until 1450 ms and
* at 0.9 V from 1460 ms, and uvlo_ok rising at 1510 ms.

.control
save v(vrail) v(vstart) v(trip) v(uvlo_ok) v(xdut.idle)
tran 10u 1520m 0 20u

* ---------------------------------------------------------------- edge finding
* meas returns a time to seven digits, which is 1 us at 1.5 s and longer than
* these edges, and a time written into a meas line keeps only six. Edges and
* readings are interpolated on the segment between two time points instead,
* and a window's lowest or highest level is taken over its time points.
let points = length(time)
let segment = vector(points - 1)
let t_lo = time[0,points-2]
let t_hi = time[1,points-1]
define first_rise(s, level, t0, t1) vecmin(segment + 1e9*(1 - (s[0,points-2] lt level)*(s[1,points-1] ge level)*(t_hi gt t0)*(t_lo lt t1)))
define first_fall(s, level, t0, t1) vecmin(segment + 1e9*(1 - (s[0,points-2] gt level)*(s[1,points-1] le level)*(t_hi gt t0)*(t_lo lt t1)))
define crossing(s, level, j) time[j] + (level - s[j])*(time[j+1] - time[j])/(s[j+1] - s[j])
define segment_at(t) floor(mean(time le t)*points + 0.5) - 1
define value_at(s, t) s[segment_at(t)] + (s[segment_at(t)+1] - s[segment_at(t)])*(t - time[segment_at(t)])/(time[segment_at(t)+1] - time[segment_at(t)])
define window_min(s, t0, t1) vecmin(s + 1e3*((time lt t0) + (time gt t1)))
define window_max(s, t0, t1) vecmax(s - 1e3*((time lt t0) + (time gt t1)))

let rail = v(vrail)
let start = v(vstart)
let trip_out = v(trip)
let uvlo = v(uvlo_ok)
let t_end = time[points-1]
if t_end < 1.519
  echo "run stopped at $&t_end s"
end

* Sentinels first, because a search that finds nothing leaves the old value.
let t_trip = -1
let t_clear = -1
let t_armed = -1
let t_release = -1
let t_start_10 = -1
let t_start_90 = -1
let t_trip_10 = -1
let t_trip_90 = -1
let t_stop_90 = -1
let t_stop_10 = -1
let t_low_90 = -1
let t_low_10 = -1
let t_back_90 = -1
let t_back_10 = -1

* ---------------------------------------------------------------- edges
* A state is read from idle against half the rail. The first 1 ms is left
* out, while the operating point settles.
let state = v(xdut.idle) - 0.5*rail
let j = first_fall(state, 0, 1m, 1450m)
if j < points
  let t_trip = crossing(state, 0, j)
end

* ---------------------------------------------------------------- trip
* vstart goes from vstore to the rail, and trip from vss to vstore. The
* store's drop is read over the 5 us after vstart starts to rise, from the
* edge. The detector's rising draw pulls the rail down through the source
* before idle crosses half of it, so the edge is the rail's peak in the
* 1 ms before, the level that the rail must reach to trip.
if t_trip > 0
  let from_trip = t_trip - 1m
  let to_trip = t_trip + 1m
  let upper_v = window_max(rail, from_trip, t_trip)
  let start_10 = 0.27 + 0.1*(upper_v - 0.27)
  let start_90 = 0.27 + 0.9*(upper_v - 0.27)
  let j = first_rise(start, start_10, from_trip, to_trip)
  if j < points
    let t_start_10 = crossing(start, start_10, j)
  end
  let j = first_rise(start, start_90, from_trip, to_trip)
  if j < points
    let t_start_90 = crossing(start, start_90, j)
  end
  let j = first_rise(trip_out, 0.027, from_trip, to_trip)
  if j < points
    let t_trip_10 = crossing(trip_out, 0.027, j)
  end
  let j = first_rise(trip_out, 0.243, from_trip, to_trip)
  if j < points
    let t_trip_90 = crossing(trip_out, 0.243, j)
  end
  if t_start_10 > 0
    let share_end = t_start_10 + 5u
    let rail_min = window_min(rail, t_start_10, share_end)
    if (t_start_90 >= t_start_10) & (t_trip_10 > 0) & (t_trip_90 >= t_trip_10) & (rail_min < 100)
      let start_rise_ns = (t_start_90 - t_start_10)*1e9
      let start_delay_ns = (t_start_10 - t_trip)*1e9
      let trip_rise_ns = (t_trip_90 - t_trip_10)*1e9
      let share_drop_mv = (upper_v - rail_min)*1e3
      echo "upper_v = $&upper_v"
      echo "start_rise_ns = $&start_rise_ns"
      echo "start_delay_ns = $&start_delay_ns"
      echo "trip_rise_ns = $&trip_rise_ns"
      echo "share_drop_mv = $&share_drop_mv"
      echo "rail_after_share_v = $&rail_min"
    end
  end

* ---------------------------------------------------------------- clear
* The lower edge is likewise the rail's lowest level in the 1 ms before the
* clear.
  let j = first_rise(state, 0, t_trip, 1450m)
  if j < points
    let t_clear = crossing(state, 0, j)
  end
  if t_clear > t_trip
    let from_clear = t_clear - 1m
    let to_clear = t_clear + 1m
    let lower_v = window_min(rail, from_clear, t_clear)
    let stop_90 = 0.27 + 0.9*(lower_v - 0.27)
    let stop_10 = 0.27 + 0.1*(lower_v - 0.27)
    let j = first_fall(start, stop_90, from_clear, to_clear)
    if j < points
      let t_stop_90 = crossing(start, stop_90, j)
    end
    let j = first_fall(start, stop_10, from_clear, to_clear)
    if j < points
      let t_stop_10 = crossing(start, stop_10, j)
    end
    let j = first_fall(trip_out, 0.243, from_clear, to_clear)
    if j < points
      let t_low_90 = crossing(trip_out, 0.243, j)
    end
    let j = first_fall(trip_out, 0.027, from_clear, to_clear)
    if j < points
      let t_low_10 = crossing(trip_out, 0.027, j)
    end
    if (t_stop_90 > 0) & (t_stop_10 >= t_stop_90) & (t_low_90 > 0) & (t_low_10 >= t_low_90)
      let start_fall_ns = (t_stop_10 - t_stop_90)*1e9
      let trip_fall_ns = (t_low_10 - t_low_90)*1e9
      echo "lower_v = $&lower_v"
      echo "start_fall_ns = $&start_fall_ns"
      echo "trip_fall_ns = $&trip_fall_ns"
    end
  else
    let rail_at_turn = value_at(rail, 1450m)
    echo "no clear on the way down to $&rail_at_turn V"
  end
end

* ---------------------------------------------------------------- release
* vstart hands back from the rail at 1.3 V to vstore at 0.9 V. uvlo_ok's
* edge couples several millivolts into the rail, so the rail is read 1 us
* before the release.
let j = first_fall(state, 0, 1451m, t_end)
if j < points
  let t_armed = crossing(state, 0, j)
end
let j = first_rise(uvlo, 0.45, 0, t_end)
if j < points
  let t_release = crossing(uvlo, 0.45, j)
end
if (t_armed > 0) & (t_release > t_armed) & (t_end >= 1.519)
  let before_release = t_release - 1u
  let rail_at_release = value_at(rail, before_release)
  let back_90 = 0.9 + 0.9*(rail_at_release - 0.9)
  let back_10 = 0.9 + 0.1*(rail_at_release - 0.9)
  let j = first_fall(start, back_90, t_release, t_end)
  if j < points
    let t_back_90 = crossing(start, back_90, j)
  end
  let j = first_fall(start, back_10, t_release, t_end)
  if j < points
    let t_back_10 = crossing(start, back_10, j)
  end
  let back_end = t_release + 5u
  let back_min = window_min(rail, t_release, back_end)
  let start_after = value_at(start, 1519m)
  let trip_after = value_at(trip_out, 1519m)
  if (t_back_90 > 0) & (t_back_10 >= t_back_90) & (back_min < 100)
    let handback_ns = (t_back_10 - t_release)*1e9
    let handback_fall_ns = (t_back_10 - t_back_90)*1e9
    let release_dip_mv = (rail_at_release - back_min)*1e3
    let start_after_mv = (start_after - 0.9)*1e3
    echo "handback_ns = $&handback_ns"
    echo "handback_fall_ns = $&handback_fall_ns"
    echo "release_dip_mv = $&release_dip_mv"
    echo "start_after_mv = $&start_after_mv"
    echo "trip_after_v = $&trip_after"
  end
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
