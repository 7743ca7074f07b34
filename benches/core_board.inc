*------------------------------------------------------------------
* core_board.inc  supplies, drive, board parts and core
*------------------------------------------------------------------

* supplies and reference, ramped together from 0 V
* Every source is at 0 V at time zero, so the all-zero state is the exact
* starting point and the benches start their transient from it (uic).
Vvdd      vdd_src   0  pwl(0 0 200n {vdd})
Rvdd      vdd_src   vdd  0.05
Vvaux     vaux_src  0  pwl(0 0 200n {vaux})
Rvaux     vaux_src  vaux 0.5
Vref      vref_src  0  pwl(0 0 200n {1.0 + 0})
Rref      vref_src  vref 100

* control inputs through 50 ohm
Vclk      clk_src   0  pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclk      clk_src   clk 50
Vrst      rst_src   0  pwl(0 0 600n 0 601n {vdd})
Rrst      rst_src   rst_n 50
Vrf       rf_src    0  pulse(0 {vdd} 500n 100p 100p {0.5/915e6 - 100p} {1/915e6})
Rrf       rf_src    rf_in 50

* feed coil and output filter, Q 25 at 915 MHz
Vfeed     vdd       feed0 0
Rfeed     feed0     feed1 1.4703
Lfeed     feed1     sw    6.4n
Rfilter   sw        filt1 9.8851
Lfilter   filt1     filt2 43n
Cfilter   filt2     ant_pad 0.70p
Vant      ant_pad   ant   0
Rant      ant       0     1meg                $ DC return of the node between C0 and the load

* core
Xcore vdd vaux 0 rf_in sw vref clk rst_n above_hi above_lo code3 code2 code1 code0 clesta_core

* search logic through d_cosim
* The bridges meet the core's nets directly. Each logic input carries the
* input capacitance of a kit buffer (sg13g2_buf_1, 2.3 fF) and each code
* output the drive resistance of one (about 3.6 kohm from its delay against
* load), which is all that the kit buffers between them had added. The
* bridge drives the code at full vdd from time zero, ahead of the supply
* ramp, which is the bank-on request that the logic in reset gives anyway.
Cin_clk   clk       0  2.3f
Cin_rst   rst_n     0  2.3f
Cin_hi    above_hi  0  2.3f
Cin_lo    above_lo  0  2.3f
Ato_logic [clk rst_n above_hi above_lo] [d_clk d_rst d_hi d_lo] to_logic
Asearch   [d_clk d_rst d_hi d_lo] [d_alarm d_code3 d_code2 d_code1 d_code0] search
Afrom     [d_alarm d_code3 d_code2 d_code1 d_code0]
+         [alarm code_out3 code_out2 code_out1 code_out0] from_logic
Rout3     code_out3 code3  3.6k
Rout2     code_out2 code2  3.6k
Rout1     code_out1 code1  3.6k
Rout0     code_out0 code0  3.6k
.model to_logic   adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model search     d_cosim simulation="$ROOT/build/cosim/clesta_search.so"
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
Calarm    alarm     0  20f
