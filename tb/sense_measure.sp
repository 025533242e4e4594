* ----------------------------------------------------------------------------
* sense_measure.sp    vsense level and drift over a search
* ----------------------------------------------------------------------------

.control
* The trapezoidal rule at a held 250 ps step read the level within 0.4% of
* Gear at 50 ps at every corner and the drift within 1 uV, at a quarter of
* the CPU. trtol=100 keeps the truncation error control from cutting the
* step: with the default trtol and a 100 ps limit the step varied and the
* drift read 0.05 mV against 0.001 mV.
option method=trap reltol=1e-4 trtol=100
save v(vsense)
tran 10p 11.11u 0 250p

* mean level over 100 RF cycles early and late in the 11 us with en high; a
* failed or missing measurement keeps the preset and prints nothing
let unset = -1e3
let vs_early = unset
let vs_late = unset
let t_last = time[length(time) - 1]
meas tran vs_early avg v(vsense) from=1u to=1.10929u
meas tran vs_late avg v(vsense) from=11u to=11.10929u
if (t_last ge 11.109e-6) & (vs_early gt unset) & (vs_late gt unset)
  let vsense_mv = vs_late*1e3
  let vsense_drift_mv = abs(vs_late - vs_early)*1e3
  echo "vsense_mv = $&vsense_mv"
  echo "vsense_drift_mv = $&vsense_drift_mv"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
