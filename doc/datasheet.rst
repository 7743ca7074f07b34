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

The cascoded switch (a 2000 um sg13_lv switch under a 1000 um sg13_hv
cascode, with 1.45 pF of MIM at their middle node) and the bank (four
binary bits of 200 fF cap_cmim units, each with a drain shunt of 0.6 of the
unit and an sg13_hv switch) form the drawn cell pa_stage, 260 um by 109 um.
The detector taps sw through a 1:4 capacitive divider, lifts the tap through
a PMOS shift whose own node is a second 1:4 divider from sw, and holds the
crest on an sg13_hv follower. Both thresholds come from an rppd ladder on
vref through replica paths of the same shift and follower, scaled to the
detector's crest current density. The ladder taps sit at 0.914 and 0.974 of
vref, which places the thresholds at 4.4 V and 4.7 V at sw after the
follower's crest-to-DC difference.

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

The figures below come from one run of ``.ci/run`` (``signoff run
signoff/clesta.toml``) on 2026-12-21. All are from the schematic, with
junction areas and estimated wire loads, at the four locked corners (tt;
ss_hot, ss, 1.14 V, 105 C; ss_cold, ss, 1.14 V, -40 C; ff_cold, ff, 1.26 V,
-40 C). VSWR 10:1 loads sit at the model's worst phase for each supply.
The last column gives the specification's limit, or for the stress rows the
device rating or the budget of the plan.

================================== ========= ========= ========= ========= ========
Parameter                          tt        ss_hot    ss_cold   ff_cold   Bound
================================== ========= ========= ========= ========= ========
Output power, 50 ohm (dBm)         12.65     11.43     12.41     13.53     11 min
Drain efficiency, 50 ohm (%)       50.7      45.4      52.8      54.3      45 min
Peak from power-on, 50 ohm (V)     4.37      3.74      4.10      4.96      5.0 max
Peak from power-on, VSWR 10:1 (V)  4.99      4.75      4.87      5.30      5.0 max
Settling, VSWR 10:1 (us)           1.35      2.05      1.75      1.15      3.0 max
Final code, VSWR 10:1              7         0         3         9
sg13_lv drain peak, VSWR 10:1 (V)  1.40      1.24      1.38      1.42      1.5 max
Cascode gate-drain, VSWR 10:1 (V)  3.19      2.96      2.98      3.54      3.3
Off bank switch drain-gate (V)     2.73      2.60      2.67      2.42      3.0
Bank gate high level (V)           2.78      2.67      2.47      2.90      3.0 max
vcasc when rf_in starts (V)        1.74      1.74      1.83      1.72
Detector reading error (V)         0.036     0.091     0.090     0.087     0.15 max
vdet at a 2.5 V peak (V)           0.575     0.524     0.581     0.616
Hi / lo threshold at sw (V)        4.74/4.44 4.79/4.49 4.76/4.46 4.77/4.47
================================== ========= ========= ========= ========= ========

The reading error over 10 fixed-seed mismatch samples at tt is at most
0.129 V. The monitor and logic draw 136 uA at tt (current bench), of which
the detector takes 47.5 uA, the replicas 39.0 uA, the ladder 15.0 uA and
the logic 3.4 uA. The peak at VSWR 10:1 at ff_cold is the first crest after
rf_in starts, at code 15, and misses the 5.0 V limit. The detector bench
also found one wrong hi decision at ss_hot and two in ten mismatch samples.
Both are listed open in signoff/pending.

5 Curves
--------

The model's peak from power-on at VSWR 10:1 over the antenna phase is shown
below for each corner, with the loop on. The vswr10 loads of the benches use
the highest point of each supply's curve.

.. image:: plots/model_peak_vs_phase.png

The vswr10 bench at tt is shown below cycle by cycle (schematic, the run
above). The bank starts full, steps down while the reading is below 4.4 V
and holds at code 7.

.. image:: plots/vswr10_tt_cycles.png

6 Limitations
-------------

A stopped clk freezes the code, because the specification asks for no
clock monitor. Detector errors are untrimmed. In the whole core the detector
reads about 0.4 V low on the mismatched class-E waveform, and the first
crest at ff_cold exceeds 5.0 V. The fast, hot corner, the model bench and
the layout are not done yet. signoff/pending lists each with its reason.
