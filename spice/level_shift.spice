*------------------------------------------------------------------
* level_shift.spice  bank gate driver on a limited vaux rail
*------------------------------------------------------------------
.subckt level_shift bit rst_n gate vdd vaux vss

* limited rail
XMlim  vlim  vlim  vaux vaux sg13_hv_pmos w=10u  l=0.45u ng=2     $ drop for a gate high of 2.89 V at ff_hot (power_shift)
XClim  vlim  vss   cap_cmim w=82u l=82u                            $ 10 pF holds vlim while the gate charges

* reset inverter on vdd
XMr1n  rstb  rst_n vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMr1p  rstb  rst_n vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1

* off request
* Moff has bit as its source, so node a is pulled down only while rst_n is high
* and bit is low. Otherwise Ra lifts it, which also holds the gate high with vdd
* absent. The current of Ra is the rail bleed while the gate is low.
XMoff  a     rst_n bit  vss  sg13_hv_nmos w=4u   l=0.45u ng=1      $ overpowers Mpa at vdd 1.14 V
XMpa   a     b     vlim vlim sg13_hv_pmos w=1u   l=1u    ng=1      $ weak, only speeds the rise of a
XRa    vlim  a     vss  rhigh w=0.5u l=400u b=0                    $ about 2 uA, little capacitance on a

* delayed inverter
* Only the pull-up of b runs through Rd, so the gate falls 2.9 to 4.4 ns later
* than it rises. That gives make before break in the bank.
XMn1   b     bit   vss  vss  sg13_hv_nmos w=16u  l=0.45u ng=4      $ wins over Mpb until a rises
XMn2   b     rstb  vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=1      $ wins over Mpb and Rd at vdd 1.14 V
XMnc   b     a     vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=1      $ holds b low with vdd absent
XMpb   pb    a     vlim vlim sg13_hv_pmos w=2u   l=0.45u ng=1      $ strong, so Rd sets the delay
XRd    pb    b     vss  rppd w=0.5u l=70u b=0                      $ with the output gates, fall 2.9 ns after rise at ff_cold

* output driver
XMon   gate  b     vss  vss  sg13_hv_nmos w=20u  l=0.45u ng=4      $ bank gate load about 0.9 pF
XMop   gate  b     vlim vlim sg13_hv_pmos w=20u  l=0.45u ng=4
XRb    gate  vss   vss  rppd w=0.5u l=2000u b=0                    $ about 2.5 uA of rail bleed while the gate is high
.ends
