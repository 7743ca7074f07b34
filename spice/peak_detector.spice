*------------------------------------------------------------------
* peak_detector.spice  switch-node peak detector with level shift
*------------------------------------------------------------------
.subckt peak_detector sw vdet reset vref vaux vdd vss

* compensated divider
XCtop   tap   sw    cap_cmim  w=5.75u  l=5.75u                  $ 50 fF, bottom plate on sw
XCbot1  tap   vss   cap_cmim  w=5.75u  l=5.75u                  $ four top units set 1:4
XCbot2  tap   vss   cap_cmim  w=5.75u  l=5.75u
XCbot3  tap   vss   cap_cmim  w=5.75u  l=5.75u
XCbot4  tap   vss   cap_cmim  w=5.75u  l=4.12u                  $ trimmed for tap parasitics
XRtop1  sw    rd1   vss  rppd  w=0.5u  l=38u  b=0                 $ 20 kohm units, 1:4 like the caps
XRtop2  rd1   rd2   vss  rppd  w=0.5u  l=38u  b=0
XRtop3  rd2   rd3   vss  rppd  w=0.5u  l=38u  b=0
XRtop4  rd3   tap   vss  rppd  w=0.5u  l=38u  b=0
XRbot   tap   vss   vss  rppd  w=0.5u  l=38u  b=0

* bias reference
XRref   vref  nb    vss  rppd  w=0.5u  l=283u b=0                 $ 3.8 uA from vref
XMnd    nb    nb    vss  vss  sg13_lv_nmos w=1u    l=2u   ng=1
XMnb    vdet  nb    vss  vss  sg13_lv_nmos w=1u    l=2u   ng=1     $ 4 uA bleed
XMns1   ns    nb    vss  vss  sg13_lv_nmos w=1u    l=2u   ng=1     $ 8 uA into the vaux mirror
XMns2   ns    nb    vss  vss  sg13_lv_nmos w=1u    l=2u   ng=1

* acquisition gate
XMip    acq   reset vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMin    acq   reset vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMcas   pb    acq   ns   vss  sg13_hv_nmos w=1u    l=0.45u ng=1    $ cascode and gate of the lift bias

* lift current mirror
XMpd    pb    pb    vaux vaux sg13_hv_pmos w=2u    l=1u   ng=1
XMpo1   lift  pb    vaux vaux sg13_hv_pmos w=2u    l=1u   ng=1     $ 8 x 8 uA lift current
XMpo2   lift  pb    vaux vaux sg13_hv_pmos w=2u    l=1u   ng=1
XMpo3   lift  pb    vaux vaux sg13_hv_pmos w=2u    l=1u   ng=1
XMpo4   lift  pb    vaux vaux sg13_hv_pmos w=2u    l=1u   ng=1
XMpo5   lift  pb    vaux vaux sg13_hv_pmos w=2u    l=1u   ng=1
XMpo6   lift  pb    vaux vaux sg13_hv_pmos w=2u    l=1u   ng=1
XMpo7   lift  pb    vaux vaux sg13_hv_pmos w=2u    l=1u   ng=1
XMpo8   lift  pb    vaux vaux sg13_hv_pmos w=2u    l=1u   ng=1

* level shift
XMls1   vss   tap   lift lift sg13_hv_pmos w=2u    l=0.5u ng=1     $ 8 uA units, as in the replicas
XMls2   vss   tap   lift lift sg13_hv_pmos w=2u    l=0.5u ng=1
XMls3   vss   tap   lift lift sg13_hv_pmos w=2u    l=0.5u ng=1
XMls4   vss   tap   lift lift sg13_hv_pmos w=2u    l=0.5u ng=1
XMls5   vss   tap   lift lift sg13_hv_pmos w=2u    l=0.5u ng=1
XMls6   vss   tap   lift lift sg13_hv_pmos w=2u    l=0.5u ng=1
XMls7   vss   tap   lift lift sg13_hv_pmos w=2u    l=0.5u ng=1
XMls8   vss   tap   lift lift sg13_hv_pmos w=2u    l=0.5u ng=1
XCff    lift  sw    cap_cmim  w=1.6u   l=1.6u                    $ carries the RF part of the lift current
XMlr    lift  reset vss  vss  sg13_hv_nmos w=2u    l=0.45u ng=1    $ holds the follower off in reset

* follower and hold
XMf     vaux  lift  vdet vss  sg13_hv_nmos w=8u    l=0.5u ng=4     $ crest current about 14 x bleed
XCh     vdet  vss   cap_cmim  w=22.4u  l=22.4u                   $ 0.75 pF, two comparator inputs
XMrs    vdet  reset vss  vss  sg13_lv_nmos w=2u    l=0.13u ng=1
.ends
