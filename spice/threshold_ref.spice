*------------------------------------------------------------------
* threshold_ref.spice  threshold ladder and replica level shifts
*------------------------------------------------------------------
.subckt threshold_ref vref vth_hi vth_lo reset vaux vdd vss

* ladder
* The taps sit at 0.825 and 0.884 vref, where the replicas meet the detector's output,
* which lies below the crest by the filtered hold's mean and the follower's drop at crest
* current. That drop still grows as the crest narrows, so the taps are set for the
* narrowest crests of the crest set to read true over the corners, and broader crests
* read high, which trips early. Trim them here, not in the replicas.
XRlt    vref  thi   vss  rppd  w=1u    l=29.78u  b=0                 $ 5.78 of 50 parts, 66 kohm for 15 uA
XRlm    thi   tlo   vss  rppd  w=1u    l=15.20u  b=0                 $ 2.95 of 50 parts, the 0.3 V between thresholds
XRlb    tlo   vss   vss  rppd  w=1u    l=212.62u b=0                 $ 41.27 of 50 parts

* limited rail
XMlim   vlim  vlim  vaux vaux sg13_hv_pmos w=10u   l=0.5u  ng=1      $ one drop keeps vlim under 3.0 V on the bleed alone
XRlim   vlim  vss   vss  rppd  w=0.5u  l=3000u b=0                    $ about 2 uA bleed
XClim   vlim  vss   cap_cmim  w=16u    l=16u                          $ 0.4 pF, the loads are steady

* bias reference
XRref   vref  nb    vss  rppd  w=0.5u  l=283u  b=0                    $ 3.8 uA, as in the detector
XMnd    nb    nb    vss  vss  sg13_lv_nmos w=4u    l=4u    ng=1
XMbh    vth_hi nb   vss  vss  sg13_lv_nmos w=24u   l=4u    ng=6      $ 22.8 uA, scaled with the follower
XMbl    vth_lo nb   vss  vss  sg13_lv_nmos w=24u   l=4u    ng=6
XMns    ns    nb    vss  vss  sg13_lv_nmos w=2u    l=4u    ng=1      $ 1.9 uA into the lift mirror
XMcas   pb    vdd   ns   vss  sg13_hv_nmos w=1u    l=0.45u ng=1      $ holds ns low, mirror off without vdd

* lift current mirror
XMpd    pb    pb    vlim vlim sg13_hv_pmos w=4u    l=2u    ng=1
XMph    lhi   pb    vlim vlim sg13_hv_pmos w=32u   l=2u    ng=4      $ 15.2 uA, four detector units
XMpl    llo   pb    vlim vlim sg13_hv_pmos w=32u   l=2u    ng=4

* replica level shifts
XMsh    vss   thi   lhi  lhi  sg13_hv_pmos w=24u   l=0.75u ng=2      $ detector density, 18 um2 for 1.1 mV
XMsl    vss   tlo   llo  llo  sg13_hv_pmos w=24u   l=0.75u ng=2

* replica followers
XMfh    vlim  lhi   vth_hi vss sg13_hv_nmos w=50u   l=0.45u ng=6      $ detector length, near its crest density; 22.5 um2 for 1.5 mV
XMfl    vlim  llo   vth_lo vss sg13_hv_nmos w=50u   l=0.45u ng=6
XChf    vth_hi vss  cap_cmim  w=15.8u  l=15.8u                        $ 0.375 pF, one comparator input
XClf    vth_lo vss  cap_cmim  w=15.8u  l=15.8u
.ends
