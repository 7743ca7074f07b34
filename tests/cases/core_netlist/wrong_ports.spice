* test case: extraction with its ports in another order
.subckt pa_stage gate sw vss
X1 sw gate vss vss sg13_lv_nmos w=1e-05 l=0.13u ng=2 pre_layout=0
.ends pa_stage
