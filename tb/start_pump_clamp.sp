zarect start pump bench, net current into a held rail at the clamp's level

* ----------------------------------------------------------------------------
* start_pump_clamp.sp    pump less clamp at vrail vtest, strong rf
* ----------------------------------------------------------------------------

* A negative net current at vtest means that the clamp holds vrail below
* it. vpeak is the rf peak that the front end shows at -10 dBm with vstore
* at vhold (startup bench), driven here through 50 ohm. At slow_cold the
* operating point falls back to a transient one and the clamp's gate, which
* charges on picoamperes, keeps that level for the whole run, so vgate
* starts it at its level from a DC run of the clamp at vtest.

.param vpeak=0.5 vhold=0.9 vtest=1.65 vgate=0.4 tstop=600n
.csparam tstop_c={tstop}

* ---------------------------------------------------------------- drive and rails
Vsrc    src     0        sin(0 {vpeak} 915e6)
Rsrc    src     rf       50
Vstore  vstore  0        {vhold}
Vrail   vrail   0        {vtest}

* ---------------------------------------------------------------- device
Xpump   rf vstore vrail 0   zarect_start_pump
.ic v(xpump.v1)={vhold + 0.25*(vtest - vhold)}
+   v(xpump.v2)={vhold + 0.5*(vtest - vhold)}
+   v(xpump.v3)={vhold + 0.75*(vtest - vhold)} v(xpump.cg)={vgate}

.control
option num_threads=1 method=gear reltol=1e-5
save i(Vrail) v(xpump.cg)
tran 5p $&tstop_c 0 5p
let trf = 1/915e6
let t_end = time[length(time) - 1]
if t_end gt tstop_c*0.999
  let to1 = tstop_c/3
  let to2 = 2*tstop_c/3
  let to3 = tstop_c
  let from1 = to1 - 100*trf
  let from2 = to2 - 100*trf
  let from3 = to3 - 100*trf
  * a failed meas keeps the preset, which no current here reaches
  let w1 = 1
  let w2 = 1
  let w3 = 1
  let gate_v = -1
  meas tran w1 avg i(Vrail) from=$&from1 to=$&to1
  meas tran w2 avg i(Vrail) from=$&from2 to=$&to2
  meas tran w3 avg i(Vrail) from=$&from3 to=$&to3
  meas tran gate_v avg v(xpump.cg) from=$&from3 to=$&to3
  if (abs(w1) lt 0.5) & (abs(w2) lt 0.5) & (abs(w3) lt 0.5) & (gate_v gt -0.5)
    let w1 = 1e9*w1
    let w2 = 1e9*w2
    let w3 = 1e9*w3
    echo "windows_na = $&w1 $&w2 $&w3"
    echo "net_na = $&w3"
    echo "clamp_gate_v = $&gate_v"
  else
    echo "clamp bench: a window or the clamp's gate was not measured"
  end
else
  echo "clamp bench: the run stopped early"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc

.end
