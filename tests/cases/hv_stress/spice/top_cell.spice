* top cell of the hv_stress tests
.subckt top_cell p q vss
Xinner p mid vss inner
XM1    q p vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ drain on q
.ends
