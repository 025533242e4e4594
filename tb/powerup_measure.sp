* ----------------------------------------------------------------------------
* powerup_measure.sp    clk_g edges while uvlo_ok holds the logic locked
* ----------------------------------------------------------------------------

.control
option method=gear reltol=1e-4
save v(vstore) v(xdut.uvlo_ok) v(xdut.clk_g)
tran 0.1n $&tstop_c 0 1n

* release; a failed meas keeps the preset -1
let t_release = -1
let last = length(time) - 1
let vhalf = 0.5*v(vstore)[last]
meas tran t_release when v(xdut.uvlo_ok)=$&vhalf rise=1

* clk_g rises while uvlo_ok is low, both read against half of vstore, so a
* clk_g that follows the ramping vstore counts no edge. Below 0.2 V on vstore
* no gate can switch, so those samples are left out.
if t_release gt 0
  let before = last - 1
  let high = v(xdut.clk_g) gt 0.5*v(vstore)
  let locked = (v(xdut.uvlo_ok) lt 0.5*v(vstore))*(v(vstore) gt 0.2)
  let locked_rises = ((high[1,$&last] - high[0,$&before]) gt 0.5)*locked[1,$&last]
  let clkg_locked_rises = mean(locked_rises)*length(locked_rises)
  let release_us = t_release*1e6
  echo "clkg_locked_rises = $&clkg_locked_rises"
  echo "release_us = $&release_us"
else
  echo "power-up bench: uvlo_ok never rose"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
