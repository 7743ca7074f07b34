power_vcasc: cascode bias value and settling after power-on
*------------------------------------------------------------------
* options
*------------------------------------------------------------------
.option method=gear reltol=1e-4

*------------------------------------------------------------------
* parameters
*------------------------------------------------------------------
.param tramp   = 200n

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
Vaux   vauxs  0     pwl(0 0 {tramp} {vaux})
Raux   vauxs  vaux  1
Vgate  gate   0     0

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
Vsw    sws    0     {vdd}
Rsw    sws    sw    1

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
Xbias  vaux   vcasc 0 casc_bias
Xsw    sw     gate  vcasc 0 0 0 0 0 pa_stage

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
tran 100p 2u 0 1n
meas tran vfinal find v(vcasc) at=2u
meas tran v300   find v(vcasc) at=300n
meas tran v500   find v(vcasc) at=500n
meas tran iaux   find i(vaux)      at=2u
let err300 = 100*(vfinal-v300)/vfinal
let err500 = 100*(vfinal-v500)/vfinal
let ibias = -iaux*1e6
let lim = 0.95*vfinal
meas tran t95 when v(vcasc)=$&lim rise=1
let t95 = t95*1e9
echo "vcasc_v = $&vfinal"
echo "vcasc_err_300ns_pct = $&err300"
echo "vcasc_err_500ns_pct = $&err500"
echo "vcasc_95pct_ns = $&t95"
echo "vaux_bias_ua = $&ibias"
.endc
.end
