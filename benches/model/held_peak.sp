model held_peak: driver, switch and bank held at one code, VSWR 10:1
*------------------------------------------------------------------
* held_peak.sp  settled switch-node peak at a held code
*------------------------------------------------------------------

*------------------------------------------------------------------
* options
*------------------------------------------------------------------
* Trapezoidal, as in the whole-core benches, where Gear damped the crest. At
* reltol 1e-3 the settled peak reads 6 mV under a 1e-4 run at a quarter
* less time.
.option method=trap reltol=1e-3 noinit

*------------------------------------------------------------------
* parameters
*------------------------------------------------------------------
.include $SIGNOFF_HEADER
.param code = $CODE
.param bit3 = {floor(code/8)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
* supplies up and settled, RF from time zero
Vvdd      vdd_src   0  {vdd}
Rvdd      vdd_src   vdd  0.05
Vvaux     vaux_src  0  {vaux}
Rvaux     vaux_src  vaux 0.5
Vref      vref_src  0  {1.0 + 0}
Rref      vref_src  vref 100
Vrf       rf_src    0  pulse(0 {vdd} 0 100p 100p {0.5/915e6 - 100p} {1/915e6})
Rrf       rf_src    rf_in 50

* code held at the level shifters' inputs
Vrst      rst_cells 0  {vdd}
Vc3       code3     0  {vdd*bit3}
Vc2       code2     0  {vdd*bit2}
Vc1       code1     0  {vdd*bit1}
Vc0       code0     0  {vdd*bit0}
Vreset    reset     0  0                            $ detector acquiring

* feed coil and output filter, Q 25 at 915 MHz
Vfeed     vdd       feed0 0
Rfeed     feed0     feed1 1.4703
Lfeed     feed1     sw    6.4n
Rfilter   sw        filt1 9.8851
Lfilter   filt1     filt2 43n
Cfilter   filt2     ant_pad 0.70p
Vant      ant_pad   ant   0
Rant      ant       0     1meg                      $ DC return of the node between C0 and the load

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
.include $ROOT/loads/vswr10.spice

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
* The detector stays on sw, as in sw_cap: its 0.2 pF lowers the settled peak
* by 0.13 V at tt, code 7.
.include $SIGNOFF_NETLIST
Xpower    vdd vaux 0 rf_in sw rst_cells code3 code2 code1 code0 clesta_power
Xdetector sw vdet reset vref vaux vdd 0 peak_detector

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
save v(sw) v(xpower.g3) v(xpower.g2) v(xpower.g1) v(xpower.g0)
tran 20p $STOP $START 20p
wrdata crest.txt v(sw)
meas tran m_peak max v(sw)
meas tran m_g3 avg v(xpower.g3)
meas tran m_g2 avg v(xpower.g2)
meas tran m_g1 avg v(xpower.g1)
meas tran m_g0 avg v(xpower.g0)
echo "peak_sampled_v = $&m_peak"
echo "bank_g3_v = $&m_g3"
echo "bank_g2_v = $&m_g2"
echo "bank_g1_v = $&m_g1"
echo "bank_g0_v = $&m_g0"
.endc
.end
