* test case: schematic of the drawn leaf
.subckt pa_stage sw gate vss
XMsch sw gate vss vss sg13_lv_nmos w=10u l=0.13u ng=2
.ends
