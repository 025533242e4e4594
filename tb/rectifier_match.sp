zarect rectifier match bench, drawn rectifier behind the coil with a tuned shunt

* ----------------------------------------------------------------------------
* rectifier_match.sp    delivered current with a bench-tuned shunt capacitor
* ----------------------------------------------------------------------------

.param coil=1.0 pav_dbm=-18
.param frf=915e6
.param vpeak={sqrt(8*50*1e-3*pwr(10,pav_dbm/10))}
.include tb/coil.sp
.param lcoil={lnom*coil}
.param rcoil={2*3.14159265*frf*lcoil/30}
.param ctune=50f
.csparam frf_c={frf}

* ---------------------------------------------------------------- antenna and coil
Vant    ant      0        sin(0 {vpeak} {frf})
Rant    ant      coil_in  50
Lcoil   coil_in  coil_mid {lcoil}
Rcoil   coil_mid rf       {rcoil}

* ---------------------------------------------------------------- pad and bench shunt
* Pad, bond and the coil's board terminal, stated as one capacitance. The
* shunt stands in for the bank and is searched at each corner.
Cpad    rf       0        60f
Ctune   rf       0        {ctune}

* ---------------------------------------------------------------- storage node
Vload   load     0        {vdd}
Rload   load     vstore   10

* ---------------------------------------------------------------- device
* Each run starts near the inner nodes' settled mean levels on the tuned
* node, which saves most of a microsecond of RF in every run of the search.
Xrect   rf  vstore  0   zarect_rectifier
.ic v(xrect.v1)=0.405 v(xrect.v2)=0.717 v(xrect.p1)=0.253 v(xrect.p2)=0.592 v(xrect.p3)=0.873

* ---------------------------------------------------------------- measurement
.include tb/rectifier_match_measure.sp

.end
