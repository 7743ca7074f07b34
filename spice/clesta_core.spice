*------------------------------------------------------------------
* clesta_core.spice  self-protecting class-E amplifier core
*------------------------------------------------------------------
* The search logic sits outside this cell: the benches attach either the
* RTL through d_cosim or the synthesised netlist to the *_logic pins.
.subckt clesta_core vdd vaux vss rf_in sw vref clk rst_n alarm code3 code2 code1 code0
+ clk_logic rst_logic above_hi above_lo code_logic3 code_logic2 code_logic1 code_logic0 alarm_logic

* amplifier and monitor
Xpower    vdd vaux vss rf_in sw rst_logic code3 code2 code1 code0   clesta_power
Xmonitor  vdd vaux vss sw vref clk hi_raw lo_raw                    clesta_monitor

* logic boundary
Xbuf_clk  clk_logic   clk          vdd vss          sg13g2_buf_1
Xbuf_rst  rst_logic   rst_n        vdd vss          sg13g2_buf_1
Xbuf_hi   above_hi    hi_raw       vdd vss          sg13g2_buf_1
Xbuf_lo   above_lo    lo_raw       vdd vss          sg13g2_buf_1
Xbuf_c3   code3       code_logic3  vdd vss          sg13g2_buf_1
Xbuf_c2   code2       code_logic2  vdd vss          sg13g2_buf_1
Xbuf_c1   code1       code_logic1  vdd vss          sg13g2_buf_1
Xbuf_c0   code0       code_logic0  vdd vss          sg13g2_buf_1
Xbuf_al   alarm       alarm_logic  vdd vss          sg13g2_buf_1
.ends
