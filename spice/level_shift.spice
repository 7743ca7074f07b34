*------------------------------------------------------------------
* level_shift.spice  bank gate driver on a limited vaux rail
*------------------------------------------------------------------
.subckt level_shift bit rst_n gate vdd vaux vss

* limited rail
XMlim  vlim  vlim  vaux vaux sg13_hv_pmos w=12u  l=0.45u ng=2     $ narrow for a larger drop, 2.95 V at ff_hot held in reset
XRbl   vlim  vss   vss  rppd w=0.5u l=1600u b=0                    $ about 3 uA bleed sets the drop
XClim  vlim  vss   cap_cmim w=82u l=82u                            $ 10 pF holds vlim while the gate charges

* input inverters on vdd
* Only the pull-up of bitd is slowed, so the off request reaches the latch about 2.3 to
* 4.4 ns after bit falls while the on request acts at once. That gives make before break.
XMi1n  bitd  bit   vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMi1p  bitd  bit   pd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=1      $ wide, so Rd sets the delay
XRd    vdd   pd    vss  rppd w=0.5u l=15u b=0                      $ with the Mo2 gate, 2.3 ns of delay at ff_cold
XMr1n  rstb  rst_n vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMr1p  rstb  rst_n vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1

* latch on vlim
* Node a is high while the gate is high. Ca and the wide Mpa bias the latch that way
* while vdd is absent, against the drain capacitance of the off stack.
XMo1   a     rst_n off  vss  sg13_hv_nmos w=80u  l=0.45u ng=16     $ off stack overpowers Mpa at vdd 1.14 V
XMo2   off   bitd  vss  vss  sg13_hv_nmos w=80u  l=0.45u ng=16     $ its gate is the delay capacitance
XMn1   b     bit   vss  vss  sg13_hv_nmos w=16u  l=0.45u ng=4
XMn2   b     rstb  vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=1
XMnc   b     a     vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=1
XMpa   a     b     vlim vlim sg13_hv_pmos w=4u   l=0.45u ng=1
XMpb   b     a     vlim vlim sg13_hv_pmos w=1u   l=0.45u ng=1
XCa    a     vlim  cap_cmim w=10u l=10u                            $ 150 fF lifts a with vlim

* output driver
XMon   gate  b     vss  vss  sg13_hv_nmos w=20u  l=0.45u ng=4      $ bank gate load about 0.9 pF
XMop   gate  b     vlim vlim sg13_hv_pmos w=20u  l=0.45u ng=4
.ends
