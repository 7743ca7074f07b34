* test case: extraction of the drawn leaf
.subckt pa_stage sw gate vss
X1 sw gate vss vss sg13_lv_nmos w=1e-05 l=0.13u ng=2 pre_layout=0
Cw0 sw vss 1e-15
.ends pa_stage
