*------------------------------------------------------------------
* threshold_ref.spice  threshold ladder and replica level shifts
*------------------------------------------------------------------
.subckt threshold_ref vref vth_hi vth_lo reset vaux vdd vss

* ladder
XRlt    vref  thi   vss  rppd  w=1u  l=15.245u b=0               $ 3 of 50 parts, 66 kohm for 15 uA
XRlm    thi   tlo   vss  rppd  w=1u  l=15.245u b=0               $ 3 of 50 parts
XRlb    tlo   vss   vss  rppd  w=1u  l=227.33u b=0               $ 44 of 50 parts, lengths include the heads

* bias reference
XRref   vref  nb    vss  rppd  w=0.5u  l=283u b=0                 $ 3.8 uA, as in the detector
XMnd    nb    nb    vss  vss  sg13_lv_nmos w=1u    l=2u   ng=1
XMbh1   vth_hi nb   vss  vss  sg13_lv_nmos w=1u    l=2u   ng=1     $ 8 uA replica bleed
XMbh2   vth_hi nb   vss  vss  sg13_lv_nmos w=1u    l=2u   ng=1
XMbl1   vth_lo nb   vss  vss  sg13_lv_nmos w=1u    l=2u   ng=1
XMbl2   vth_lo nb   vss  vss  sg13_lv_nmos w=1u    l=2u   ng=1
XMns    ns    nb    vss  vss  sg13_lv_nmos w=1u    l=2u   ng=1     $ 4 uA into the vaux mirror
XMcas   pb    vdd   ns   vss  sg13_hv_nmos w=1u    l=0.45u ng=1

* lift current mirror
XMpd    pb    pb    vaux vaux sg13_hv_pmos w=1u    l=1u   ng=1
XMph    lhi   pb    vaux vaux sg13_hv_pmos w=2u    l=1u   ng=1     $ 8 uA, one detector unit
XMpl    llo   pb    vaux vaux sg13_hv_pmos w=2u    l=1u   ng=1

* replica level shifts
XMsh    vss   thi   lhi  lhi  sg13_hv_pmos w=2u    l=0.5u ng=1     $ detector unit
XMsl    vss   tlo   llo  llo  sg13_hv_pmos w=2u    l=0.5u ng=1

* replica followers
XMfh    vaux  lhi   vth_hi vss sg13_hv_nmos w=1.31u l=0.5u ng=1     $ detector crest current density
XMfl    vaux  llo   vth_lo vss sg13_hv_nmos w=1.31u l=0.5u ng=1
XChf    vth_hi vss  cap_cmim  w=15.8u  l=15.8u                   $ half the hold cap, one comparator input
XClf    vth_lo vss  cap_cmim  w=15.8u  l=15.8u
.ends
