* test case: a block that the core does not hold
.subckt unused x vss
XMu x x vss vss sg13_lv_nmos w=1u l=0.13u
.ends
