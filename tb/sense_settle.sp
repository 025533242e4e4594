zarect sense settle bench, drawn detector alone after a 50 mV fall of rf

* ----------------------------------------------------------------------------
* sense_settle.sp    vsense settling after a fall of the rf amplitude
* ----------------------------------------------------------------------------

.param frf=915e6
.param vrf=0.56
.param vstep=0.05
.param rsrc=10
.param tstep=0.6u
.csparam frf_c={frf}
.csparam tstep_c={tstep}

* ---------------------------------------------------------------- RF drive
* The envelope holds vrf+vstep until tstep and steps down to vrf. The 5 ns
* edge stands for the loaded Q of the tuned node.
Venv     env      0        pwl(0 {vrf+vstep} {tstep} {vrf+vstep} {tstep+5n} {vrf})
Brf      rf_src   0        V = v(env)*sin(2*3.14159265*frf*time)
Rrf      rf_src   rf       {rsrc}

* ---------------------------------------------------------------- control
Vstore   vstore   0        {vctl}
Ven      en_src   0        pwl(0 0 10n 0 12n {vctl})
Ren      en_src   en       1k

* ---------------------------------------------------------------- device
Xsense   rf       en       vsense   vstore   0   zarect_sense

* ---------------------------------------------------------------- compare block's load
* The compare block's input while both of its sides track, as drawn in its
* schematic: each side's switch on, its dummy, park and start switches off,
* its two hold capacitors with boost held low, and its StrongARM input gate
* with drain and source precharged to vstore. Each switch's boosted gate is
* held at vstore, about its tracking level with vsense near 0.2 V, and the
* buffers and precharge switches are replaced by the rails they hold. The
* block's estimated wire loads are kept.
XMH1     vsense   vstore   held     0        sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMH2     vstore   0        vsense   0        sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMH3     vstore   0        vsense   0        sg13_lv_nmos  w=0.15u l=1u    ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMH4     vsense   0        vsense   0        sg13_lv_nmos  w=0.15u l=0.6u  ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XCH      held     0        cap_cmim      w=4.8u l=4.8u
XCHB     held     0        cap_cmim      w=6.4u l=6.4u
XM2      vstore   held     vstore   0        sg13_lv_nmos  w=32u  l=1u    ng=4  ad=6.08p  as=8.48p  pd=33.5u  ps=50.1u

XML1     vsense   vstore   live     0        sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XML2     vstore   0        vsense   0        sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XML3     vstore   0        vsense   0        sg13_lv_nmos  w=0.15u l=1u    ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XML4     vsense   0        vsense   0        sg13_lv_nmos  w=0.15u l=0.6u  ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XCL      live     0        cap_cmim      w=4.8u l=4.8u
XCLB     live     0        cap_cmim      w=6.4u l=6.4u
XM1      vstore   live     vstore   0        sg13_lv_nmos  w=32u  l=1u    ng=4  ad=6.08p  as=8.48p  pd=33.5u  ps=50.1u

Cw_vsense  vsense  0  3f
Cw_held    held    0  2f
Cw_live    live    0  2f

* ---------------------------------------------------------------- measurement
.include tb/sense_settle_measure.sp

.end
