* ----------------------------------------------------------------------------
* idle_measure.sp    storage draw from 2 to 4 us after the freeze
* ----------------------------------------------------------------------------

.control
option method=gear reltol=1e-4
save i(Vstore) v(vstore) v(xdut.uvlo_ok) v(xdut.run) v(xdut.clk_g)
* The run stops 4 us after the freeze, or at tstop when no freeze comes.
stop when time > 0.5u
tran 0.1n $&tstop_c 0 1n
delete all
stop when v(xdut.run) < 0.5
resume
let t_end = time[length(time) - 1] + 4.05u
delete all
stop when time > $&t_end
resume
let t_end = time[length(time) - 1]

* freeze; a failed meas keeps the preset -1
let t_freeze = -1
meas tran t_freeze when v(xdut.run)=0.5 fall=1
let t_from = t_freeze + 2u
let t_to = t_freeze + 4u

* The average starts 2 us after the freeze, so the freeze's own switching
* charge is not counted as standing current.
if (t_freeze gt 0) & (t_end gt t_to)
  meas tran isupply avg i(Vstore) from=$&t_from to=$&t_to
  let istore_na = -isupply*1e9
  let freeze_us = t_freeze*1e6
  echo "istore_na = $&istore_na"

* clk_g rises while uvlo_ok is low, both read against half of vstore, so a
* clk_g that follows the ramping vstore counts no edge. Below 0.2 V on vstore
* no gate can switch, so those samples are left out.
  let last = length(time) - 1
  let before = last - 1
  let high = v(xdut.clk_g) gt 0.5*v(vstore)
  let locked = (v(xdut.uvlo_ok) lt 0.5*v(vstore))*(v(vstore) gt 0.2)
  let locked_rises = ((high[1,$&last] - high[0,$&before]) gt 0.5)*locked[1,$&last]
  let clkg_locked_rises = mean(locked_rises)*length(locked_rises)
  echo "clkg_locked_rises = $&clkg_locked_rises"
  echo "freeze_us = $&freeze_us"
else
  echo "idle bench: no freeze, or a freeze too late for the average"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
