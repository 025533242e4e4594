logic leakage measurement case, frozen at the wrong code

* ----------------------------------------------------------------------------
* logic_leak_measure_state.sp    frozen at code 17, so no frozen error
* ----------------------------------------------------------------------------

.param frozen_code=15 frozen_trim=1
.csparam vctl_c=1.0
.csparam frozen_code_c={frozen_code}
.csparam frozen_trim_c={frozen_trim}

* ---------------------------------------------------------------- stand-in logic
* The logic draws 40 nA in reset and 43 nA once uvlo_ok is raised, and run
* follows the state. The equivalents draw 32 nA and 45 nA.
Vuvlo    uvlo_src 0        0
Ruvlo    uvlo_src uvlo_ok  1k
Vlogic   vlogic   0        1.0
Ireset   vlogic   0        40n
Gfrozen  vlogic   0        uvlo_ok 0 3n
Erun     run      0        vol='1 - v(uvlo_ok)'
Veqreset veqreset 0        1.0
Ieqreset veqreset 0        32n
Veqfrozen veqfrozen 0      1.0
Ieqfrozen veqfrozen 0      45n
Vcode4   code4    0        1.0
Vcode3   code3    0        0
Vcode2   code2    0        0
Vcode1   code1    0        0
Vcode0   code0    0        1.0
Vtrim4   trim4    0        0
Vtrim3   trim3    0        0
Vtrim2   trim2    0        0
Vtrim1   trim1    0        0
Vtrim0   trim0    0        1.0

.include ../../tb/logic_leak_measure.sp

.end
