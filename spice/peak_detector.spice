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
XMnb    vdet  nb    vss  vss  sg13_lv_nmos w=2u    l=4u    ng=1      $ 1.9 uA bleed
XMns    ns    nb    vss  vss  sg13_lv_nmos w=4u    l=4u    ng=1      $ 3.8 uA into the lift mirror
XMcas   pb    vdd   ns   vss  sg13_hv_nmos w=1u    l=0.45u ng=1      $ holds ns low, mirror off without vdd

* lift current mirror
XMpd    pb    pb    vlim vlim sg13_hv_pmos w=4u    l=1u    ng=1
XMpo    lift  pb    vlim vlim sg13_hv_pmos w=32u   l=1u    ng=4      $ 30 uA, 8 replica units, recharges lift within 10 ns of reset

* level shift
* The lift node is a second 1:4 capacitive divider from sw, so it moves with the tap and the
* shift device carries about its bias current through the whole period, crest included.
* Cg is trimmed for the gate and drain loads on lift; more Cg makes the crest read low.
XMls    vss   tap   lift lift sg13_hv_pmos w=48u   l=0.75u ng=4      $ 8 replica units, 36 um2 for 0.75 mV
XCff    lift  sw    cap_cmim  w=5.75u  l=5.75u                        $ 50 fF, as Ctop
XCg     lift  vss   cap_cmim  w=8.8u   l=8.8u                         $ 116 fF, 4 Cff less the gate and drain loads
XMlr    lift  reset vss  vss  sg13_hv_nmos w=4u    l=0.45u ng=1      $ sinks the lift current in reset

* follower and hold
XMf     vlim  lift  vdet vss  sg13_hv_nmos w=24u   l=1.5u  ng=3      $ 36 um2 for 1.2 mV, crest current many times the bleed
XCh     vdet  vss   cap_cmim  w=16u    l=16u                          $ 0.4 pF, 5 mV ripple at the bleed, 7 ns to settle
XMrs    vdet  reset vss  vss  sg13_lv_nmos w=2u    l=0.13u ng=1      $ empties 0.4 pF within the reset
.ends
