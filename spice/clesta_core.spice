*------------------------------------------------------------------
* clesta_core.spice  self-protecting class-E amplifier core
*------------------------------------------------------------------
* The search logic sits outside this cell. The benches attach the RTL
* through d_cosim, or the synthesised netlist, to clk, rst_n, above_hi,
* above_lo and code3 to code0.
.subckt clesta_core vdd vaux vss rf_in sw vref clk rst_n above_hi above_lo code3 code2 code1 code0

* amplifier and monitor
Xpower    vdd vaux vss rf_in sw rst_n code3 code2 code1 code0       clesta_power
Xmonitor  vdd vaux vss sw vref clk above_hi above_lo                clesta_monitor
.ends
