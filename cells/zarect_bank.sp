* ----------------------------------------------------------------------------
* zarect_bank.sp    5-bit binary-weighted MIM shunt bank for the L-match
* ----------------------------------------------------------------------------

* Each arm is a group of unit MIM capacitors from rf to a switch drain, and an
* nMOS switch from that drain to vss. An off arm's drain is held near vstore,
* so that neither the switch's channel nor its junction conducts on the RF
* trough.
*
* Node budget at tt, small signal (the bank bench prints the corners):
*   pad, bond and board terminal     60.0 fF (bench)
*   rectifier input, extracted       72.4 fF
*   sense detector, schematic        10.9 fF
*   top-level wiring on rf           10.0 fF (estimate)
*   bank at code 0, extracted        49.4 fF (off arms, drains, clamps, wiring)
* Code 0 is 202.8 fF in all. The coil is 125 nH, so the node tunes at
* 242.0 fF, near code 14.2. The slow_cold corner holds the coil there,
* because code 0 must stay 12 LSB below the node at the MIM wcs corner.

.subckt zarect_bank rf code4 code3 code2 code1 code0 vstore vss

* ---------------------------------------------------------------- code buffers
* The second inverter holds an off switch's gate firmly at RF ground. A weak
* driver left the gate swinging by a tenth of the drain through the overlap
* capacitance, and its resistance took the off arm's Q to about 50.
XMbn0a  code0b  code0   vss     vss     sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbp0a  code0b  code0   vstore  vstore  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbn0b  gate0   code0b  vss     vss     sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the off gate at RF ground
XMbp0b  gate0   code0b  vstore  vstore  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbn1a  code1b  code1   vss     vss     sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbp1a  code1b  code1   vstore  vstore  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbn1b  gate1   code1b  vss     vss     sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbp1b  gate1   code1b  vstore  vstore  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbn2a  code2b  code2   vss     vss     sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbp2a  code2b  code2   vstore  vstore  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbn2b  gate2   code2b  vss     vss     sg13_lv_nmos  w=2u    l=0.13u ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbp2b  gate2   code2b  vstore  vstore  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbn3a  code3b  code3   vss     vss     sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbp3a  code3b  code3   vstore  vstore  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbn3b  gate3   code3b  vss     vss     sg13_lv_nmos  w=4u    l=0.13u ng=2  ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMbp3b  gate3   code3b  vstore  vstore  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbn4a  code4b  code4   vss     vss     sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbp4a  code4b  code4   vstore  vstore  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbn4b  gate4   code4b  vss     vss     sg13_lv_nmos  w=8u    l=0.13u ng=4  ad=1.36p as=2.04p pd=9.36u ps=14.0u  $ scaled with the arm's overlap
XMbp4b  gate4   code4b  vstore  vstore  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---------------------------------------------------------------- arms
* Unit: 1.54 um MIM (3.8 fF) with 2.1 um of switch, on-arm Q near 84 at
* slow_cold. 1.54 um is the smallest unit whose TopVia1 array the kit's
* generator keeps inside the MIM (rule MIM.h).
* The top plates are rf and the metal5 bottom plates the drains, so that the
* plates' substrate capacitance falls on the switch side of each arm.
XCarm0  rf  drain0  cap_cmim  w=1.54u l=1.54u m=1
XCarm1  rf  drain1  cap_cmim  w=1.54u l=1.54u m=2
XCarm2  rf  drain2  cap_cmim  w=1.54u l=1.54u m=4
XCarm3  rf  drain3  cap_cmim  w=1.54u l=1.54u m=8
XCarm4  rf  drain4  cap_cmim  w=1.54u l=1.54u m=16
XMsw0   drain0  gate0  vss  vss  sg13_lv_nmos  w=2.1u  l=0.13u ng=1   ad=0.714p as=0.714p pd=4.88u  ps=4.88u   $ short channel, lowest off capacitance
XMsw1   drain1  gate1  vss  vss  sg13_lv_nmos  w=4.2u  l=0.13u ng=2   ad=0.714p as=1.43p  pd=4.88u  ps=9.76u
XMsw2   drain2  gate2  vss  vss  sg13_lv_nmos  w=8.4u  l=0.13u ng=4   ad=1.43p  as=2.14p  pd=9.76u  ps=14.6u
XMsw3   drain3  gate3  vss  vss  sg13_lv_nmos  w=16.8u l=0.13u ng=8   ad=2.86p  as=3.57p  pd=19.5u  ps=24.4u
XMsw4   drain4  gate4  vss  vss  sg13_lv_nmos  w=33.6u l=0.13u ng=16  ad=5.71p  as=6.43p  pd=39.0u  ps=43.9u

* ---------------------------------------------------------------- off-drain clamp
* A diode-connected pMOS from the arm's complementary gate signal clamps the
* drain's RF trough near code_kb - |Vtp|, so an arm that turns off is pulled
* up within nanoseconds and its drain then settles at about that level plus
* the drain's RF swing. Only leakage flows through it once settled, so the
* off arm keeps a high Q. It draws nothing while the arm is on, because code_kb
* and the drain are both low. An rhigh hold of several Mohm was not used,
* because its own substrate capacitance (45 aF per um) on the drain takes
* the unit arm's switching ratio.
XMcl0    drain0  drain0  code0b  vstore  sg13_lv_pmos  w=0.3u l=0.13u ng=1  ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ minimum junction on the drain
XMcl1    drain1  drain1  code1b  vstore  sg13_lv_pmos  w=0.3u l=0.13u ng=1  ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMcl2    drain2  drain2  code2b  vstore  sg13_lv_pmos  w=0.3u l=0.13u ng=1  ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMcl3    drain3  drain3  code3b  vstore  sg13_lv_pmos  w=0.3u l=0.13u ng=1  ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMcl4    drain4  drain4  code4b  vstore  sg13_lv_pmos  w=0.3u l=0.13u ng=1  ad=0.1p as=0.1p pd=1.28u ps=1.28u

.ends zarect_bank
