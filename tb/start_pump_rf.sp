zarect start pump bench, large-signal load on rf at the waiting amplitude

* ----------------------------------------------------------------------------
* start_pump_rf.sp    pump's fundamental admittance on rf, vrail held
* ----------------------------------------------------------------------------

.param vpeak=0.35 vstore_dc=0.27 vrail_dc=0.8
.csparam vpeak_c={vpeak}

* ---------------------------------------------------------------- drive and rails
* The admittance is read against rf itself, so the source's 50 ohm does not
* enter it.
Vsrc    src     0        sin(0 {vpeak} 915e6)
Rsrc    src     rf_in    50
Vsense  rf_in   rf       0
Vstore  vstore  0        {vstore_dc}
Vrail   vrail   0        {vrail_dc}

* ---------------------------------------------------------------- device
* The stores start at an even split of the lift, about where the pump holds
* them at picoamperes.
Xpump   rf vstore vrail 0   zarect_start_pump
.ic v(xpump.v1)={vstore_dc + 0.25*(vrail_dc - vstore_dc)}
+   v(xpump.v2)={vstore_dc + 0.5*(vrail_dc - vstore_dc)}
+   v(xpump.v3)={vstore_dc + 0.75*(vrail_dc - vstore_dc)}

* ---------------------------------------------------------------- measurement
.include tb/start_pump_rf_measure.sp

.end
