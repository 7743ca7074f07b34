*------------------------------------------------------------------
* comparator.spice  preamplified StrongARM latch with SR output
*------------------------------------------------------------------
.subckt comparator inp inn clk out vdd vss

* preamplifier bias
XRb     vdd   nb    vss        rppd         w=0.5u  l=700u  b=0    $ 2.6 uA from vdd
XMb     nb    nb    vss   vss  sg13_lv_nmos w=8u    l=2u    ng=2

* preamplifier, static so that the strobe kick stays off inp and inn
* pa and pb carry no capacitors. With 100 fF each the preamplifier took 13 ns to
* recover from vdet's reset, and vdet settles only a few ns before the strobe.
XMpt    pt    nb    vss   vss  sg13_lv_nmos w=40u   l=2u    ng=10  $ 13 uA tail, five bias units
XMpp1   pb    inp   pt    vss  sg13_lv_nmos w=16u   l=1u    ng=8   $ 16 um2 for 1.4 mV pair sigma
XMpp2   pa    inn   pt    vss  sg13_lv_nmos w=16u   l=1u    ng=8
XRlp    vdd   pb    vss        rppd         w=0.5u  l=77u   b=0    $ 0.28 V drop for a gain of 5, 2 ns recovery
XRln    vdd   pa    vss        rppd         w=0.5u  l=77u   b=0

* StrongARM tail and input pair
XMtail  tail  clk   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ slow common-mode fall gives the latch time to split
XMinp   dp    pa    tail  vss  sg13_lv_nmos w=4u    l=0.5u  ng=2   $ offset divided by the gain, small load on pa and pb
XMinn   dn    pb    tail  vss  sg13_lv_nmos w=4u    l=0.5u  ng=2

* cross-coupled latch
XMnp    outp  outn  dp    vss  sg13_lv_nmos w=8u    l=0.26u ng=4   $ latch mismatch dominated the offset at small area
XMnn    outn  outp  dn    vss  sg13_lv_nmos w=8u    l=0.26u ng=4
XMpp    outp  outn  vdd   vdd  sg13_lv_pmos w=4u    l=0.26u ng=2
XMpn    outn  outp  vdd   vdd  sg13_lv_pmos w=4u    l=0.26u ng=2

* reset while clk is low
XMrop   outp  clk   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMron   outn  clk   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMrdp   dp    clk   vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMrdn   dn    clk   vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* latch node buffers, a state-independent load
* outp and outn fall together to about half vdd before they split. A buffer that
* trips above that level pulsed set and clr together and glitched out at ff, 105 C.
XMbpn   set   outp  vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ low trip point ignores the common-mode dip
XMbpp   set   outp  vdd   vdd  sg13_lv_pmos w=0.3u  l=0.5u  ng=1
XMbnn   clr   outn  vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMbnp   clr   outn  vdd   vdd  sg13_lv_pmos w=0.3u  l=0.5u  ng=1

* NOR SR latch, set when outp falls
XMsn1   qb    set   vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsn2   qb    q     vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMsp1   sp    set   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMsp2   qb    q     sp    vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMrn1   q     clr   vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMrn2   q     qb    vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMrp1   rp    clr   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMrp2   q     qb    rp    vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* output driver
XMon    out   qb    vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ drives one sg13g2_buf_1 input
XMop    out   qb    vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
.ends
