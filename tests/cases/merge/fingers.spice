* two-finger switch, a reversed finger, a gate driver and shorted dummies
.subckt arm rf gate vstore vss
X0 vss vss cap_cmim l=1.6u w=1.6u
X1 drain gate vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 rf drain cap_cmim l=1.6u w=1.6u
X3 vss gate drain vss sg13_lv_nmos ad=0.3p pd=2.0u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 drain gate vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=0.13u ng=2 pre_layout=0
X5 gate vstore vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X6 drain gate vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X7 drain drain gate vstore sg13_lv_pmos ad=0.1p pd=1.28u as=0.1p ps=1.28u w=0.3u l=0.13u pre_layout=0
X8 vstore vstore cap_cmim l=1.6u w=1.6u
Cw0 drain vss 1.5e-15
.ends arm
