* ----------------------------------------------------------------------------
* zarect_start_switch.sp    start rail trip detector and vstart switch
* ----------------------------------------------------------------------------

* The detector compares two subthreshold currents that both grow with
* vrail: the sense branch's nMOS sees about 2/5 of vrail on its gate and
* the divider's diodes about 1/5 of it each, so their ratio rises by e for
* every 0.16 V of vrail at slow_cold and crosses at the trip. A resistor
* divider of the same draw would need hundreds of Gohm, so the division is
* a stack of thick-oxide diodes. Every device whose gate is in the vrail
* domain is thick oxide, which leaks three decades less than the thin one.

.subckt zarect_start_switch vrail uvlo_ok vstart trip vstore vss

* ---------------------------------------------------------------- divider
* Each diode sits in its own well, so the five drops are equal.
XMd1   tap4   tap4   vrail  vrail  sg13_hv_pmos  w=0.3u  l=0.45u ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u  $ short, so the taps follow a slow ramp
XMd2   tap3   tap3   tap4   tap4   sg13_hv_pmos  w=0.3u  l=0.45u ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XMd3   tap2   tap2   tap3   tap3   sg13_hv_pmos  w=0.3u  l=0.45u ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XMd4   tap1   tap1   tap2   tap2   sg13_hv_pmos  w=0.3u  l=0.45u ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XMd5   vss    vss    tap1   tap1   sg13_hv_pmos  w=0.3u  l=0.45u ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u

* ---------------------------------------------------------------- compare
* sense is pulled up by the mirrored current of an nMOS at 2/5 of vrail
* and down by the mirrored current of a pMOS at 1/5 of it, so it starts at
* vss with the rail and stays there below the trip, and the detector powers
* up untripped with no preset. XMm3 joins the pull-up once tripped, which
* sets the hysteresis: the pull-up grows sixfold, so the lower edge is about
* 0.15 V below the upper one at slow_cold. That is more than the rail's
* drop when the start gates' charge is shared at the trip.
XMrp    foot   tap4     vrail  vrail  sg13_hv_pmos  w=2.4u  l=0.45u ng=2  ad=0.41p  as=0.82p  pd=3.08u  ps=6.16u  $ 1/5 of vrail of drive
XMdn    foot   foot     vss    vss    sg13_hv_nmos  w=1u    l=1u    ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMnm    sense  foot     vss    vss    sg13_hv_nmos  w=1u    l=1u    ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u  $ equal to XMdn
XMse1   mg     tap2     smid   vss    sg13_hv_nmos  w=0.3u  l=5.4u   ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u  $ sets the upper edge
XMse2   smid   tap2     vss    vss    sg13_hv_nmos  w=0.3u  l=5.4u   ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XMm1    mg     mg       vrail  vrail  sg13_hv_pmos  w=0.3u  l=2u    ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XMm2    sense  mg       vrail  vrail  sg13_hv_pmos  w=0.3u  l=2u    ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XMm3    hys    mg       vrail  vrail  sg13_hv_pmos  w=1.5u  l=2u    ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  $ five times XMm2
XMhsw   sense  ready    hys    vrail  sg13_hv_pmos  w=0.3u  l=0.45u ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u

* ---------------------------------------------------------------- gain stages
* The first stage's nMOS side is starved by a tap-biased limiter, so that
* sense at mid level draws no more than the compare stage, while its pMOS
* side keeps ready at vrail as the rail comes up. ready then falls at only
* picoamperes, and XCfb closes a loop through the two fast inverters that
* snaps it once it reaches their threshold.
XMap    ready    sense    vrail  vrail  sg13_hv_pmos  w=0.3u  l=1u    ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XMan    ready    sense    a1n    vss    sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u  $ small, sense carries a few fF
XMaln   a1n      tap2     vss    vss    sg13_hv_nmos  w=0.3u  l=4u    ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u  $ limiter
XMbp    tripped  ready    vrail  vrail  sg13_hv_pmos  w=0.3u  l=1u    ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XMbn    tripped  ready    vss    vss    sg13_hv_nmos  w=0.3u  l=1u    ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XMcp    idle     tripped  vrail  vrail  sg13_hv_pmos  w=0.3u  l=0.45u ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XMcn    idle     tripped  vss    vss    sg13_hv_nmos  w=0.3u  l=0.45u ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XCfb    idle     ready    cap_cmim  w=1.2u  l=1.2u  $ about 2 fF, near the node's own capacitance

* ---------------------------------------------------------------- lock
* start_on is set by the first trip and held until the release:
* start_on = NOT((idle AND start_off) OR uvlo_ok). Once set, start_off is
* low, so the detector's untrip no longer clears it, and the rail can fall
* below the lower edge when the start gates share its charge without the
* arms turning off. uvlo_ok is a vstore level, so once released with vrail
* well above vstore, XMlp is only half off. It is long and XMln wide, so
* start_on stays within millivolts of vss. The preset capacitors start it
* cleared while the rail rises from vss.
XMlp    lk       uvlo_ok  vrail  vrail  sg13_hv_pmos  w=0.3u  l=10u   ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u  $ weak, loses to XMln after the release
XMlip   start_on idle     lk     vrail  sg13_hv_pmos  w=0.3u  l=1u    ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XMlsp   start_on start_off lk    vrail  sg13_hv_pmos  w=0.3u  l=1u    ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u  $ holds the set state
XMlin   start_on idle     ls     vss    sg13_hv_nmos  w=0.3u  l=1u    ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XMlsn   ls       start_off vss   vss    sg13_hv_nmos  w=0.3u  l=1u    ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XMln    start_on uvlo_ok  vss    vss    sg13_hv_nmos  w=1u    l=0.5u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMop    start_off start_on vrail vrail  sg13_hv_pmos  w=0.3u  l=1u    ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XMon    start_off start_on vss   vss    sg13_hv_nmos  w=0.3u  l=1u    ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XCson   start_on vss      cap_cmim  w=1.2u  l=1.2u  $ 2 fF preset
XCsof   vrail    start_off cap_cmim w=1.2u  l=1.2u  $ 2 fF preset

* ---------------------------------------------------------------- break before make
* gate_rail = NAND(start_on, gate_store) and gate_store = NAND(start_off,
* gate_rail), so neither pass device turns on before the other is off. A
* brief overlap would empty the rail's store into vstore. gate_rail falls
* slowly on purpose: while code3 and code2 are still rising, the start arms'
* inverters conduct from vstart, so vstart must lag trip by about a
* microsecond.
XMrp1   gate_rail   start_on    vrail  vrail  sg13_hv_pmos  w=0.3u  l=1u   ng=1  ad=0.1p  as=0.1p  pd=1.28u  ps=1.28u
XMrp2   gate_rail   gate_store  vrail  vrail  sg13_hv_pmos  w=0.3u  l=1u   ng=1  ad=0.1p  as=0.1p  pd=1.28u  ps=1.28u
XMrn1   gate_rail   start_on    rn     vss    sg13_hv_nmos  w=0.3u  l=8u   ng=1  ad=0.1p  as=0.1p  pd=1.28u  ps=1.28u
XMrn2   rn          gate_store  vss    vss    sg13_hv_nmos  w=0.3u  l=8u   ng=1  ad=0.1p  as=0.1p  pd=1.28u  ps=1.28u
XMsp1   gate_store  start_off   vrail  vrail  sg13_hv_pmos  w=0.3u  l=1u   ng=1  ad=0.1p  as=0.1p  pd=1.28u  ps=1.28u
XMsp2   gate_store  gate_rail   vrail  vrail  sg13_hv_pmos  w=0.3u  l=1u   ng=1  ad=0.1p  as=0.1p  pd=1.28u  ps=1.28u
XMsn1   gate_store  start_off   sn     vss    sg13_hv_nmos  w=0.3u  l=1u   ng=1  ad=0.1p  as=0.1p  pd=1.28u  ps=1.28u
XMsn2   sn          gate_rail   vss    vss    sg13_hv_nmos  w=0.3u  l=1u   ng=1  ad=0.1p  as=0.1p  pd=1.28u  ps=1.28u

* ---------------------------------------------------------------- pass devices
* The well follows the higher of vrail and vstore, so no junction of the
* pass devices is forward biased whatever the two rails do.
XMpr    vstart  gate_rail   vrail   well  sg13_hv_pmos  w=1u    l=0.5u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u  $ carries the start gates' charge in well under 1 us
XMps    vstart  gate_store  vstore  well  sg13_lv_pmos  w=1u    l=0.5u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u  $ thin oxide, on at vstore 0.27 V
XMwr    well    vstore      vrail   well  sg13_hv_pmos  w=0.3u  l=4u      ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XMws    well    vrail       vstore  well  sg13_hv_pmos  w=0.3u  l=4u      ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u

* ---------------------------------------------------------------- trip output
* A level shifter of the held start state into vstore. An inverter on
* vstore would turn its pMOS on whenever vrail sits less than a threshold
* above vstore, which leaves trip high with the detector untripped. The
* thick-oxide pull-downs see vrail on their gates, so trip follows the
* held state whenever vrail is above their threshold, whatever vstore is. The thin-oxide pull-ups give drive at
* vstore 0.27 V and still lose to the pull-downs at vstore 0.94 V. The
* preset capacitors start trip low while both pull-downs are off.
XMtn    trip     start_off vss    vss     sg13_hv_nmos  w=4u    l=0.45u  ng=2  ad=0.68p  as=1.36p  pd=4.68u  ps=9.36u
XMtnb   trip_b   start_on vss     vss     sg13_hv_nmos  w=4u    l=0.45u  ng=2  ad=0.68p  as=1.36p  pd=4.68u  ps=9.36u
XMtp    trip     trip_b   vstore  vstore  sg13_lv_pmos  w=0.3u  l=1u     ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u  $ weaker than the pull-downs at vstore 0.94 V
XMtpb   trip_b   trip     vstore  vstore  sg13_lv_pmos  w=0.3u  l=1u     ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XCtp    trip     vss      cap_cmim  w=1.2u  l=1.2u  $ 2 fF preset
XCtpb   vstore   trip_b   cap_cmim  w=1.2u  l=1.2u  $ 2 fF preset

* ---------------------------------------------------------------- wire loads
* Estimated from the floorplan; removed once the block is drawn.
Cw1   sense       vss  0.5f
Cw2   tripped     vss  1f
Cw3   ready       vss  1f
Cw4   mg          vss  1f
Cw5   foot        vss  1f
Cw6   tap4        vss  0.5f
Cw7   tap3        vss  0.5f
Cw8   tap2        vss  0.5f
Cw9   tap1        vss  0.5f
Cw10  smid        vss  0.5f
Cw11  hys         vss  0.5f
Cw12  a1n         vss  0.5f
Cw13  lk          vss  0.5f
Cw14  rn          vss  0.5f
Cw15  sn          vss  0.5f
Cw25  ls          vss  0.5f
Cw16  idle        vss  1f
Cw17  start_on    vss  1f
Cw18  start_off   vss  1f
Cw19  gate_rail   vss  1f
Cw20  gate_store  vss  1f
Cw21  well        vss  2f
Cw22  vstart      vss  3f
Cw23  trip        vss  2f
Cw24  trip_b      vss  1f

.ends zarect_start_switch
