stage: drawn switch stage with its driver and bias into the nominal load at code 0
*------------------------------------------------------------------
* stage.sp  drawn pa_stage into the nominal load, settled
*------------------------------------------------------------------

*------------------------------------------------------------------
* options and parameters
*------------------------------------------------------------------
.option method=gear reltol=1e-4
.param freq   = 915e6
.param period = {1/freq}

*------------------------------------------------------------------
* supplies and drive
*------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vaux   vaux   0      {vaux}
Vrf    rf_src 0      pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
Rrf    rf_src rf_in  50

*------------------------------------------------------------------
* bank gates held low, code 0
*------------------------------------------------------------------
Rg3    g3     0      300
Rg2    g2     0      300
Rg1    g1     0      300
Rg0    g0     0      300

*------------------------------------------------------------------
* feed coil, filter and load
*------------------------------------------------------------------
Vfeed  vdd    feed0  0
Rfeed  feed0  feed1  1.4703
Lfeed  feed1  sw     6.4n
Rfilt  sw     filt1  9.8851
Lfilt  filt1  filt2  43n
Cfilt  filt2  ant_pad 0.70p
Vant   ant_pad ant   0
Rant   ant    0      1meg                        $ DC path between the filter and load capacitors
.include $ROOT/loads/nominal.spice

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
Xdriver rf_in gate vdd 0                       pa_driver
Xbias   vaux  vcasc 0                          casc_bias
Xstage  sw    gate vcasc g3 g2 g1 g0 0         pa_stage

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
save v(sw) v(ant) i(vant) v(vdd) i(vfeed)
tran 2p 65.58n 0 10p

* ten whole RF periods after 50 of settling
let p_load = v(ant) * i(vant)
let p_feed = v(vdd) * i(vfeed)
meas tran pout_w avg p_load from=54.645n to=65.574n
meas tran pdc_w  avg p_feed from=54.645n to=65.574n
meas tran peak_v max v(sw)  from=54.645n to=65.574n
let pout_dbm = 10 * log10(pout_w / 1e-3)
let drain_eff_pct = 100 * pout_w / pdc_w

echo "drain_eff_pct = $&drain_eff_pct"
echo "pout_dbm = $&pout_dbm"
echo "peak_v = $&peak_v"
.endc
.end
