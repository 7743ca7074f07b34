*------------------------------------------------------------------
* comparator.spice  preamplified StrongARM latch with SR output
*------------------------------------------------------------------
.subckt comparator inp inn clk out vdd vss

* preamplifier, static so that the strobe kick stays off inp and inn
* pa and pb carry no capacitors. With 100 fF each the preamplifier took 13 ns to
* recover from vdet's reset, and vdet settles only a few ns before the strobe.
* The tail is a resistor in place of a mirror. Its current follows the common
* mode, so at 0.6 V the gain is up to 12 % under that of the mirrored tail
* and at 0.8 V above it.
XRt     pt    vss   vss        rppd         w=0.5u  l=48u   b=0    $ 13 to 19 uA at tt from 0.6 to 0.8 V, gain 4.0 to 7.1
XMpp1   pb    inp   pt    vss  sg13_lv_nmos w=16u   l=1u    ng=8   $ 16 um2 for 1.4 mV pair sigma
XMpp2   pa    inn   pt    vss  sg13_lv_nmos w=16u   l=1u    ng=8
XRlp    vdd   pb    vss        rppd         w=0.5u  l=77u   b=0    $ 0.19 to 0.43 V drop, 2 ns recovery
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

* dp and dn are equalized rather than pulled to vdd. Left alone, they kept
* the charge of a large overdrive, and the next decision at 5 mV was wrong
* with the input settled 20 ns before the strobe at ff_hot.
XMeq    dp    clk   dn    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ as the former dp and dn reset devices

* SR latch, set when outp falls
* The set devices have their sources on vdd. With each source on the opposite
* latch node, the held state drew current from outp or outn during the split
* and gave 1.5 mV of hysteresis. Their gate load still depends on the held
* state, which favours the opposite decision by 0.2 mV at w = 1 um, so they
* are at minimum width and the hold devices are long to let them win.
XMsp    out   outp  vdd   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum, under 50 uV of state-dependent offset
XMsn    outb  outn  vdd   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMhn    out   outb  vss   vss  sg13_lv_nmos w=0.15u l=1u    ng=1   $ a third the drive of the set device
XMhp    out   outb  vdd   vdd  sg13_lv_pmos w=0.15u l=0.5u  ng=1
XMbn    outb  out   vss   vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XMbp    outb  out   vdd   vdd  sg13_lv_pmos w=0.15u l=0.5u  ng=1   $ a floating outb sagged 0.2 V at the strobe at ff_hot
.ends
