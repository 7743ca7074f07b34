*------------------------------------------------------------------
* comparator.spice  preamplified StrongARM latch with SR output
*------------------------------------------------------------------
.subckt comparator inp inn clk out vdd vss

* preamplifier, static so that the strobe kick stays off inp and inn
* pa and pb carry no capacitors. With 100 fF each the preamplifier took 13 ns to
* recover from vdet's reset, and vdet settles only a few ns before the strobe.
* The tail is a resistor in place of a mirror. Its current follows the common
* mode, but the gain stays within that of the mirrored tail at every corner.
XRt     pt    vss   vss        rppd         w=0.5u  l=56u   b=0    $ 20 uA at 0.7 V, gain 3.7 to 6.8
XMpp1   pb    inp   pt    vss  sg13_lv_nmos w=16u   l=1u    ng=8   $ 16 um2 for 1.4 mV pair sigma
XMpp2   pa    inn   pt    vss  sg13_lv_nmos w=16u   l=1u    ng=8
XRlp    vdd   pb    vss        rppd         w=0.5u  l=77u   b=0    $ 0.22 to 0.32 V drop, 2 ns recovery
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

* SR latch, set when outp falls
* The set devices have their sources on vdd. With each source on the opposite
* latch node, the held state drew current from outp or outn during the split
* and gave 1.5 mV of hysteresis.
XMsp    out   outp  vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   $ overrides the hold device, equal gate load on outp and outn
XMsn    outb  outn  vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMhn    out   outb  vss   vss  sg13_lv_nmos w=0.3u  l=0.5u  ng=1   $ weak hold, stays low while both latch nodes dip
XMhp    out   outb  vdd   vdd  sg13_lv_pmos w=0.3u  l=0.5u  ng=1
XMbn    outb  out   vss   vss  sg13_lv_nmos w=0.3u  l=0.5u  ng=1
XMbp    outb  out   vdd   vdd  sg13_lv_pmos w=0.3u  l=0.5u  ng=1
.ends
