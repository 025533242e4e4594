idle measurement case, the logic still running

* ----------------------------------------------------------------------------
* idle_measure_running.sp    run high, so no figure
* ----------------------------------------------------------------------------

.param tstop=10u frozen_code=15 frozen_trim=1
.csparam tstop_c={tstop}
.csparam vdd_c=1.0
.csparam frozen_code_c={frozen_code}
.csparam frozen_trim_c={frozen_trim}

* ---------------------------------------------------------------- stand-in front end
* 85 nA and a 20 nA tail with a 4 us time constant, 40 nA of it through the
* logic's source, and outputs at code 15, trim 1, run high.
Vstore   supply   0        1.0
Rstore   supply   vstore   10
Idraw    vstore   0        45n
* ngspice takes a zero delay as one time step, so the tail starts at 1 ps.
Itail    vstore   0        exp(20n 0 1p 4u 1 1u)
Vlogic   vstore   vlogic   0
Ilogic   vlogic   0        40n
Vcode4   code4    0        0
Vcode3   code3    0        1.0
Vcode2   code2    0        1.0
Vcode1   code1    0        1.0
Vcode0   code0    0        1.0
Vtrim4   trim4    0        0
Vtrim3   trim3    0        0
Vtrim2   trim2    0        0
Vtrim1   trim1    0        0
Vtrim0   trim0    0        1.0
Vrun     run      0        1.0
Vuvlo    uvlo_ok  0        1.0
Vclkg    clk_g    0        1.0

.include ../../tb/idle_measure.sp

.end
