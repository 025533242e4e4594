* ----------------------------------------------------------------------------
* bank_measure.sp    capacitance, margins and off-arm Q from AC runs
* ----------------------------------------------------------------------------

.control
let omega = 2*3.14159265*frf_c

* ---------------------------------------------------------------- code 0
* Every arm off. An off arm's admittance is j omega Ca (1 - vdrain) for a
* 1 V drive, so its Q follows from the drain voltage alone.
* Sentinels first, because a let on a missing vector keeps the old value.
let c_code0 = -1
let q_code0 = -1
let q_arm0 = -1
let q_arm1 = -1
let q_arm2 = -1
let q_arm3 = -1
let q_arm4 = -1
let c_code31 = -1
ac lin 1 915e6 915e6
let c_code0 = imag(-i(Vrf))/omega
let q_code0 = imag(-i(Vrf))/real(-i(Vrf))
let q_arm0 = (1 - real(v(xbank.drain0)))/imag(v(xbank.drain0))
let q_arm1 = (1 - real(v(xbank.drain1)))/imag(v(xbank.drain1))
let q_arm2 = (1 - real(v(xbank.drain2)))/imag(v(xbank.drain2))
let q_arm3 = (1 - real(v(xbank.drain3)))/imag(v(xbank.drain3))
let q_arm4 = (1 - real(v(xbank.drain4)))/imag(v(xbank.drain4))
set c_code0 = "$&c_code0"
set q_code0 = "$&q_code0"
set q_off0 = "$&q_arm0"
set q_off1 = "$&q_arm1"
set q_off2 = "$&q_arm2"
set q_off3 = "$&q_arm3"
set q_off4 = "$&q_arm4"

* ---------------------------------------------------------------- code 31
alter Vcode4 dc = $&vdd_c
alter Vcode3 dc = $&vdd_c
alter Vcode2 dc = $&vdd_c
alter Vcode1 dc = $&vdd_c
alter Vcode0 dc = $&vdd_c
ac lin 1 915e6 915e6
let q_on = vector(5)
let q_on = q_on*0 - 1
let c_code31 = imag(-i(Vrf))/omega
let q_code31 = imag(-i(Vrf))/real(-i(Vrf))

* The same admittance holds for an on arm, whose drain sits at the
* switch's share of the drive.
let q_on[0] = (1 - real(v(xbank.drain0)))/imag(v(xbank.drain0))
let q_on[1] = (1 - real(v(xbank.drain1)))/imag(v(xbank.drain1))
let q_on[2] = (1 - real(v(xbank.drain2)))/imag(v(xbank.drain2))
let q_on[3] = (1 - real(v(xbank.drain3)))/imag(v(xbank.drain3))
let q_on[4] = (1 - real(v(xbank.drain4)))/imag(v(xbank.drain4))
let on_q_min = vecmin(q_on)

* ---------------------------------------------------------------- figures
* Each analysis opens a new plot, so code 0 comes back from strings. The
* range margin is the nearer of the coil's two extremes to the bank's ends.
let c_code0 = $c_code0
let q_code0 = $q_code0
let q_off = vector(5)
let q_off[0] = $q_off0
let q_off[1] = $q_off1
let q_off[2] = $q_off2
let q_off[3] = $q_off3
let q_off[4] = $q_off4
let lsb = (c_code31 - c_code0)/31
let c_node = 1/(omega*omega*lcoil_c)
let low_margin_lsb = (c_node - c_code0)/lsb
let high_margin_lsb = (c_code31 - c_node)/lsb
let coil_high_margin = (c_node/1.1 - c_code0)/lsb
let coil_low_margin = (c_code31 - c_node/0.9)/lsb
let margins = vector(2)
let margins[0] = coil_high_margin
let margins[1] = coil_low_margin
let range_margin_lsb = vecmin(margins)
let off_q_min = vecmin(q_off)
let q_on0 = q_on[0]
let q_on1 = q_on[1]
let q_on2 = q_on[2]
let q_on3 = q_on[3]
let q_on4 = q_on[4]
let c_code0_ff = c_code0*1e15
let c_code31_ff = c_code31*1e15
let lsb_ff = lsb*1e15
let c_node_ff = c_node*1e15
let tuned_code = (c_node - c_code0)/lsb
if (c_code0 gt 0) & (c_code31 gt c_code0) & (off_q_min gt 0) & (on_q_min gt 0)
  echo "c_code0_ff = $&c_code0_ff"
  echo "c_code31_ff = $&c_code31_ff"
  echo "lsb_ff = $&lsb_ff"
  echo "c_node_ff = $&c_node_ff"
  echo "tuned_code = $&tuned_code"
  echo "q_code0 = $&q_code0"
  echo "q_code31 = $&q_code31"
  echo "q_off0 = $q_off0"
  echo "q_off1 = $q_off1"
  echo "q_off2 = $q_off2"
  echo "q_off3 = $q_off3"
  echo "q_off4 = $q_off4"
  echo "off_q_min = $&off_q_min"
  echo "q_on0 = $&q_on0"
  echo "q_on1 = $&q_on1"
  echo "q_on2 = $&q_on2"
  echo "q_on3 = $&q_on3"
  echo "q_on4 = $&q_on4"
  echo "on_q_min = $&on_q_min"
  echo "low_margin_lsb = $&low_margin_lsb"
  echo "high_margin_lsb = $&high_margin_lsb"
  echo "range_margin_lsb = $&range_margin_lsb"
else
  echo "bank bench: a capacitance or an arm's Q was not measured"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
