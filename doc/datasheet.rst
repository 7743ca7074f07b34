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
is protected before the loop has measured anything. An antenna that
changes during a transmission is followed one bank step per control cycle
(section 7).

The feed coil (6.4 nH), the output filter (43 nH and 0.70 pF) and the antenna
are board parts. Both coils are modelled with the series resistance of Q 25
at 915 MHz.

The cascoded switch (a 2000 um sg13_lv switch under a 1000 um sg13_hv
cascode, with 1.45 pF of MIM at their middle node) and the bank (four
binary bits of 200 fF cap_cmim units, each with a drain shunt of 0.6 of the
unit and an sg13_hv switch) form the drawn cell pa_stage, 260 um by 109 um.
The detector taps sw through a 1:4 capacitive divider, lifts the tap through
a PMOS shift whose own node is a second 1:4 divider from sw (150 fF to
555 fF, so that the MOS loads on it are a small part), and holds the crest
on an sg13_hv follower, 80 um wide and 0.45 um long, so that it stays near
weak inversion for the short time it conducts at the crest. The hold of
0.8 pF is bled at 2.9 uA and feeds vdet through a 4 ns RC filter, because
the follower's gate couples part of the lift swing into the hold every RF
period and the strobe falls at any phase of the carrier. In reset the hold
is bled harder instead of emptied, so it tracks just under its settled
level. Both thresholds come from an rppd ladder on vref through replica
paths of the same shift and follower at the detector's current density.
The follower's drop still grows as the crest narrows, so the reading
depends on the crest's width (section 5). The ladder taps sit at 0.825 and
0.884 of vref, where the narrowest crests the stage makes read true over
the corners, and broader crests read high, which trips the search early.

2 Pins
------

The core has the pins below.

======== ========= ================ ==============================================
Pin      Direction Level            Use
======== ========= ================ ==============================================
vdd      supply    1.14 to 1.26 V   driver, comparators, phase generator, logic
vaux     supply    3.135 to 3.465 V cascode bias, bank gate drivers, detector
vss      ground    0 V
rf_in    input     0 to vdd         915 MHz square wave of 50 % duty, idle low
sw       inout     up to 5.0 V      switch node, to the feed coil and the filter
vref     input     1.0 V            reference for bias and thresholds
clk      input     0 to vdd         10 MHz control clock
rst_n    input     0 to vdd         transmit enable, low while rf_in is idle
alarm    output    0 to vdd         bank full and the peak still above 4.7 V
code     output    0 to vdd         bank code (4 bits), for observation
======== ========= ================ ==============================================

The analog cell clesta_core and the search logic meet at above_hi,
above_lo and code3 to code0 without buffer cells. The comparators' SR
latches drive the logic inputs, and the logic's code outputs drive the
level shifters. The whole-core benches load each logic input with the input
capacitance of a sg13g2_buf_1 (2.3 fF) and drive each code bit through its
output resistance (3.6 kohm).

3 Operating conditions
----------------------

The host keeps rf_in low while idle, starts it at least 300 ns after vaux is
up, and raises rst_n 100 ns after rf_in starts. It lowers rst_n before it
stops rf_in, so a gap in the drive always restarts from code 15. The
testbenches ramp vdd, vaux and vref together from 0 V in 200 ns with clk running,
start rf_in at 500 ns and raise rst_n at 600 ns. All times count from the
start of that ramp. The testbenches drive rf_in through 50 ohm with 100 ps
edges. A longer high time raises the switch peak and lowers the
efficiency, so the figures of section 4 hold for a 50 % duty.

The control cycle is 100 ns. The comparators strobe on the rising clock
edge, det_reset (the clock delayed by about 10 ns) clears the detector from
10 to 60 ns, the code moves on the falling edge at 50 ns, and the detector
acquires from 60 to 100 ns.

4 Electrical characteristics
----------------------------

The figures below come from the eighth run of ``.ci/run`` on a clean clone
with an empty HOME (commit 97d98ca, 2026-12-23), at the five locked corners
(tt; ss_hot, ss, 1.14 V, 105 C; ss_cold, ss, 1.14 V, -40 C; ff_cold, ff,
1.26 V, -40 C; ff_hot, ff, 1.26 V, 105 C; vaux 3.3, 3.135 or 3.465 V). The
nominal and vswr10 rows are from the whole core, simulated from its flat
netlist (``make core``) with pa_stage as its extraction (capacitance only,
parallel fingers merged) and the other blocks as schematics with junction
areas and estimated wire loads. The stage rows are from the drawn pa_stage
alone (clesta_stage) in the same run, the detector rows from the schematic
detector bench on the crest set, and the model rows from the numpy model on
block runs of the same corner, which hold the extracted stage. Each VSWR
10:1 load sits at the model's worst phase for its own corner (120, 100,
110, 10 and 130 deg). The last column gives the specification's limit, or
for the stress rows the device rating or the plan's budget. The bank gate
high level is that of the sixth run (commit edd0ca4), whose power blocks
are unchanged.

======================================== ========= ========= ========= ========= ========= ========
Parameter                                tt        ss_hot    ss_cold   ff_cold   ff_hot    Bound
======================================== ========= ========= ========= ========= ========= ========
Output power, 50 ohm (dBm)               12.44     11.35     12.09     13.34     12.67     11 min
Drain efficiency, 50 ohm (%)             53.0      48.2      54.1      56.3      50.8      45 min
Stage alone, efficiency (%)              52.8      48.2      54.3      56.0      50.2      45 min
Peak from power-on, 50 ohm (V)           3.92      3.44      3.69      4.40      4.14      5.0 max
Peak from power-on, VSWR 10:1 (V)        4.43      3.93      4.31      4.68      4.25      5.0 max
Settling, VSWR 10:1 (us)                 2.05      2.05      2.05      1.95      2.05      3.0 max
Final code, VSWR 10:1                    0         0         0         1         0
Model's code, VSWR 10:1                  1         0         0         0         1         1 apart
Settled peak, VSWR 10:1 (V)              4.39      3.91      4.28      4.44      4.21
Model's settled peak, VSWR 10:1 (V)      4.46      3.87      4.34      4.40      4.45      6 % apart
sg13_lv drain peak, VSWR 10:1 (V)        1.41      1.27      1.36      1.37      1.43      1.5 max
Cascode gate-drain, VSWR 10:1 (V)        2.58      2.04      2.41      2.93      2.45      3.3
Worst sg13_hv gate voltage (V)           2.79      2.67      2.50      2.93      3.07      3.3
Bank gate high level (V)                 2.68      2.56      2.40      2.82      2.99      3.0 max
vcasc when rf_in starts (V)              1.79      1.83      1.84      1.72      1.74
Detector error, crest set (V)            0.244     0.305     0.268     0.202     0.274     0.15 max
Wrong decisions, crest set               2         2         2         1         2         0
Reading error in the core, 50 ohm (V)    0.24      0.33      0.25      0.17      0.25      0.15 max
Reading error in the core, VSWR 10:1 (V) 0.14      0.21      0.18      0.15      0.12      0.15 max
Loop sweep peak, model (V)               4.50      3.96      4.36      4.85      4.53      5.0 max
False alarms of the sweep, model         0         0         0         0         0         0
Model against transistors (%)            3.41      1.03      1.41      3.64      7.55      6 max
Stretch: sweep to 0.9, model (V)         4.50      4.04      4.44      4.91      4.54      5.0 max
Stretch: VSWR 3:1 loss, model (points)   0.78      1.06      0.37      0.63      1.42      6 max
======================================== ========= ========= ========= ========= ========= ========

The settled peak is the true peak of the last control cycle. The detector
reads every shape of the crest set high except the narrowest at ff_cold
and ff_hot (0.029 and 0.065 V low), so its errors and its wrong decisions
are early trips on broad crests. Over ten fixed-seed mismatch samples at
tt the detector's error is 0.360 V at mean plus three sigma, and every
sample makes one or two wrong decisions. The monitor and logic current is
222.7 uA at tt (300 uA max), against 141.0 uA before the replicas were
enlarged. The highest crest at VSWR 10:1 is the first one after rf_in
starts at ff_cold (4.68 V at 501 ns). The core's reading at VSWR 10:1 at
ff_cold, 0.149 V, lies within a few millivolts of its limit and was not
shown converged, so it is not counted as met. The model's held peak at
ff_hot is 7.6 % above the transistors held at its code, which misses the
6 % limit (signoff/pending). The loads moved only at tt (80 to 120 deg)
when they were regenerated from the model on the new detector. There the
model settles at code 1, as at ff_hot, and the transistors at code 0, so
none of the committed loads holds much capacitance, and the loop's holding
is shown by the review loads of section 5.

The fourth run (commit a38696d) simulated the whole core with the
schematic stage (Design failures, section 4). Against it, the extraction
lowers the VSWR 10:1 peak by 0.07 to 0.25 V (4.80 to 4.61 V at tt) and the
output power by 0.13 to 0.17 dB, and leaves the efficiency within 0.7
points.

The loss budget of the power block (driver, bias, schematic stage and
shifters) into 50 ohm at ss_hot, code 0, is given below. It comes from one
run of the power_loss block bench (``signoff sim
benches/blocks/crossings.toml power_loss --corner ss_hot``), which gives
11.62 dBm and 48.1 %. Switch conduction is the channel loss of the two
devices less the middle-node item. sw is still at 0.75 V when the gate
rises, so the stage is not at zero-voltage switching.

==================================== ==========
Item                                 mW
==================================== ==========
From vdd through the feed coil       30.18
Into the load                        14.51
Feed coil                            2.22
Filter coil                          2.87
Switch conduction                    3.49
Middle-node charge                   5.52
Bank                                 0.00
Other, by difference                 1.58
==================================== ==========

5 Curves
--------

The model bench's sweep at ff_cold is shown below on Smith charts: the peak
from power-on with the loop on, the settled code and the settled drain
efficiency over |Gamma| 0 to 0.9 at 36 phases. The model takes the switch's
on-resistance, the switch node's capacitance against voltage on rising and
falling edges at every code, the detector's droop and its trip points
against the crest's width and the comparators' offset and noise (an
estimate from .noise) from block runs at the same corner. The trip points
come from the detector run on every shape of the crest set at two heights,
and the model takes each RF period's crest width above half its peak from
its own waveform. The 5.0 V contour, where there is one, is drawn in red.

.. image:: plots/model_sweep_ff_cold.png

The switch node at the end of the nominal and vswr10 runs at tt is shown
below, over the last three RF periods.

.. image:: plots/sw_waveforms_tt.png

The vswr10 bench at tt of the run in section 4 is shown below cycle by
cycle. The bank starts full and steps down while the reading is below 4.4 V.
At this load the loop steps down to code 0, where the true peak settles at
4.39 V, just below the lo trip.

.. image:: plots/vswr10_tt_cycles.png

The detector's reading against the crest's width is given below for every
shape of the crest set at every corner (detector bench of the run in
section 4, ``python3 tools/detector_width.py``). Each figure is the reading
minus the true peak at the height, from 2.5 to 5.0 V, where it lies
furthest off. The shapes are cut from one settled period of the extracted
stage at codes 15, 8 and 0, into 50 ohm and into |Gamma| 0.818 at 100 deg
(tt), 110 deg (ff_cold) and 90 deg (ff_hot), and are named by code, load
and corner. The width is taken above half the crest's peak.

::

   shape                      half_ns       tt   ss_hot  ss_cold  ff_cold   ff_hot
   c0_vswr10_ff_cold            0.229   +0.052   +0.091   +0.075   -0.029   -0.065
   c0_vswr10_ff_hot             0.244   +0.058   +0.095   +0.097   +0.014   +0.057
   c0_vswr10_tt                 0.245   +0.060   +0.101   +0.104   +0.015   +0.061
   c8_vswr10_ff_cold            0.273   +0.094   +0.132   +0.137   +0.050   +0.100
   c8_vswr10_ff_hot             0.290   +0.113   +0.157   +0.154   +0.070   +0.118
   c0_nominal_ff_cold           0.292   +0.108   +0.150   +0.147   +0.068   +0.117
   c8_vswr10_tt                 0.295   +0.114   +0.158   +0.156   +0.071   +0.124
   c0_nominal_ff_hot            0.303   +0.119   +0.160   +0.163   +0.083   +0.128
   c15_vswr10_ff_cold           0.307   +0.132   +0.173   +0.175   +0.088   +0.138
   c0_nominal_tt                0.313   +0.127   +0.171   +0.166   +0.090   +0.139
   c15_vswr10_ff_hot            0.327   +0.148   +0.192   +0.191   +0.109   +0.159
   c15_vswr10_tt                0.333   +0.158   +0.198   +0.198   +0.121   +0.167
   c8_nominal_ff_cold           0.371   +0.182   +0.221   +0.214   +0.144   +0.194
   c8_nominal_ff_hot            0.387   +0.195   +0.232   +0.232   +0.158   +0.203
   c8_nominal_tt                0.403   +0.205   +0.245   +0.238   +0.166   +0.219
   c15_nominal_ff_cold          0.424   +0.232   +0.268   +0.261   +0.192   +0.241
   c15_nominal_ff_hot           0.434   +0.244   +0.280   +0.265   +0.202   +0.255
   c15_nominal_tt               0.444   +0.244   +0.305   +0.268   +0.202   +0.274

.. image:: plots/detector_width.png

The model is checked against the transistors at two of the loads where the
loop must hold capacitance, from power-on (``make loadpull`` on commit
a1ea974, whole core with the extracted stage, one run each). The model's
figures are those the load file carries.

========================= ============ ============ ============ ============
Load                      Code,        Settled peak Code,        Settled peak
                          transistors  (V)          model        (V), model
========================= ============ ============ ============ ============
ff_cold, 0.818, 110 deg   9            4.418        10           4.372
ff_hot, 0.818, 90 deg     5            4.391        5            4.408
========================= ============ ============ ============ ============

Before the detector was redrawn the transistors settled there at code 6
and 4.63 V and at code 1 and 4.75 V, and the model predicted codes 9 and
5. In the ff_cold run the sg13_lv drain reached 1.459 V and the core's
reading erred by at most 0.083 V (0.132 V at ff_hot).

The first crest from rest at code 15 is given below for 12 phases at
|Gamma| 0.818 (``make first-crest``, driver, bias, schematic stage and
shifters with the board parts, one run at each corner). At every phase the
first crest is the highest of the run. The block decks of this section
instantiate clesta_power, under which signoff simulates the schematic
stage, and were not rerun on the extraction, which read 0.19 V lower at
VSWR 10:1 in one held run (Design failures, section 4).

========== ========= ========= ============ ============
Phase      ff_cold   ff_hot    ff_cold mid  ff_hot mid
(deg)      crest (V) crest (V) (V)          (V)
========== ========= ========= ============ ============
0          4.817     4.523     1.350        1.316
30         4.731     4.434     1.350        1.316
60         4.615     4.324     1.391        1.344
90         4.554     4.267     1.418        1.376
120        4.516     4.231     1.460        1.382
150        4.487     4.205     1.415        1.316
180        4.463     4.183     1.343        1.305
210        4.474     4.195     1.343        1.305
240        4.483     4.204     1.343        1.305
270        4.499     4.222     1.342        1.306
300        4.539     4.262     1.342        1.306
330        4.651     4.372     1.344        1.309
========== ========= ========= ============ ============

The drawn stage is shown below (layout/pa_stage.tcl, 260 um by 109 um). The
bank's 15 unit columns sit between one dummy column at each edge, the sw bus
runs on TopMetal1 over them, vss on TopMetal2 along both long edges, and the
switch's 400 fingers lie under the middle-node plate. Substrate ties at both
ends of the cascode row reach vss on TopMetal2.

.. image:: plots/pa_stage_layout.png

6 Crossings, solver settings and run cost
-----------------------------------------

Each block's shortest bench was run once outside CI at the crossings that
the ranges allow (``make crossings``, schematic blocks and stage).
Every block works at every crossing. The table below gives the figures
nearest their bounds.

================================ ============= ============= ============= ============= ==========
Figure                           ss -40 C      ff 105 C      ss 105 C      ff -40 C      Bound
                                 1.26 V, wcs   1.14 V, bcs   1.14 V, bcs   1.26 V, wcs
================================ ============= ============= ============= ============= ==========
Detector error (V)               0.124         0.133         0.143         0.141         0.15 max
Drain efficiency, 50 ohm (%)     55.3          48.7          47.9          55.9          45 min
Comparator offset, hi (mV)       -0.04         -0.04         -0.04         -0.04
Reset delay (ns)                 11.9 to 12.4  8.7 to 9.6    9.2 to 10.0   11.7 to 11.8  8 to 15
Make before break (ns)           3.61          3.40          3.90          3.37          2 min
Shifter rail (V)                 2.64          2.56          2.44          2.77          3.0 max
vcasc (V)                        1.91          1.65          1.85          1.70
Worst monitor hv gate (V)        2.63          2.55          2.44          2.75          3.3 max
================================ ============= ============= ============= ============= ==========

The table is from the benches of ``make crossings`` on commit e360298,
run two at a time (build/signoff/crossing_BENCH_CORNER). The reset delay
gives the rising and the falling edge. The detector is driven with the
crest table of today's stage, on which the five locked corners read 0.09
to 0.14 V. One case stands in signoff/pending. vcasc at ff, 105 C and 1.14 V is 1.65 V,
so a 5.0 V crest would put 3.35 V on the cascode's gate-drain, although
the loop holds the crest well below that.

The whole-core benches run trapezoidal integration at reltol 2e-3 and a
22 ps maximum step, and interpolate each crest (tools/crest.py).
``make converge`` ran both benches at tt and ff_cold once more at reltol
1e-4 and a 5 ps step, with ngspice's own trtol (commit e360298, whose
circuits are those of the CI run, 26 to 27 minutes each, eight runs at
once). The table below holds the figures with a limit against the sixth
``.ci/run`` (commit edd0ca4, section 4). Every figure that is met moves by
less than a tenth of its margin. At a 25 ps step the sg13_lv drain read 11 mV high at tt, so the
step stayed at 22 ps. The core's reading error is missed at every corner
of the table. At ff_cold the VSWR 10:1 bench reads it 10 mV under the
5 ps run, at 0.149 V, so that figure does not count as met. The detector
bench's worst figure, 0.137 V at ff_cold against 0.15 V, read 0.138 V at
reltol 1e-4 and a 10 ps step (``signoff sim`` of a copy of the bench at
commit 13b1396, outside CI). These runs hold the detector and the two-shape
bench of that run, before the follower, the replicas and the crest set
changed. On the new detector the whole-core benches were not rerun at
5 ps. Its reading rows are missed by more than their convergence error,
and the rows it met (model_code_agreement, model_settled_agreement) are
not close to their limits except model_settled_agreement at ff_hot (5.81 %
against 6 %), which is not yet shown converged.

=============================== ======== ========= ========= ============ ===========
Figure                          Corner   Bench     5 ps run  Difference   Tenth of
                                                                          margin
=============================== ======== ========= ========= ============ ===========
VSWR 10:1 peak (V)              tt       4.5997    4.6169    -17.2 mV     38 mV
VSWR 10:1 peak (V)              ff_cold  4.6787    4.6849    -6.2 mV      32 mV
Settling, VSWR 10:1 (us)        tt       2.0518    2.0518    0            95 ns
Settling, VSWR 10:1 (us)        ff_cold  2.0519    2.0519    0            95 ns
sg13_lv drain, VSWR 10:1 (V)    tt       1.4063    1.3981    +8.2 mV      10.2 mV
sg13_lv drain, VSWR 10:1 (V)    ff_cold  1.3829    1.3762    +6.7 mV      12.4 mV
sg13_hv gate, VSWR 10:1 (V)     tt       2.7903    2.7917    -1.4 mV      51 mV
sg13_hv gate, VSWR 10:1 (V)     ff_cold  2.9288    2.9350    -6.2 mV      37 mV
Output power, 50 ohm (dBm)      tt       12.438    12.451    -0.013 dB    0.145 dB
Output power, 50 ohm (dBm)      ff_cold  13.342    13.351    -0.009 dB    0.235 dB
Drain efficiency, 50 ohm (%)    tt       52.99     53.11     -0.11 point  0.81 point
Drain efficiency, 50 ohm (%)    ff_cold  56.30     56.46     -0.15 point  1.15 point
Peak from power-on, 50 ohm (V)  tt       3.9203    3.9334    -13.1 mV     107 mV
Peak from power-on, 50 ohm (V)  ff_cold  4.3965    4.4012    -4.7 mV      60 mV
sg13_hv gate, 50 ohm (V)        tt       2.7319    2.7342    -2.3 mV      57 mV
sg13_hv gate, 50 ohm (V)        ff_cold  2.8761    2.8760    +0.1 mV      42 mV
Reading error, VSWR 10:1 (V)    tt       0.2341    0.2362    -2.1 mV      missed
Reading error, VSWR 10:1 (V)    ff_cold  0.1491    0.1592    -10.1 mV     missed
Reading error, 50 ohm (V)       tt       0.2066    0.2071    -0.4 mV      missed
Reading error, 50 ohm (V)       ff_cold  0.1926    0.2003    -7.7 mV      missed
=============================== ======== ========= ========= ============ ===========

One 3.3 us run of the vswr10 bench from power-on at ff_cold took 6.05
CPU-minutes alone on an idle machine (``make cpu-time``, commit 3349416).
With the same 124 MOS devices at reltol 1e-3 and 20 ps it took 9.49, and
the core of 211 devices at reltol 1e-4 took 23 to 25, four runs at once.

The sixth ``.ci/run`` (commit edd0ca4, on a clean clone with an empty
HOME, eight cores) took 101.5 CPU-minutes over both signoff runs and
24 minutes of wall time, against 690 CPU-minutes and about two hours for
the fifth. Its ten whole-core runs took 4.2 to 4.9 minutes each, eight at
once. The eighth (commit 97d98ca) took 161.8 CPU-minutes and
35 minutes, with the crest-set detector bench (about three
CPU-minutes a run, fifteen runs) and the model's detector run on every
shape of the set. It ended in SIGNOFF FAIL on the planted fault
unscaled_replica, whose target row fails without it; the fault now stands
in signoff/pending, and the whole run has not been repeated since.

The flat core had 211 MOS devices, and 175 of them sat in blocks that
switch once a control cycle. Those blocks were redrawn with fewer
transistors, and the kit buffers at the logic boundary gave way to their
input capacitance and drive (section 2). The core now has 124 MOS
devices, 34 r3_cmc resistors (30 before) and 64 MIM capacitors. The table
below gives the MOS devices of each block in the flat core.

========================= ========= ========== ==========
Block                     Instances MOS before MOS now
========================= ========= ========== ==========
comparator                2         29         18
level_shift               4         14         11
phase_gen                 1         25         8
sg13g2_buf_1, logic edge  9         4          0
threshold_ref             1         13         13
peak_detector             1         11         11
pa_stage, driver, bias    1         12         12
Flat core                           211        124
========================= ========= ========== ==========

The sg13_hv stress of the level shifters still rises after the last code
step, because each shifter's limited rail settles with a time constant of
about 0.23 us once its gate goes low. In the nominal bench at tt, run to
3.4 us with a probe outside CI, the rail of bit 0 rose from 2.524 V at
2.0 us to 2.636 V at 2.4 us and 2.667 V at 3.4 us. In the same run and in
one at ff_hot (copies of the nominal bench at a 25 ps step on the circuits
of commit e360298), the worst sg13_hv gate voltage read 2.7354 and
3.0190 V against 2.7326 and 3.0183 V at 2.4 us. The shifter device that
rose most (Mn2 of bit 0) gained 32 and 25 mV, to 2.67 and 2.95 V, and
stays under the worst device, which at ff_hot is the output stage of bit
3, whose drain is the bank gate lifted by the RF above its rail.
hv_gate_rise_mv still read 14 to 16 mV at 3.4 us, where the probed rail
moved under 1 mV a cycle, so that part comes from the RF crests sampled
in each window. The benches therefore stop at 2.4 and 2.5 us.

7 Limitations
-------------

A stopped clk freezes the code, because the specification asks for no clock
monitor. An abrupt antenna change during a transmission is not covered. At
code 0, where the loop settles into 50 ohm, the drawn stage exceeds 5.0 V
at VSWR 10:1 near 90 deg at the fast corners, so the switch node stays
above 5.0 V until the search has stepped up. Detector errors are untrimmed.
The detector's reading depends on the crest's width. The ladder taps are
set for the narrowest crests the stage makes (code 0 into a mismatched
load) to read true over the corners, so broader crests read high: up to
about 0.3 V at code 15, where the bank starts and the search then steps
down later than it would on a true reading. The reading rows of the
detector bench and the core miss their 0.15 V limits by that residue
(signoff/pending). From power-on into the review loads the loop settles at
a true 4.39 to 4.42 V. At ff_cold and |Gamma| 0.818 at 120 deg the sg13_lv
drain reaches 1.49 to 1.53 V at codes 8 to 12 (a block bench outside CI).
The comparator noise in the model is an estimate from .noise, because
ngspice has no periodic noise analysis. signoff/pending lists each open
item with its reason.
