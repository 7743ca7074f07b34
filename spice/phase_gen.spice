*------------------------------------------------------------------
* phase_gen.spice  comparator strobe and delayed detector reset
*------------------------------------------------------------------
.subckt phase_gen clk strobe det_reset vref vdd vss

* strobe buffer
XMi1n   clkb   clk    vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMi1p   clkb   clk    vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMi2n   strobe clkb   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ drives two comparator clocks
XMi2p   strobe clkb   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1

* bias from vref
XRb     vref   nbias  vss        rppd         w=0.5u  l=350u  b=0    $ 3.9 uA from 1.0 V at tt
XMbn    nbias  nbias  vss   vss  sg13_lv_nmos w=4u    l=2u    ng=1   $ 8 um2 mirrors for delay matching
XMbm    pbias  nbias  vss   vss  sg13_lv_nmos w=4u    l=2u    ng=1
XMbp    pbias  pbias  vdd   vdd  sg13_lv_pmos w=8u    l=2u    ng=1

* first starved stage
XMs1pc  s1p    pbias  vdd   vdd  sg13_lv_pmos w=7u    l=2u    ng=1
XMs1p   n1     clkb   s1p   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMs1n   n1     clkb   s1n   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMs1nc  s1n    nbias  vss   vss  sg13_lv_nmos w=4u    l=2u    ng=1
* Gate capacitors are used in place of MIM, because MIM and rppd move together
* at the res/cap corners and their product alone used most of the delay window.
XMc1n   vss    n1     vss   vss  sg13_lv_nmos w=1.7u  l=1u    ng=1   $ sets about 5 ns per stage
XMc1p   vdd    n1     vdd   vdd  sg13_lv_pmos w=1.7u  l=1u    ng=1
XMr1n   n1r    n1     vss   vss  sg13_lv_nmos w=0.3u  l=0.5u  ng=1   $ long channel limits crowbar on the slow ramp
XMr1p   n1r    n1     vdd   vdd  sg13_lv_pmos w=1.7u  l=0.5u  ng=1

* second starved stage
XMs2pc  s2p    pbias  vdd   vdd  sg13_lv_pmos w=7u    l=2u    ng=1
XMs2p   n2     n1r    s2p   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMs2n   n2     n1r    s2n   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMs2nc  s2n    nbias  vss   vss  sg13_lv_nmos w=4u    l=2u    ng=1
XMc2n   vss    n2     vss   vss  sg13_lv_nmos w=1.7u  l=1u    ng=1
XMc2p   vdd    n2     vdd   vdd  sg13_lv_pmos w=1.7u  l=1u    ng=1
XMr2n   n2r    n2     vss   vss  sg13_lv_nmos w=0.3u  l=0.5u  ng=1
XMr2p   n2r    n2     vdd   vdd  sg13_lv_pmos w=1.7u  l=0.5u  ng=1

* output driver
XMon    det_reset n2r vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ 100 fF reset switch load
XMop    det_reset n2r vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
.ends
