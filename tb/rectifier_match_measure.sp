* ----------------------------------------------------------------------------
* rectifier_match_measure.sp    shunt capacitor search and delivered current
* ----------------------------------------------------------------------------

* The deck defines ctune, frf_c and the load Vload. A failed meas keeps its
* old value, so every one is preset to an impossible -1 kA and checked.
* Every vector that lives across runs is made before the first one, in the
* constants plot, because each tran opens a plot of its own. The runs
* start from an operating point, not uic, because the deck's .ic levels
* reach the MIM capacitors' inner plates only through it.

* A reset starts each run of the search and drops options set by the
* control language's option command, so they are set here. At the tuned
* shunt at tt, the trapezoidal rule at a 30 ps step reads 0.4% above a
* 10 ps run, and Gear at 20 ps 1.6% below it, because Gear damps the match.
.option method=trap reltol=1e-4

.control
save i(Vload)

* ---------------------------------------------------------------- search settings
let period        = 1/frf_c
let window        = 200*period
let settle        = 0.2u
let coarse_window = 50*period
let coarse_settle = 0.05u
let coarse_step   = 10f
let coarse_count  = 16
let fine_span     = 10f
let fine_runs     = 7
let golden        = 0.618034

* ---------------------------------------------------------------- presets
let valid        = 1
let c            = 0
let t_end        = 0
let t_half       = 0
let iload        = -1e3
let ifirst       = -1e3
let isecond      = -1e3
let low          = 0
let high         = 0
let x1           = 0
let x2           = 0
let f1           = -1e3
let f2           = -1e3
let pending      = 1
let best_current = -1e3
let best_first   = -1e3
let best_second  = -1e3
let best_c       = -1
let run          = 0
let k            = 0
let best_k       = -1
let best_coarse  = -1e3

* ---------------------------------------------------------------- coarse scan
* Short runs from 10 fF to 160 fF pick the neighbourhood of the peak.
while k lt coarse_count
  let c = coarse_step*(k + 1)
  alterparam ctune = $&c
  reset
  let t_end = coarse_settle + coarse_window
  tran 10p $&t_end 0 30p
  let iload = -1e3
  meas tran iload avg i(Vload) from=$&coarse_settle to=$&t_end
  if iload lt -1
    let valid = 0
  end
  if iload gt best_coarse
    let best_coarse = iload
    let best_k = k
  end
  let k = k + 1
end

* A peak on the edge of the scan was not found inside it.
if (best_k lt 1) | (best_k gt coarse_count - 2)
  echo "rectifier_match: no peak inside the scan, best at the edge"
  let valid = 0
end

* ---------------------------------------------------------------- golden-section refinement
* Full-length runs around the best coarse value; each run adds one point.
let low = coarse_step*(best_k + 1) - fine_span
let high = coarse_step*(best_k + 1) + fine_span
let x1 = high - golden*(high - low)
let x2 = low + golden*(high - low)
while (run lt fine_runs) & (valid gt 0)
  if pending eq 1
    let c = x1
  else
    let c = x2
  end
  alterparam ctune = $&c
  reset
  let t_end = settle + window
  let t_half = settle + window/2
  tran 10p $&t_end 0 30p
  let iload = -1e3
  let ifirst = -1e3
  let isecond = -1e3
  meas tran iload avg i(Vload) from=$&settle to=$&t_end
  meas tran ifirst avg i(Vload) from=$&settle to=$&t_half
  meas tran isecond avg i(Vload) from=$&t_half to=$&t_end
  if (iload lt -1) | (ifirst lt -1) | (isecond lt -1)
    let valid = 0
  end
  if pending eq 1
    let f1 = iload
  else
    let f2 = iload
  end
  if iload gt best_current
    let best_current = iload
    let best_first = ifirst
    let best_second = isecond
    let best_c = c
  end

* both inner points known from the second run on
  if run eq 0
    let pending = 2
  else
    if f1 gt f2
      let high = x2
      let x2 = x1
      let f2 = f1
      let x1 = high - golden*(high - low)
      let pending = 1
    else
      let low = x1
      let x1 = x2
      let f1 = f2
      let x2 = low + golden*(high - low)
      let pending = 2
    end
  end
  let run = run + 1
end

* ---------------------------------------------------------------- result
* The best run must have settled, the two halves of its window agreeing
* within 0.5% (or 1 nA).
if valid gt 0
  if abs(best_second - best_first) gt 0.005*abs(best_current) + 1n
    echo "rectifier_match: the best run has not settled"
    let valid = 0
  end
end

if valid gt 0
  let iout_ua = best_current*1e6
  let c_tune_ff = best_c*1e15
  echo "iout_ua = $&iout_ua"
  echo "c_tune_ff = $&c_tune_ff"
else
  echo "rectifier_match: no figure"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
