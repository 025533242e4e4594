rectifier match case, a node whose best shunt lies below the scan

* ----------------------------------------------------------------------------
* rectifier_match_edge.sp    peak below the scan, which must not be taken
* ----------------------------------------------------------------------------

* 200 fF on rf leaves the best shunt below zero, so the current rises
* towards the low end of the scan and no peak lies inside it.

.param coil=1.0 pav_dbm=-18
.param frf=915e6
.param vpeak={sqrt(8*50*1e-3*pwr(10, pav_dbm/10))}
.param lcoil={140n*coil}
.param rcoil={2*3.14159265*frf*lcoil/30}
.param ctune=50f
.csparam frf_c={frf}

.subckt fake_rectifier rf vstore vss
Rp      rf      vss     24k
Cp      rf      vss     200f
Bout    vss     vstore  I = 1e-5*v(rf)*v(rf)
.ends fake_rectifier

Vant    ant      0        sin(0 {vpeak} {frf})
Rant    ant      coil_in  50
Lcoil   coil_in  coil_mid {lcoil}
Rcoil   coil_mid rf       {rcoil}
Cpad    rf       0        60f
Ctune   rf       0        {ctune}
Vload   load     0        1.0
Rload   load     vstore   10
Xrect   rf  vstore  0   fake_rectifier

.include ../../tb/rectifier_match_measure.sp

.end
