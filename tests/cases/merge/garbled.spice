* a finger whose drain area is not a number
.subckt arm rf gate vss
X1 drain gate vss vss sg13_lv_nmos ad=0.3.8p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
.ends arm
