* ----------------------------------------------------------------------------
* zarect_start_mult.sp    start rail multiplier clocked from vstore
* ----------------------------------------------------------------------------

* A ring oscillator on vstore clocks five cross-coupled doubler stages that
* lift vrail towards six times vstore. Nothing is on rf. The ring stops
* while uvlo_ok is high, so the rail is handed back at the release, and
* while the limiter holds stop_n low, so vrail stays under the thin
* oxide's 1.65 V whatever vstore is, and the ring's draw then falls to what
* the rail's load takes.

.subckt zarect_start_mult vstore uvlo_ok vrail vss

* ---------------------------------------------------------------- ring
* The pMOS are the weak side at slow_cold (1.2 nA/um at 0.27 V for
* 0.5 um), so they set the period; the nMOS are long and narrow, which at
* slow_cold still carries tens of nA/um and keeps the crowbar small. The
* first stage is a NAND of r5, stop_n and the inverse of uvlo_ok.
XMr1p   r1     r5      vstore vstore sg13_lv_pmos w=0.3u   l=0.5u   ng=1 ad=0.1p   as=0.1p   pd=1.28u ps=1.28u
XMr1q   r1     stop_n  vstore vstore sg13_lv_pmos w=0.3u   l=0.5u   ng=1 ad=0.1p   as=0.1p   pd=1.28u ps=1.28u
XMr1u   r1     uvlo_n  vstore vstore sg13_lv_pmos w=0.3u   l=0.5u   ng=1 ad=0.1p   as=0.1p   pd=1.28u ps=1.28u
XMr1n   r1     r5      r1m    vss    sg13_lv_nmos w=0.15u  l=1u     ng=1 ad=0.05p  as=0.05p  pd=0.98u ps=0.98u
XMr1m   r1m    stop_n  r1k    vss    sg13_lv_nmos w=0.15u  l=1u     ng=1 ad=0.05p  as=0.05p  pd=0.98u ps=0.98u
XMr1k   r1k    uvlo_n  gr     vss    sg13_lv_nmos w=0.15u  l=1u     ng=1 ad=0.05p  as=0.05p  pd=0.98u ps=0.98u
XMr2p   r2     r1      vstore vstore sg13_lv_pmos w=0.3u   l=0.5u   ng=1 ad=0.1p   as=0.1p   pd=1.28u ps=1.28u
XMr2n   r2     r1      gr     vss    sg13_lv_nmos w=0.15u  l=1u     ng=1 ad=0.05p  as=0.05p  pd=0.98u ps=0.98u
XMr3p   r3     r2      vstore vstore sg13_lv_pmos w=0.3u   l=0.5u   ng=1 ad=0.1p   as=0.1p   pd=1.28u ps=1.28u
XMr3n   r3     r2      gr     vss    sg13_lv_nmos w=0.15u  l=1u     ng=1 ad=0.05p  as=0.05p  pd=0.98u ps=0.98u
XMr4p   r4     r3      vstore vstore sg13_lv_pmos w=0.3u   l=0.5u   ng=1 ad=0.1p   as=0.1p   pd=1.28u ps=1.28u
XMr4n   r4     r3      gr     vss    sg13_lv_nmos w=0.15u  l=1u     ng=1 ad=0.05p  as=0.05p  pd=0.98u ps=0.98u
XMr5p   r5     r4      vstore vstore sg13_lv_pmos w=0.3u   l=0.5u   ng=1 ad=0.1p   as=0.1p   pd=1.28u ps=1.28u
XMr5n   r5     r4      gr     vss    sg13_lv_nmos w=0.15u  l=1u     ng=1 ad=0.05p  as=0.05p  pd=0.98u ps=0.98u
XCr2    r2     vss     cap_cmim w=2.6u l=2.6u  $ 10 fF, slows the ring so that the drivers complete each edge
XCr4    r4     vss     cap_cmim w=2.6u l=2.6u
XMup    uvlo_n uvlo_ok vstore vstore sg13_lv_pmos w=0.3u   l=0.13u  ng=1 ad=0.1p   as=0.1p   pd=1.28u ps=1.28u
XMun    uvlo_n uvlo_ok vss    vss    sg13_lv_nmos w=0.15u  l=0.13u  ng=1 ad=0.05p  as=0.05p  pd=0.98u ps=0.98u

* ---------------------------------------------------------------- footer
* The ring and the drivers return to vss through a long nMOS on vstore,
* whose current varies least over the corners of any kit device (5.4 nA at
* slow_cold and 0.27 V, 45 nA at tt and 109 nA at fast_hot at 0.3 V), so
* it passes the 1.5 nA that they draw at slow_cold and 0.27 V and limits
* them at tt and fast_hot, where they would take 86 nA and 0.73 uA at
* 0.3 V. The reservoir carries each edge's charge.
XMft    gr     vstore  vss    vss    sg13_lv_nmos w=0.15u  l=10u    ng=1 ad=0.05p  as=0.05p  pd=0.98u ps=0.98u
XCres   vstore gr      cap_cmim w=26u  l=26u  $ 1 pF, 33 mV of ripple at 1 nA for a slow_cold period

* ---------------------------------------------------------------- drivers
* Two chains tapered by four from r5 give the two phases. Any overlap of
* ph and phb turns both switches of a stage on at once and returns its
* charge, so the chains differ only by XMx0, a fast inverter with one
* gate of load, whose delay is a few percent of a half period. At
* slow_cold and 0.27 V an nMOS of 0.5 um carries about thirty times a
* pMOS's current for each um, and a 0.13 um pMOS twice a 0.5 um one's for
* each fF of gate, so the pull-ups are wide and short and the pull-downs
* narrow and long.
XMx0p   x0     r5      vstore vstore sg13_lv_pmos w=2u     l=0.13u  ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XMx0n   x0     r5      gr     vss    sg13_lv_nmos w=0.15u  l=0.5u   ng=1 ad=0.05p  as=0.05p  pd=0.98u ps=0.98u
XMd1p   d1     x0      vstore vstore sg13_lv_pmos w=1u     l=0.13u  ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMd1n   d1     x0      gr     vss    sg13_lv_nmos w=0.15u  l=0.5u   ng=1 ad=0.05p  as=0.05p  pd=0.98u ps=0.98u
XMd2p   d2     d1      vstore vstore sg13_lv_pmos w=4u     l=0.13u  ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u
XMd2n   d2     d1      gr     vss    sg13_lv_nmos w=0.15u  l=0.5u   ng=1 ad=0.05p  as=0.05p  pd=0.98u ps=0.98u
XMd3p   ph     d2      vstore vstore sg13_lv_pmos w=16u    l=0.13u  ng=4 ad=2.72p  as=3.4p   pd=20.7u ps=25.7u  $ 9 nA at 0.27 V, slow_cold
XMd3n   ph     d2      gr     vss    sg13_lv_nmos w=0.3u   l=0.5u   ng=1 ad=0.1p   as=0.1p   pd=1.28u ps=1.28u
XMe1p   e1     r5      vstore vstore sg13_lv_pmos w=1u     l=0.13u  ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMe1n   e1     r5      gr     vss    sg13_lv_nmos w=0.15u  l=0.5u   ng=1 ad=0.05p  as=0.05p  pd=0.98u ps=0.98u
XMe2p   e2     e1      vstore vstore sg13_lv_pmos w=4u     l=0.13u  ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u
XMe2n   e2     e1      gr     vss    sg13_lv_nmos w=0.15u  l=0.5u   ng=1 ad=0.05p  as=0.05p  pd=0.98u ps=0.98u
XMe3p   phb    e2      vstore vstore sg13_lv_pmos w=16u    l=0.13u  ng=4 ad=2.72p  as=3.4p   pd=20.7u ps=25.7u
XMe3n   phb    e2      gr     vss    sg13_lv_nmos w=0.3u   l=0.5u   ng=1 ad=0.1p   as=0.1p   pd=1.28u ps=1.28u

* ---------------------------------------------------------------- doubler stages
* Stage k lifts s(k) to s(k+1) by vstore. While ph is high, xa(k) sits a
* vstore above xb(k); the nMOS whose gate is on the high plate ties the low
* plate to s(k), and the pMOS whose gate is on the low plate ties the high
* plate to s(k+1). Each pMOS well is on the stage's output.
XCa1    xa1    ph      cap_cmim w=4.5u l=4.5u  $ 30 fF, its bottom plate on the driven phase
XCb1    xb1    phb     cap_cmim w=4.5u l=4.5u
XMn1a   xa1    xb1     vstore vss    sg13_lv_nmos w=1u     l=0.5u   ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMn1b   xb1    xa1     vstore vss    sg13_lv_nmos w=1u     l=0.5u   ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMp1a   xa1    xb1     s2     s2     sg13_lv_pmos w=2u     l=0.5u   ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XMp1b   xb1    xa1     s2     s2     sg13_lv_pmos w=2u     l=0.5u   ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XCs2    s2     vss     cap_cmim w=4u   l=4u
XCa2    xa2    ph      cap_cmim w=4.5u l=4.5u
XCb2    xb2    phb     cap_cmim w=4.5u l=4.5u
XMn2a   xa2    xb2     s2     vss    sg13_lv_nmos w=1u     l=0.5u   ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMn2b   xb2    xa2     s2     vss    sg13_lv_nmos w=1u     l=0.5u   ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMp2a   xa2    xb2     s3     s3     sg13_lv_pmos w=2u     l=0.5u   ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XMp2b   xb2    xa2     s3     s3     sg13_lv_pmos w=2u     l=0.5u   ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XCs3    s3     vss     cap_cmim w=4u   l=4u
XCa3    xa3    ph      cap_cmim w=4.5u l=4.5u
XCb3    xb3    phb     cap_cmim w=4.5u l=4.5u
XMn3a   xa3    xb3     s3     vss    sg13_lv_nmos w=1u     l=0.5u   ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMn3b   xb3    xa3     s3     vss    sg13_lv_nmos w=1u     l=0.5u   ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMp3a   xa3    xb3     s4     s4     sg13_lv_pmos w=2u     l=0.5u   ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XMp3b   xb3    xa3     s4     s4     sg13_lv_pmos w=2u     l=0.5u   ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XCs4    s4     vss     cap_cmim w=4u   l=4u
XCa4    xa4    ph      cap_cmim w=4.5u l=4.5u
XCb4    xb4    phb     cap_cmim w=4.5u l=4.5u
XMn4a   xa4    xb4     s4     vss    sg13_lv_nmos w=1u     l=0.5u   ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMn4b   xb4    xa4     s4     vss    sg13_lv_nmos w=1u     l=0.5u   ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMp4a   xa4    xb4     s5     s5     sg13_lv_pmos w=2u     l=0.5u   ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XMp4b   xb4    xa4     s5     s5     sg13_lv_pmos w=2u     l=0.5u   ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XCs5    s5     vss     cap_cmim w=4u   l=4u
XCa5    xa5    ph      cap_cmim w=4.5u l=4.5u
XCb5    xb5    phb     cap_cmim w=4.5u l=4.5u
XMn5a   xa5    xb5     s5     vss    sg13_lv_nmos w=1u     l=0.5u   ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMn5b   xb5    xa5     s5     vss    sg13_lv_nmos w=1u     l=0.5u   ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMp5a   xa5    xb5     vrail  vrail  sg13_lv_pmos w=2u     l=0.5u   ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XMp5b   xb5    xa5     vrail  vrail  sg13_lv_pmos w=2u     l=0.5u   ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u

* ---------------------------------------------------------------- limiter
* Two thick-oxide diodes and one thin-oxide diode feed rg against the off
* current of XMlsk, a long nMOS whose leakage tracks the diodes' over the
* corners, so rg rises near 1.54 V at slow_cold, 1.44 V at tt and 1.42 V
* at fast_hot, whatever vstore is. XMlx then out-pulls the off current of
* XMlpu, and stop_a, buffered by two inverters so that the ring's edges
* do not reach it, takes stop_n low, which stops the ring. Below the
* level the stack takes 0.18 pA at 0.83 V at slow_cold and 5 nA at 1.11 V
* at fast_hot, and nothing resistive senses the rail.
XMl1    vrail  vrail   l1     vss    sg13_hv_nmos w=0.3u   l=0.45u  ng=1 ad=0.12p  as=0.12p  pd=1.4u ps=1.4u
XMl2    l1     l1      l2     vss    sg13_hv_nmos w=0.3u   l=0.45u  ng=1 ad=0.12p  as=0.12p  pd=1.4u ps=1.4u
XMl3    l2     l2      rg     vss    sg13_lv_nmos w=0.3u   l=0.13u  ng=1 ad=0.1p   as=0.1p   pd=1.28u ps=1.28u  $ a lower drop than a third thick diode
XMlsk   rg     vss     vss    vss    sg13_lv_nmos w=4u     l=1u     ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u  $ 33 pA at slow_cold, 15 nA at fast_hot
XMlx    stop_a rg      vss    vss    sg13_lv_nmos w=0.6u   l=0.13u  ng=1 ad=0.2p   as=0.2p   pd=1.88u ps=1.88u
XMlpu   stop_a vstore  vstore vstore sg13_lv_pmos w=3u     l=0.13u  ng=1 ad=1.02p  as=1.02p  pd=6.68u ps=6.68u  $ off, leaks about twelve times XMlx's off current
XMlbp   stop_b stop_a  vstore vstore sg13_lv_pmos w=0.3u   l=0.13u  ng=1 ad=0.1p   as=0.1p   pd=1.28u ps=1.28u
XMlbn   stop_b stop_a  vss    vss    sg13_lv_nmos w=0.15u  l=0.13u  ng=1 ad=0.05p  as=0.05p  pd=0.98u ps=0.98u
XMlcp   stop_n stop_b  vstore vstore sg13_lv_pmos w=0.3u   l=0.13u  ng=1 ad=0.1p   as=0.1p   pd=1.28u ps=1.28u
XMlcn   stop_n stop_b  vss    vss    sg13_lv_nmos w=0.15u  l=0.13u  ng=1 ad=0.05p  as=0.05p  pd=0.98u ps=0.98u

* ---------------------------------------------------------------- rail store
XCrail  vrail  vss     cap_cmim w=18.2u l=18.2u  $ 0.5 pF, holds the trip when the start gates share

* ---------------------------------------------------------------- wire loads
* Estimated from the floorplan; removed once the block is drawn. Each
* phase carries its five pump plates' bottom-plate capacitance (about
* 1 fF for a 4.5 um MIM) and its strap, and each pump node 0.3 fF of via
* stack and strap to its two switches.
Cw1   r1      vss  1f
Cw2   r2      vss  1f
Cw3   r3      vss  1f
Cw4   r4      vss  1f
Cw5   r5      vss  1.5f
Cw6   r1m     vss  0.3f
Cw7   r1k     vss  0.3f
Cw8   uvlo_n  vss  0.5f
Cw9   gr      vss  3f
Cw10  x0      vss  0.5f
Cw11  d1      vss  1f
Cw12  d2      vss  1f
Cw13  e1      vss  1f
Cw14  e2      vss  1f
Cw15  ph      vss  10f
Cw16  phb     vss  10f
Cw17  xa1     vss  0.3f
Cw18  xa2     vss  0.3f
Cw19  xa3     vss  0.3f
Cw20  xa4     vss  0.3f
Cw21  xa5     vss  0.3f
Cw22  xb1     vss  0.3f
Cw23  xb2     vss  0.3f
Cw24  xb3     vss  0.3f
Cw25  xb4     vss  0.3f
Cw26  xb5     vss  0.3f
Cw27  s2      vss  0.3f
Cw28  s3      vss  0.3f
Cw29  s4      vss  0.3f
Cw30  s5      vss  0.3f
Cw31  vrail   vss  2f
Cw32  l1      vss  0.3f
Cw33  l2      vss  0.3f
Cw34  rg      vss  0.5f
Cw35  stop_a  vss  0.5f
Cw36  stop_b  vss  0.5f
Cw37  stop_n  vss  1f

.ends zarect_start_mult
