* a strip of metal on no device and next to no resistor's two heads
.subckt strip a b vss
X0 a b vss rppd l=10u w=0.5u
Cw0 body a 3.4e-17
Cw1 body b 3.4e-17
Cw2 body vss 1e-15
Cw3 island a 1e-16
Cw4 island vss 1e-16
.ends strip
