Clesta datasheet
================

1 Description
-------------

Clesta is a single-ended cascode class-E power amplifier core for 915 MHz on
IHP SG13G2. It delivers 13 dBm into a 50 ohm antenna from 1.2 V and protects
its own switch. The switch network is tuned with its capacitor bank off. A
peak detector samples the switch node once every cycle of the 10 MHz control
clock, two StrongARM comparators place the peak against 4.4 V and 4.7 V, and
a search adds one bank step above 4.7 V and removes one below 4.4 V. Adding
capacitance lowers the switch network's q, which pulls the worst mismatch
peaks down. Every transmission starts with the whole bank on, so the switch
is protected before the loop has measured anything.

The feed coil (6.4 nH), the output filter (43 nH and 0.70 pF) and the antenna
are board parts. Both coils are modelled with the series resistance of Q 25
at 915 MHz.

2 Pins
------

The core has the pins below.

======== ========= ================ ==============================================
Pin      Direction Level            Use
======== ========= ================ ==============================================
vdd      supply    1.14 to 1.26 V   driver, comparators, phase generator, logic
vaux     supply    3.135 to 3.465 V cascode bias, bank gate drivers, detector
vss      ground    0 V
rf_in    input     0 to vdd         915 MHz drive, idle low
sw       inout     up to 5.0 V      switch node, to the feed coil and the filter
vref     input     1.0 V            reference for bias and thresholds
clk      input     0 to vdd         10 MHz control clock
rst_n    input     0 to vdd         transmit enable, low while rf_in is idle
alarm    output    0 to vdd         bank full and the peak still above 4.7 V
code     output    0 to vdd         bank code (4 bits), for observation
======== ========= ================ ==============================================

The search logic connects to the core's *_logic pins through kit buffer
cells (sg13g2_buf_1).

3 Operating conditions
----------------------

The host keeps rf_in low while idle, starts it at least 300 ns after vaux is
up, and raises rst_n 100 ns after rf_in starts. It lowers rst_n before it
stops rf_in, so a gap in the drive always restarts from code 15. The
testbenches ramp vdd and vaux together from 0 V in 200 ns with clk running,
start rf_in at 500 ns and raise rst_n at 600 ns. All times count from the
start of that ramp.

The control cycle is 100 ns. The comparators strobe on the rising clock
edge, det_reset (the clock delayed by about 10 ns) clears the detector from
10 to 60 ns, the code moves on the falling edge at 50 ns, and the detector
acquires from 60 to 100 ns.

4 Electrical characteristics
----------------------------

RESULTS

5 Curves
--------

The model's peak from power-on at VSWR 10:1 over the antenna phase is shown
below for each corner, with the loop on. The vswr10 loads of the benches use
the highest point of each supply's curve.

.. image:: plots/model_peak_vs_phase.png

CYCLES_PLOT

6 Limitations
-------------

A stopped clk freezes the code, because the specification asks for no
clock monitor. Detector errors are untrimmed. The sg13_lv drain limit and
the fast, hot corner, the model bench, the logic flow and the layout are not
closed yet; signoff/pending lists each with its reason.
