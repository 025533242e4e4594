zarect system settled record, the system bench run on past its window

* ----------------------------------------------------------------------------
* system_settled.sp    system bench with two more windows after its own
* ----------------------------------------------------------------------------

* The circuit repeats tb/system.sp line for line, and the datasheet tests
* hold the two equal. After the system bench's measurement the run goes on
* by two spacings of 0.45 us, more than the delivered current's time
* constant after the freeze, and the three windows, the bench's own first,
* give its settled value (make system-settled, tools/settle.tcl).

.include cells/zarect_top.sp
.include tb/bench_bias.sp
.include build/logic/zarect_search_leak.sp

* KLU factors the matrix in half the time of the default solver and gives
* the same steps; the bench runs no .noise, which KLU breaks.
.options klu

.param coil=1.0 pav_dbm=-18
.param frf=915e6
.param vpeak={sqrt(8*50*1e-3*pwr(10, pav_dbm/10))}
.include tb/coil.sp
.param lcoil={lnom*coil}
.param rcoil={2*3.14159265*frf*lcoil/30}
.param tstop=13u tmax=40p window={2*100.3n}
.csparam tstop_c={tstop}
.csparam tmax_c={tmax}
.csparam window_c={window}
.csparam frf_c={frf}
.csparam vdd_c={vdd}
.csparam pav_dbm_c={pav_dbm}

* ---------------------------------------------------------------- antenna, coil and pad
* Cpad is the stated 60 fF of bond pad, bond and board terminal on rf.
Vant    ant      0        sin(0 {vpeak} {frf})
Rant    ant      coil_in  50
Lcoil   coil_in  coil_mid {lcoil}
Rcoil   coil_mid rf       {rcoil}
Cpad    rf       0        60f

* ---------------------------------------------------------------- storage node
* The load ramps vstore from 0.75 V through the release at 1 V/us, the rate of
* a 1 us start from zero, then holds it at vdd. Power-up from zero is the
* uvlo bench's. 0.75 V lies below every sample's fall threshold, so the
* operating point starts locked out, and it saves most of a microsecond of RF.
Vload   load     0        pwl(0 0.75 0.25u {vdd})
Rload   load     vstore   10

* ---------------------------------------------------------------- bench clock, reference, bias
* The 100.3 ns period is not locked to the 1.093 ns carrier, so the hold and
* strobe edges fall at different RF phases.
Vclk    clk_src  0        pulse(0 1.0 50n 2n 2n 48.15n 100.3n)
Rclk    clk_src  clk      1k
Vref    vref_src 0        0.5
Rref    vref_src vref     10k
Xbias   vstore   ibias    0   bench_bias

* ---------------------------------------------------------------- device
Xdut    rf  vstore  0  clk  vref  ibias  zarect_top
.ic v(xdut.xcore.xrect.v1)=0.25 v(xdut.xcore.xrect.v2)=0.5

* ---------------------------------------------------------------- measurement
.include tb/system_measure.sp

* ---------------------------------------------------------------- two more windows
* ngspice runs this block after the measurement's, and resumes the same
* transient from where that block stopped it, once its stop is deleted.
* Window k ends k spacings after the bench's own window, k from 0 to 2, and
* is read as the bench reads its own: two bench clock periods of the current
* averaged over one RF cycle, from the charge's integral interpolated at the
* ends. Window 0 is the bench's delivered current.
.control
let spacing = 0.45u
let w0_to = t_end
let w2_to = w0_to + 2*spacing
delete all
stop when time > $&w2_to
resume
let t_last = time[length(time) - 1]
if t_last gt w2_to - 1n
  let qload = integ(i(Vload))
  let window_p = integ(qload)
  let windows = vector(3)*0 - 1e9
  let j = 0
  while j lt 3
    let to = w0_to + j*spacing
    let at_times = vector(4)
    let at_times[0] = to - avg_window - trf
    let at_times[1] = to - avg_window
    let at_times[2] = to - trf
    let at_times[3] = to
    source $ROOT/tb/window_ends.sp
    if (abs(at_p[0]) lt 0.5) & (abs(at_p[1]) lt 0.5) & (abs(at_p[2]) lt 0.5) & (abs(at_p[3]) lt 0.5)
      let windows[j] = 1e6*((at_p[3] - at_p[2]) - (at_p[1] - at_p[0]))/(trf*avg_window)
    end
    let j = j + 1
  end
  if (windows[0] gt -1e8) & (windows[1] gt -1e8) & (windows[2] gt -1e8)
    let w0 = windows[0]
    let w1 = windows[1]
    let w2 = windows[2]
    echo "settled_windows_ua = $&w0 $&w1 $&w2"
  else
    echo "system settled record: a window's current was not measured"
  end
else
  echo "system settled record: the run stopped before its last window"
end
echo "simulated time: $&t_last s"
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc

.end
