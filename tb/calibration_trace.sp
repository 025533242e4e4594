zarect calibration trace, the system bench with its waveforms kept

* ----------------------------------------------------------------------------
* calibration_trace.sp    system bench that writes its calibration waveforms
* ----------------------------------------------------------------------------

* The circuit repeats tb/system.sp line for line, and the datasheet tests
* hold the two equal. Including that deck instead would bring its title line
* in as an element, because only the top deck's title is dropped.

.include cells/zarect_top.sp
.include tb/bench_bias.sp
.include build/logic/zarect_search_leak.sp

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
Vant    ant      0        sin(0 {vpeak} {frf})
Rant    ant      coil_in  50
Lcoil   coil_in  coil_mid {lcoil}
Rcoil   coil_mid rf       {rcoil}
Cpad    rf       0        60f

* ---------------------------------------------------------------- storage node
Vload   load     0        pwl(0 0.75 0.25u {vdd})
Rload   load     vstore   10

* ---------------------------------------------------------------- bench clock, reference, bias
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

* ---------------------------------------------------------------- waveforms
* ngspice runs this block after the measurement's, on the vectors that it
* saved. The file goes into the run folder, which the make target places
* under build/.
.control
let trace_code = (v(xdut.code4) gt 0.5)*16 + (v(xdut.code3) gt 0.5)*8 + (v(xdut.code2) gt 0.5)*4
let trace_code = trace_code + (v(xdut.code1) gt 0.5)*2 + (v(xdut.code0) gt 0.5)
let trace_trim = (v(xdut.trim4) gt 0.5)*16 + (v(xdut.trim3) gt 0.5)*8 + (v(xdut.trim2) gt 0.5)*4
let trace_trim = trace_trim + (v(xdut.trim1) gt 0.5)*2 + (v(xdut.trim0) gt 0.5)
set wr_singlescale
set wr_vecnames
wrdata calibration_trace.txt trace_code trace_trim v(xdut.vsense) v(xdut.xcore.xcompare.held)
+ v(rf) v(xdut.uvlo_ok) v(xdut.run)
let trace_points = length(time)
echo "trace_points = $&trace_points"
.endc

.end
