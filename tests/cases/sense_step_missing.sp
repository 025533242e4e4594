sense step measurement case, no fall, no DC path switch and no rf drive

* ----------------------------------------------------------------------------
* sense_step_missing.sp    inputs that the figures need are absent
* ----------------------------------------------------------------------------

.param frf=915e6 vrf=0.57 rsrc=10 lsb=5.2e-15
.csparam frf_c={frf}
.csparam vrf_c={vrf}
.csparam rsrc_c={rsrc}
.csparam lsb_c={lsb}

* vsense holds 0.25 V and never falls, vsense_ac and the probe do not exist,
* and rf has no source.
Rrf      rf       0        1k
Vsense   vsense   0        0.25

.include ../../tb/sense_step_measure.sp

.end
