*------------------------------------------------------------------
* level_shift.spice  bank gate driver on a limited vaux rail
*------------------------------------------------------------------
.subckt level_shift bit rst_n gate vdd vaux vss

* limited rail
XMlim  vlim  vlim  vaux vaux sg13_hv_pmos w=60u  l=0.45u ng=6     $ one pmos drop keeps vlim under 3.0 V
XRbl   vlim  vss   vss  rppd w=0.5u l=1600u b=0                    $ about 3 uA bleed sets the drop
XClim  vlim  vss   cap_cmim w=82u l=82u                            $ 10 pF holds vlim while the gate charges

* input logic on vdd
XMi1n  bitb  bit   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi1p  bitb  bit   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XMa1n  x     rst_n nx   vss  sg13_lv_nmos w=1u   l=0.13u ng=1
XMa2n  nx    bitb  vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
XMa1p  x     rst_n vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XMa2p  x     bitb  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1

* turn-off delay
* Only the pull-up of xn is slowed, so the bank gate falls about 3 ns after it would
* rise. That gives make before break on every code change.
XMd1n  xn    x     vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
XMd1p  xn    x     pd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=1      $ wide, so Rd sets the delay
XRd    vdd   pd    vss  rppd w=0.5u l=27u b=0                      $ 2.6 ns margin at ff_cold
XCd    xn    vss   cap_cmim w=12u l=12u                            $ 215 fF, slowed only by Rd
XMd2n  xd    xn    vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1      $ threshold near vdd/2 on the slow ramp
XMd2p  xd    xn    vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
XMd3n  y     xd    vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
XMd3p  y     xd    vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1

* latch on vlim
* Mnc and the wide Mpa bias the latch towards a high gate while vdd is absent.
XMna   a     y     vss  vss  sg13_hv_nmos w=40u  l=0.45u ng=8      $ overpowers MPa at vdd 1.14 V
XMnb   b     xd    vss  vss  sg13_hv_nmos w=16u  l=0.45u ng=4
XMnc   b     a     vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=1
XMpa   a     b     vlim vlim sg13_hv_pmos w=8u   l=0.45u ng=2      $ much stronger than MPb, so a wins at power-up
XMpb   b     a     vlim vlim sg13_hv_pmos w=1u   l=0.8u  ng=1

* output driver
* The driver follows a, which Mna pulls down directly on a turn-off. The pmos gate
* capacitance of the first stage also lifts a with vlim while vdd is absent.
XMbn   an    a     vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
XMbp   an    a     vlim vlim sg13_hv_pmos w=6u   l=0.45u ng=1
XMon   gate  an    vss  vss  sg13_hv_nmos w=20u  l=0.45u ng=4      $ bank gate load about 0.9 pF
XMop   gate  an    vlim vlim sg13_hv_pmos w=20u  l=0.45u ng=4
.ends
