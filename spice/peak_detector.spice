*------------------------------------------------------------------
* peak_detector.spice  switch-node peak detector with level shift
*------------------------------------------------------------------
.subckt peak_detector sw vdet reset vref vaux vdd vss

* compensated divider
XCtop   tap   sw    cap_cmim  w=8.13u  l=8.13u                      $ 100 fF, bottom plate on sw, stiff against the shift gate
XCbot1  tap   vss   cap_cmim  w=8.13u  l=8.13u                      $ four top units set 1:4
XCbot2  tap   vss   cap_cmim  w=8.13u  l=8.13u
XCbot3  tap   vss   cap_cmim  w=8.13u  l=8.13u
XCbot4  tap   vss   cap_cmim  w=8.13u  l=7.64u                      $ trimmed for tap parasitics
XRtop1  sw    rd1   vss  rppd  w=0.5u  l=38u   b=0                    $ 20 kohm units, 1:4 like the caps
XRtop2  rd1   rd2   vss  rppd  w=0.5u  l=38u   b=0
XRtop3  rd2   rd3   vss  rppd  w=0.5u  l=38u   b=0
XRtop4  rd3   tap   vss  rppd  w=0.5u  l=38u   b=0
XRbot   tap   vss   vss  rppd  w=0.5u  l=38u   b=0

* limited rail
XMlim   vlim  vlim  vaux vaux sg13_hv_pmos w=20u   l=0.5u  ng=2      $ one drop keeps vlim under 3.0 V on the bleed alone
XRlim   vlim  vss   vss  rppd  w=0.5u  l=750u  b=0                    $ about 8 uA bleed
XClim   vlim  vss   cap_cmim  w=36u    l=36u                          $ 2 pF supplies the follower's crest current

* bias reference
XRref   vref  nb    vss  rppd  w=0.5u  l=283u  b=0                    $ 3.8 uA from vref
XMnd    nb    nb    vss  vss  sg13_lv_nmos w=4u    l=4u    ng=1
XMnb    hold  nb    vss  vss  sg13_lv_nmos w=3u    l=4u    ng=1      $ 2.9 uA bleed; less does not shrink the width error
XMns    ns    nb    vss  vss  sg13_lv_nmos w=8u    l=4u    ng=2      $ 7.6 uA into the lift mirror
XMcas   pb    vdd   ns   vss  sg13_hv_nmos w=1u    l=0.45u ng=1      $ holds ns low, mirror off without vdd

* lift current mirror
XMpd    pb    pb    vlim vlim sg13_hv_pmos w=8u    l=1u    ng=2      $ 8 um2, its offset moves the lift current
XMpo    lift  pb    vlim vlim sg13_hv_pmos w=32u   l=1u    ng=4      $ 30 uA, 2 replica units

* level shift
* The lift node is a second 1:4 capacitive divider from sw, so it moves with the tap and the
* shift device carries about its bias current through the whole period, crest included.
* Cg is trimmed for the gate and drain loads on lift; more Cg makes the crest read low.
XMls    vss   tap   lift lift sg13_hv_pmos w=48u   l=0.75u ng=4      $ 2 replica units, 36 um2 for 0.75 mV
XCff    lift  sw    cap_cmim  w=10u    l=10u                          $ 150 fF, so the MOS loads are a small part of the lift
XCg     lift  vss   cap_cmim  w=19.1u  l=19.1u                        $ 555 fF, 4 Cff less the gate and drain loads

* follower and hold
XMf     vlim  lift  hold vss  sg13_hv_nmos w=80u   l=0.45u ng=8      $ short and wide for weak inversion at the crest; 36 um2 for 1.2 mV
XCh     hold  vss   cap_cmim  w=22.6u  l=22.6u                        $ 0.8 pF, cuts the gate coupling of the lift
* In reset the hold is bled harder, not emptied, and the lift is left alone. The hold tracks
* the crest about 0.1 V under its settled level, so after release it only has that to climb.
XMrs    hold  reset rsn  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMrb    rsn   nb    vss  vss  sg13_lv_nmos w=8u    l=4u    ng=2      $ 7.6 uA more in reset, forgets 0.2 V within 20 ns

* ripple filter
* The follower's gate capacitance couples part of the lift swing into the hold node
* each RF period, and the strobe falls at any phase of the carrier. The filter passes the
* hold's mean to the comparators.
XRf     hold  vdet  vss  rppd  w=0.5u  l=38u   b=0                    $ 20 kohm
XCf     vdet  vss   cap_cmim  w=11.3u  l=11.3u                        $ 0.2 pF, 4 ns, 23x down at 915 MHz
.ends
