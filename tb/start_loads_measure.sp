* ----------------------------------------------------------------------------
* start_loads_measure.sp    DC loads on vrail and the trip edges, both sweeps
* ----------------------------------------------------------------------------

* vrail is swept up to 1.3 V, which follows the untripped state to the upper
* edge, then down, which follows the tripped state to the lower edge. The
* sweep runs past 1.0 V because the upper edge is near 1.1 V at fast_hot.
* Every point is an operating point continued from the last one.
* A point counts only if it converged into a clean state, so a transient
* fallback that left the chain at mid level is reported and never read.
* Single points fail now and then and the next one converges again, so a
* table row is the first converged point within 5 mV of its level, and a row
* with none fails the bench. Below vstore the rail is fed from vstore
* through the well selector, so a negative draw there is real.

.control
let vhold = vhold_c

* ---------------------------------------------------------------- both sweeps
* Sentinels first, because a failed meas or loop leaves the old value.
let upper_v = -1
let lower_v = -1
let load_at_upper = -1
let load_max = -1
let loads_read = 0
let tripped_at_upper = -1
let start_at_upper = -1
let tripped_at_lower = -1
let untripped_at_lower = -1
let bad_points = 0
let rows = 0
let signals_read = 1
let sweeps_clean = 1

foreach dir 1 2
  if $dir = 1
    dc vrail 0.25 1.3 0.0025
  else
    dc vrail 1.35 0.25 -0.0025
  end

  * A signal that is not there keeps its preset of one point, which stops
  * the sweep's reading.
  let total = 0
  let arms = 0
  let idle = 0
  let start = 0
  let trip_level = 0
  let rail = v(vrail)
  let total = -i(vrail)
  let arms = i(vload)
  let idle = v(xdut.idle)
  let start = v(vstart)
  let trip_level = v(trip)
  let points = length(rail)
  let lengths = length(total) + length(arms) + length(idle) + length(start) + length(trip_level)
  if lengths <> 5*points
    let signals_read = 0
    let points = 0
    echo "start loads bench: a signal of sweep $dir was not read"
  end

  let last_row = -1
  let first_state = -1
  let last_state = -1
  let changes = 0
  let k = 0
  echo "table sweep $dir (1 up, 2 down), vstore $&vhold V: vrail V, state (1 tripped), from vrail pA, arms pA, switch alone pA"
  while k < points
    let level = rail[k]
    let state = -1
    if idle[k] > 0.9*level
      if abs(start[k] - vhold) < 0.02
        if abs(trip_level[k]) < 0.02
          let state = 0
        end
      end
    end
    if idle[k] < 0.1*level
      if abs(start[k] - level) < 0.02
        if abs(trip_level[k] - vhold) < 0.02
          let state = 1
        end
      end
    end
    if total[k] > 1e-7
      let state = -1
    end
    if total[k] < -1e-7
      let state = -1
    end
    if state < 0
      if level > 0.2925
        if level < 1.3025
          let bad_points = bad_points + 1
          echo "table unconverged point at vrail $&level V, sweep $dir"
        end
      end
    else
      if first_state < 0
        let first_state = state
      end
      if last_state >= 0
        if state <> last_state
          let changes = changes + 1
        end
      end
      let last_state = state
      let total_pa = total[k]*1e12
      let arms_pa = arms[k]*1e12
      let switch_pa = total_pa
      if state = 1
        let switch_pa = total_pa - arms_pa
      end
      let row = floor(level*20 + 0.5)
      if abs(level - row/20) < 0.0051
        if row >= 6
          if row <= 26
            if row <> last_row
              let last_row = row
              let rows = rows + 1
              echo "table $&level $&state $&total_pa $&arms_pa $&switch_pa"
            end
          end
        end
      end
      if $dir = 1
        if state = 0
          if level > 0.295
            let load_at_upper = total_pa
            if loads_read = 0
              let load_max = total_pa
            end
            if total_pa > load_max
              let load_max = total_pa
            end
            let loads_read = 1
          end
        end
        if state = 1
          if upper_v < 0
            let upper_v = level
            let tripped_at_upper = total_pa
            let start_at_upper = arms_pa
          end
        end
      else
        if state = 1
          let tripped_at_lower = total_pa
        end
        if state = 0
          if lower_v < 0
            let lower_v = level
            let untripped_at_lower = total_pa
          end
        end
      end
    end
    let k = k + 1
  end

  * A sweep that starts in the wrong state or changes state twice has no
  * edge to read, because a clean point in the other state can follow a
  * failed one.
  let clean = 1
  if first_state <> $dir - 1
    let clean = 0
  end
  if changes <> 1
    let clean = 0
  end
  if signals_read
    if clean = 0
      let sweeps_clean = 0
      echo "start loads bench: sweep $dir starts in state $&first_state and changes $&changes times"
    end
  end
end

* ---------------------------------------------------------------- figures
* The edges are the first point past each fold, in 2.5 mV steps. Both
* sweeps must fill all 21 rows from 0.30 V to 1.30 V.
if signals_read
  echo "unconverged_points = $&bad_points"
end
if rows = 42
  if sweeps_clean
    if loads_read
      if upper_v > 0
        if lower_v > 0
          echo "upper_dc_v = $&upper_v"
          echo "lower_dc_v = $&lower_v"
          echo "load_pa_at_upper = $&load_at_upper"
          echo "load_pa_max = $&load_max"
          echo "tripped_pa_at_upper = $&tripped_at_upper"
          echo "arms_pa_at_upper = $&start_at_upper"
          echo "tripped_pa_at_lower = $&tripped_at_lower"
          echo "untripped_pa_at_lower = $&untripped_at_lower"
        end
      end
    end
  end
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
