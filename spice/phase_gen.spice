*------------------------------------------------------------------
* phase_gen.spice  comparator strobe and delayed detector reset
*------------------------------------------------------------------
.subckt phase_gen clk strobe det_reset vref vdd vss

* strobe buffer
XMi1n   clkb   clk    vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMi1p   clkb   clk    vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMi2n   strobe clkb   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ drives two comparator clocks
XMi2p   strobe clkb   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1

* reset delay
* The strobe's RC decay to the inverter threshold sets the delay, so no bias is
* needed and vref is left unconnected. The port stays for the monitor's wiring.
* rppd and MIM move together at the res/cap corners, which spreads the delay by
* about 1.5x. The threshold sits a little above mid supply, so the reset falls
* early and the peak detector has longer to settle before the reading.
XRd     strobe nd     vss        rppd         w=0.5u  l=128u    b=0    $ 66 kohm, sets the delay with XCd
XCd     nd     vss    cap_cmim   w=10.95u l=10.95u                     $ 180 fF, large against the gate load on nd
XMan    nr     nd     vss   vss  sg13_lv_nmos w=0.5u  l=0.5u  ng=1   $ long channel limits crowbar on the slow ramp
XMap    nr     nd     vdd   vdd  sg13_lv_pmos w=3u    l=0.5u  ng=1   $ sets the threshold

* output driver
XMon    det_reset nr  vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ 100 fF reset switch load
XMop    det_reset nr  vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
.ends
