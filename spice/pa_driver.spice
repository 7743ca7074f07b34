*------------------------------------------------------------------
* pa_driver.spice  two-stage inverter drive for the switch gate
*------------------------------------------------------------------
.subckt pa_driver in out vdd vss

* first stage
XMn1  drive  in     vss  vss  sg13_lv_nmos w=260u  l=0.13u ng=52   $ pulls drive down fast, so the switch turns on early
XMp1  drive  in     vdd  vdd  sg13_lv_pmos w=400u  l=0.13u ng=80   $ taper about 3 below the last stage

* last stage
XMn2  out    drive  vss  vss  sg13_lv_nmos w=640u  l=0.13u ng=128  $ fall 48 ps into 3.1 pF of switch gate at ss_hot
XMp2  out    drive  vdd  vdd  sg13_lv_pmos w=1400u l=0.13u ng=280  $ rise 56 ps at ss_hot
.ends
