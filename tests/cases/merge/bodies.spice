* two-bar poly resistor with the bodies Magic leaves on no device
.subckt divider top out vss
X0 top link vss rppd l=10u w=0.5u
X1 out link vss rppd l=10u w=0.5u
X2 out top out vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
Cw0 body_a link 3.4e-17
Cw1 body_a top 3.4e-17
Cw2 body_a vss 1.2e-15
Cw3 body_a body_b 4e-16
Cw4 body_b link 3.4e-17
Cw5 body_b out 3.4e-17
Cw6 body_b vss 1.2e-15
Cw7 out vss 1e-15
Cw8 body_a out 2e-17
Rfloat0 body_a 0 1e15
Rfloat1 body_b 0 1e15
.ends divider
