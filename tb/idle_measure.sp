* ----------------------------------------------------------------------------
* idle_measure.sp    storage draw of the frozen front end
* ----------------------------------------------------------------------------

* The initial conditions hold the logic's nodes at the operating point and
* free them from the first step, so the nodes that they held settle for a few
* microseconds. Samples at three equal steps give the settled draw and how
* far the last one is from it. The draw counts only once the logic reads frozen at
* its expected code and trim with uvlo_ok released.
* Plain Newton settles the operating point in 1000 iterations, and in less
* than a third of the time that gmin stepping takes after its default 100.
.options klu
.control
option method=gear reltol=1e-4 itl1=1000
save i(Vstore) i(Vlogic) v(code4) v(code3) v(code2) v(code1) v(code0) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(run) v(uvlo_ok) v(clk_g)
tran 500n $&tstop_c
let half = vdd_c/2
let last = length(time) - 1
let code = (v(code4)[last] gt half)*16 + (v(code3)[last] gt half)*8 + (v(code2)[last] gt half)*4 + (v(code1)[last] gt half)*2 + (v(code0)[last] gt half)
let trim = (v(trim4)[last] gt half)*16 + (v(trim3)[last] gt half)*8 + (v(trim2)[last] gt half)*4 + (v(trim1)[last] gt half)*2 + (v(trim0)[last] gt half)
let frozen = (v(run)[last] lt half)*(v(uvlo_ok)[last] gt half)*(v(clk_g)[last] gt half)
echo "frozen_code = $&code"
echo "frozen_trim = $&trim"

* samples at three equal steps, the last at the run's end
let t_end = time[last]
let span = t_end/5
let t1 = t_end - 2*span
let t2 = t_end - span
meas tran i1 find i(Vstore) at=$&t1
meas tran i2 find i(Vstore) at=$&t2
let i3 = i(Vstore)[last]
let ilogic = i(Vlogic)[last]
* Equal steps of an exponential shrink by a constant ratio below one. A
* drift that does not shrink so fits no settling curve, and gives no figure.
let d2 = i2 - i1
let d3 = i3 - i2
let settled = i3
let settling = 1
if abs(d2) gt 0
  let ratio = d3/d2
  let settling = (ratio ge 0)*(ratio lt 0.95)
  if settling
    let settled = i3 + d3*d3/(d2 - d3)
  end
else
  let settling = abs(d3) eq 0
end
let settle_pct = 100*(settled - i3)/i3
if settling eq 0
  echo "idle bench: the draw drifts by $&d2 A and then $&d3 A, which fits no settling curve"
end
if frozen & settling & (code eq frozen_code_c) & (trim eq frozen_trim_c)
  let istore_na = -i3*1e9
  let logic_na = ilogic*1e9
  echo "istore_na = $&istore_na"
  echo "logic_na = $&logic_na"
  echo "settle_pct = $&settle_pct"
else
  echo "idle bench: the front end did not settle frozen at code $&frozen_code_c, trim $&frozen_trim_c"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
