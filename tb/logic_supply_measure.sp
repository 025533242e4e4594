* ----------------------------------------------------------------------------
* logic_supply_measure.sp    locked draw of the logic supply switch
* ----------------------------------------------------------------------------

* The draw from vstore at three equal steps, the last at the run's end. It
* counts only if the last two differ by less than 1% of the last, and only if
* vlogic, rst_n and every held line sit at their locked levels: vlogic and
* rst_n within 10 mV of vss, run_h and the start code's high lines (code3_h
* and code2_h) within 10 mV of vstore and every other held line within
* 10 mV of vss.
.control
option method=gear reltol=1e-4
save i(Vstore) v(vstore) v(vlogic) v(rst_n) v(run_h) v(trim4_h) v(trim3_h) v(trim2_h) v(trim1_h) v(trim0_h) v(trim_n4_h) v(trim_n3_h) v(trim_n2_h) v(trim_n1_h) v(trim_n0_h) v(strobe_h) v(track_h) v(sense_en_h)
+ v(code4_h) v(code3_h) v(code2_h) v(code1_h) v(code0_h)
tran 10n $&tstop_c
let last = length(time) - 1
let t_end = time[last]
let t2 = t_end*0.8
let i2 = 0
meas tran i2 find i(Vstore) at=$&t2
let i3 = i(Vstore)[last]
let vs = v(vstore)[last]

* the largest error of a held level, and the rail's and rst_n's levels
let low_err = abs(v(trim4_h)[last])
let low_err = max(low_err, abs(v(trim3_h)[last]))
let low_err = max(low_err, abs(v(trim2_h)[last]))
let low_err = max(low_err, abs(v(trim1_h)[last]))
let low_err = max(low_err, abs(v(trim0_h)[last]))
let low_err = max(low_err, abs(v(trim_n4_h)[last]))
let low_err = max(low_err, abs(v(trim_n3_h)[last]))
let low_err = max(low_err, abs(v(trim_n2_h)[last]))
let low_err = max(low_err, abs(v(trim_n1_h)[last]))
let low_err = max(low_err, abs(v(trim_n0_h)[last]))
let low_err = max(low_err, abs(v(strobe_h)[last]))
let low_err = max(low_err, abs(v(track_h)[last]))
let low_err = max(low_err, abs(v(sense_en_h)[last]))
let low_err = max(low_err, abs(v(code4_h)[last]))
let low_err = max(low_err, abs(v(code1_h)[last]))
let low_err = max(low_err, abs(v(code0_h)[last]))
let high_err = abs(vs - v(run_h)[last])
let high_err = max(high_err, abs(vs - v(code3_h)[last]))
let high_err = max(high_err, abs(vs - v(code2_h)[last]))
let held_err_mv = max(low_err, high_err)*1e3
let vlogic_mv = v(vlogic)[last]*1e3
let rst_mv = v(rst_n)[last]*1e3
echo "held_error_mv = $&held_err_mv"
echo "vlogic_mv = $&vlogic_mv"
echo "rst_n_mv = $&rst_mv"

let steady = 0
if abs(i3) gt 0
  let drift_pct = 100*(i3 - i2)/i3
  let steady = abs(drift_pct) lt 1
  echo "drift_pct = $&drift_pct"
end
let locked = (held_err_mv lt 10)*(vlogic_mv lt 10)*(rst_mv lt 10)
if steady & locked
  let locked_na = -i3*1e9
  echo "locked_na = $&locked_na"
else
  echo "logic supply bench: the draw is not steady, or the switch is not in its locked state"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
