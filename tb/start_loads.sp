zarect start switch, DC load on vrail in both detector states

* ----------------------------------------------------------------------------
* start_loads.sp    start switch DC load on vrail, both states
* ----------------------------------------------------------------------------

* vrail is held by a source and swept both ways, with vstore held at vhold
* and uvlo_ok low. The loads are picoamperes, so abstol is 1e-15 A and gmin
* 1e-17 S, because the default gmin of 1e-12 S puts about 1 pA/V across
* every junction and swamps them.

.param vhold=0.27
.csparam vhold_c={vhold}

.option abstol=1e-15 gmin=1e-17 itl2=200

* ---------------------------------------------------------------- sources
Vrail   vrail    0  0.6
Vstore  vstore   0  {vhold}
Vuvlo   uvlo_ok  0  0

* ---------------------------------------------------------------- switch
* Vload reads the start arms' draw. While untripped it comes from vstore
* through the switch, so only the tripped state's share is vrail's.
Xdut    vrail  uvlo_ok  vstart  trip  vstore  0  zarect_start_switch
Vload   vstart  vstart_load  0

* ---------------------------------------------------------------- start arms
* The bank's gate inverters and switches of arms 3 and 2, as in
* cells/zarect_bank.sp, with their sources and wells on vstart. trip reaches
* code3 and code2 through the logic supply's holds, so the bank's first
* inverters on vstore stand for those lines here, and the switches' drains
* and sources are at vss for DC.
XMbn3a  code3b  trip    0            0            sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbp3a  code3b  trip    vstore       vstore       sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbn2a  code2b  trip    0            0            sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbp2a  code2b  trip    vstore       vstore       sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbn2b  gate2   code2b  0            0            sg13_lv_nmos  w=2u    l=0.13u ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbp2b  gate2   code2b  vstart_load  vstart_load  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbn3b  gate3   code3b  0            0            sg13_lv_nmos  w=4u    l=0.13u ng=2  ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMbp3b  gate3   code3b  vstart_load  vstart_load  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsw2   0       gate2   0            0            sg13_lv_nmos  w=8.4u  l=0.13u ng=4  ad=1.43p as=2.14p pd=9.76u ps=14.6u
XMsw3   0       gate3   0            0            sg13_lv_nmos  w=16.8u l=0.13u ng=8  ad=2.86p as=3.57p pd=19.5u ps=24.4u

* ---------------------------------------------------------------- measurement
.include tb/start_loads_measure.sp

.end
