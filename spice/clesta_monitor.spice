*------------------------------------------------------------------
* clesta_monitor.spice  peak detector, thresholds and comparators
*------------------------------------------------------------------
.subckt clesta_monitor vdd vaux vss sw vref clk above_hi above_lo

* timing
Xphase    clk strobe det_reset vref vdd vss         phase_gen

* detector and thresholds
Xdetector sw vdet det_reset vref vaux vdd vss       peak_detector
Xref      vref vth_hi vth_lo det_reset vaux vdd vss threshold_ref

* decisions
Xcmp_hi   vdet vth_hi strobe above_hi vdd vss       comparator
Xcmp_lo   vdet vth_lo strobe above_lo vdd vss       comparator

* estimated wire loads
Cw_det    vdet        vss  8f
Cw_hi     vth_hi      vss  8f
Cw_lo     vth_lo      vss  8f
Cw_strobe strobe      vss  10f
Cw_reset  det_reset   vss  20f
.ends
