* ----------------------------------------------------------------------------
* zarect_sense.sp    one-stage Dickson replica detector on the RF node
* ----------------------------------------------------------------------------

* The stage couples to rf only through its pump capacitor, so rf needs no DC
* return. The bleed discharges the hold, the filter and the compare's sampling
* capacitors together (about 0.8 pF with both compare sides tracking), which
* sets its current near 5 uA for a 60 ns fall.
* The bleed and the filter are rppd rather than rhigh. rhigh moves by a factor
* of two between slow_cold and fast_hot, and the fall time and the ripple
* cannot both hold across that spread.

.subckt zarect_sense rf en vsense vstore vss

* ---------------------------------------------------------------- enable buffer
XMen1n   enb     en      vss     vss     sg13_lv_nmos  w=0.5u l=0.13u ng=1  ad=0.17p as=0.17p pd=1.68u  ps=1.68u
XMen1p   enb     en      vstore  vstore  sg13_lv_pmos  w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XMen2n   engate  enb     vss     vss     sg13_lv_nmos  w=0.5u l=0.13u ng=1  ad=0.17p as=0.17p pd=1.68u  ps=1.68u
XMen2p   engate  enb     vstore  vstore  sg13_lv_pmos  w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u  ps=2.68u

* ---------------------------------------------------------------- pump stage
XCpump   pump    rf      cap_cmim      w=18u  l=18u                                               $ 0.49 pF, keeps 98% of the swing on pump
XMclamp  vss     vss     pump    vss     sg13_lv_nmos  w=5u   l=0.3u  ng=2  ad=1.7p  as=0.95p pd=11.36u ps=5.76u   $ drop sets vsense near 0.22 V, pump on the middle diffusion
XMrect   pump    pump    hold    vss     sg13_lv_nmos  w=2.5u l=0.3u  ng=1  ad=0.85p as=0.85p pd=5.68u  ps=5.68u   $ half width, its channel charge is most of the load change

* ---------------------------------------------------------------- hold and bleed
XChold   hold    vss     cap_cmim      w=10.6u l=10.6u                                            $ 170 fF, carries the bleed over each RF cycle
XRbleed  hold    bleed   vss     rppd    w=0.5u l=80u                                             $ 41 kohm, fall near 50 ns with both compare sides
XMbleed  bleed   engate  vss     vss     sg13_lv_nmos  w=2u   l=0.13u ng=1  ad=0.68p as=0.68p pd=4.68u  ps=4.68u   $ about 1.5 kohm on at 0.78 V

* ---------------------------------------------------------------- ripple filter
* Two sections, because the compare's capacitors sit behind its track
* switches and filter little at 915 MHz. The last capacitor is the block's own.
XRfilt1  hold    mid     vss     rppd    w=0.5u l=27u                                             $ 14 kohm
XCmid    mid     vss     cap_cmim      w=9.6u l=9.6u                                              $ 140 fF, 2 ns section
XRfilt2  mid     vsense  vss     rppd    w=0.5u l=35u                                             $ 18 kohm
XCfilt   vsense  vss     cap_cmim      w=8.1u l=8.1u                                              $ 100 fF, 2 ns section

.ends zarect_sense
