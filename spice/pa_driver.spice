*------------------------------------------------------------------
* pa_driver.spice  two-stage inverter drive for the switch gate
*------------------------------------------------------------------
.subckt pa_driver in out vdd vss

* first stage
XMn1  drive  in     vss  vss  sg13_lv_nmos w=90u   l=0.13u ng=18   $ taper 4 below the last stage
XMp1  drive  in     vdd  vdd  sg13_lv_pmos w=180u  l=0.13u ng=36   $ twice the n width for equal edges

* last stage
XMn2  out    drive  vss  vss  sg13_lv_nmos w=360u  l=0.13u ng=72   $ about 7 ohm into 2.9 pF of switch gate
XMp2  out    drive  vdd  vdd  sg13_lv_pmos w=720u  l=0.13u ng=144  $ rise under 60 ps at ss_hot
.ends
