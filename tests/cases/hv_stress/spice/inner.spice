* inner cell of the hv_stress tests
.subckt inner x y vss
XMa  y x vss vss sg13_hv_pmos w=2u l=0.45u ng=1
XMb  y x vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
