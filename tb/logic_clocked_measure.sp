* ----------------------------------------------------------------------------
* logic_clocked_measure.sp    mean logic current from release to freeze
* ----------------------------------------------------------------------------

.control
* The trapezoidal rule at trtol 1, reltol 1e-4 and a 1 ns step limit. Every
* looser setting tried stopped on "timestep too small" at a clock edge at
* one corner or another.
option method=trap reltol=$&reltol_c trtol=1
save i(Vlogic) v(uvlo_ok) v(run) v(clk_g)
let half = vctl_c/2
tran 5n 5u 0 $&tmax_c
let t_release = -1
let t_freeze = -1
meas tran t_release when v(uvlo_ok)=$&half rise=1
meas tran t_freeze when v(run)=$&half fall=1
if (t_release gt 0) & (t_freeze gt t_release)
  meas tran ilogic avg i(Vlogic) from=$&t_release to=$&t_freeze

* clk_g rises from the release to the freeze, read against half of vctl
  let last = length(time) - 1
  let before = last - 1
  let high = v(clk_g) gt half
  let inside = (time gt t_release)*(time lt t_freeze)
  let rises = ((high[1,$&last] - high[0,$&before]) gt 0.5)*inside[1,$&last]
  let clocks = mean(rises)*length(rises)
  let clocked_ua = -ilogic*1e6
  let cal_us = (t_freeze - t_release)*1e6
  let clock_pc = -ilogic*(t_freeze - t_release)/clocks*1e12
  echo "clocked_ua = $&clocked_ua"
  echo "clock_pc = $&clock_pc"
  echo "clocks = $&clocks"
  echo "cal_us = $&cal_us"
else
  echo "logic clocked bench: no release, or no freeze within the run"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
