* zarect_start_pump, the rail store's width without its unit

.subckt zarect_start_pump rf vstore vrail vss
XCpump1   rf     p1     cap_cmim      w=3u   l=3u
XMclamp1  vstore vstore p1     vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMrect1   p1     p1     v1     vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCstore1  v1     vss    cap_cmim      w=2u   l=2u
XCpump2   rf     p2     cap_cmim      w=3u   l=3u
XMclamp2  v1     v1     p2     vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMrect2   p2     p2     vrail  vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCrail    vrail  vss    cap_cmim      w=18.2 l=18.2u
.ends zarect_start_pump
