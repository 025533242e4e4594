* a finger with no width
.subckt arm rf gate vss
X1 drain gate vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u l=0.13u pre_layout=0
.ends arm
