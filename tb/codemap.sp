zarect code map bench, delivered current and vsense at a fixed code

* ----------------------------------------------------------------------------
* codemap.sp    whole front end frozen at one bank code, -18 dBm
* ----------------------------------------------------------------------------

.include cells/zarect_top.sp
.include tb/bench_bias.sp

.param coil=1.0 pav_dbm=-18 code=16
.param t_freeze=0.8u
* The step limit and the delivered current's window. The defaults are the
* system bench's, 40 ps and two bench clock periods.
.param tmax=40p window={2*100.3n}
.param frf=915e6
.param vpeak={sqrt(8*50*1e-3*pwr(10, pav_dbm/10))}
.include tb/coil.sp
.param lcoil={lnom*coil}
.param rcoil={2*3.14159265*frf*lcoil/30}
.csparam frf_c={frf}
.csparam pav_dbm_c={pav_dbm}
.csparam code_c={code}
.csparam t_freeze_c={t_freeze}
.csparam tmax_c={tmax}
.csparam window_c={window}

* ---------------------------------------------------------------- antenna, coil and pad
Vant    ant      0        sin(0 {vpeak} {frf})
Rant    ant      coil_in  50
Lcoil   coil_in  coil_mid {lcoil}
Rcoil   coil_mid rf       {rcoil}
Cpad    rf       0        60f

* ---------------------------------------------------------------- storage node
Vload   load     0        {vdd}
Rload   load     vstore   10

* ---------------------------------------------------------------- logic held at one code
* The code's bits, sense_en and run high, track and strobe low, as between
* two strobes of the climb, each through the logic's output resistance.
* At t_freeze sense_en and run fall as at the freeze, because the replica's
* bleed takes close to 1 uA of the delivered current while it is enabled.
Vbit4   bit4     0        {vdd*(floor(code/16) - 2*floor(code/32))}
Vbit3   bit3     0        {vdd*(floor(code/8) - 2*floor(code/16))}
Vbit2   bit2     0        {vdd*(floor(code/4) - 2*floor(code/8))}
Vbit1   bit1     0        {vdd*(floor(code/2) - 2*floor(code/4))}
Vbit0   bit0     0        {vdd*(code - 2*floor(code/2))}
Vfreeze search   0        pwl(0 {vdd} {t_freeze} {vdd} {t_freeze + 1n} 0)
Rcode4  bit4     code4    1k
Rcode3  bit3     code3    1k
Rcode2  bit2     code2    1k
Rcode1  bit1     code1    1k
Rcode0  bit0     code0    1k
Rsense  search   sense_en 1k
Rrun    search   run      1k
Rtrack  track    0        1k
Vtrim4  trim_hi  0        {vdd}
Rtrim4  trim_hi  trim4    1k  $ mid trim code, which moves nothing that the map reads
Rtrim3  trim3    0        1k
Rtrim2  trim2    0        1k
Rtrim1  trim1    0        1k
Rtrim0  trim0    0        1k
Rtrimn4 trim_n4  0        1k
Rtrimn3 trim_hi  trim_n3  1k
Rtrimn2 trim_hi  trim_n2  1k
Rtrimn1 trim_hi  trim_n1  1k
Rtrimn0 trim_hi  trim_n0  1k
Rstrobe strobe   0        1k

* ---------------------------------------------------------------- bench clock, reference, bias
Vclk    clk_src  0        pulse(0 1.0 50n 2n 2n 48.15n 100.3n)
Rclk    clk_src  clk      1k
Vref    vref_src 0        0.5
Rref    vref_src vref     10k
Xbias   vstore   ibias    0   bench_bias

* ---------------------------------------------------------------- front end
Xdut    rf vstore 0 clk vref ibias code4 code3 code2 code1 code0
+       trim4 trim3 trim2 trim1 trim0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+       sense_en track strobe run uvlo_ok clk_g better vsense vlogic rst_n    zarect_core
* The replica's pump and hold rest on diode leakage alone, and with the
* detector extracted the operating point at slow_cold failed at some codes
* until both were given a start.
.ic v(xdut.xrect.v1)=0.333 v(xdut.xrect.v2)=0.667 v(xdut.xsense.pump)=0 v(xdut.xsense.hold)=0.2

* ---------------------------------------------------------------- measurement
.include tb/codemap_measure.sp

.end
