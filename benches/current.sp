current: monitor and synthesised logic supply current, nominal load
*------------------------------------------------------------------
* options
*------------------------------------------------------------------
.option method=gear maxord=2 reltol=1e-3 xtrtol=7 vntol=1e-4 abstol=1e-10 chgtol=1e-13

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
* The monitor and the logic get supplies of their own, so their currents
* can be told apart from the amplifier's. Every source is at 0 V at time
* zero, so the all-zero state is the exact starting point (uic).
Vvdd      vdd_src   0  pwl(0 0 200n {vdd})
Rvdd      vdd_src   vdd  0.05
Vvaux     vaux_src  0  pwl(0 0 200n {vaux})
Rvaux     vaux_src  vaux 0.5
Vmon      vdd_mon   0  pwl(0 0 200n {vdd})
Vmon_aux  vaux_mon  0  pwl(0 0 200n {vaux})
Vlogic    vdd_logic 0  pwl(0 0 200n {vdd})
Vref      vref_src  0  pwl(0 0 200n {1.0 + 0})
Rref      vref_src  vref 100

Vclk      clk_src   0  pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclk      clk_src   clk 50
Vrst      rst_src   0  pwl(0 0 600n 0 601n {vdd})
Rrst      rst_src   rst_n 50
Vrf       rf_src    0  pulse(0 {vdd} 500n 100p 100p {0.5/915e6 - 100p} {1/915e6})
Rrf       rf_src    rf_in 50

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
Vfeed     vdd       feed0 0
Rfeed     feed0     feed1 1.4703
Lfeed     feed1     sw    6.4n
Rfilter   sw        filt1 9.8851
Lfilter   filt1     filt2 43n
Cfilter   filt2     ant 0.70p
.include $ROOT/loads/nominal.spice

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
Xpower    vdd vaux 0 rf_in sw rst_n code3 code2 code1 code0     clesta_power
Xmonitor  vdd_mon vaux_mon 0 sw vref clk above_hi above_lo      clesta_monitor
Xsearch   clk rst_n above_hi above_lo code3 code2 code1 code0 alarm vdd_logic 0 clesta_search
Calarm    alarm     0  20f

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
save v(sw) i(vmon) i(vmon_aux) i(vlogic) i(vref) v(code3) v(code2) v(code1) v(code0)
tran 20p 1u 0 20p uic

* three whole control cycles with the loop running
let i_monitor = -(i(vmon) + i(vmon_aux) + i(vref))
let i_logic = -i(vlogic)
meas tran monitor_only_a avg i_monitor from=700n to=1u
meas tran logic_a avg i_logic from=700n to=1u
meas tran c3 find v(code3) at=0.99u
meas tran c2 find v(code2) at=0.99u
meas tran c1 find v(code1) at=0.99u
meas tran c0 find v(code0) at=0.99u
let code_end = 8*(c3 gt 0.6) + 4*(c2 gt 0.6) + 2*(c1 gt 0.6) + (c0 gt 0.6)
let monitor_ua = 1e6 * (monitor_only_a + logic_a)
let analog_ua = 1e6 * monitor_only_a
let logic_ua = 1e6 * logic_a
echo "monitor_ua = $&monitor_ua"
echo "analog_ua = $&analog_ua"
echo "logic_ua = $&logic_ua"
echo "code_end = $&code_end"
.endc
.end
