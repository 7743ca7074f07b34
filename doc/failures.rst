Design failures
===============

Each entry gives the failure seen in simulation, its cause and the fix. The
runs are the block benches under benches/blocks and the sign-off benches,
at the corner named.

1 Power stage
-------------

**sg13_lv drain above 1.5 V.** power_stage at code 0 read 1.74 V at tt and
2.08 V at ff_cold. The kit's sg13_hv_nmos model has a gate resistance of
about 35 ohm mm / W and an internal body network. At turn-off sw and mid
rise together at about 23 V/ns while the cascode is still on, and about
30 mA of gate charging current lifts the cascode's internal gate from 1.92
to 3.09 V. The cascode keeps conducting and charges mid above vcasc itself,
which is why more decoupling on the outer vcasc node, a longer channel and
more fingers did not help. The fix has three parts: the cascode in 30
fingers of 33 um, which lowers the model's body resistance; 1.8 pF of
cap_cmim from mid to vss, which slows mid during the kick; and a divider
whose lower leg ends in two diode-connected MOS devices, so vcasc follows
the cascode threshold instead of vaux (1.72 to 1.83 V over corners).
power_stage then read 1.30 V at tt and 1.47 V at ff_cold at code 0. The
extra capacitance adds about 0.4 pF at sw on fast edges, which the shunt
trim could not take back.

**Level shifter too large for the whole-core run.** The first cell had 22
transistors, four instances. A bit inverter whose pull-up runs through the
delay resistor, a reset inverter and a latch on the limited rail now do the
same in 14. Its first draft came up low with vdd absent, because the off
stack held the latch node down; 150 fF from that node to the rail fixed it.

**Level shifter reset lost without its inverter.** An 8-transistor cut of
the level shifter dropped the reset inverter and let a 1600 um rppd bleed
lift the latch node when rst_n fell. The bleed's own capacitance of about
80 fF slowed that lift, so at tt the gate had reached only 0.86 V 38 ns
after rst_n fell. A 100 fF capacitor on the delay node also held the end of
the fall to 9.6 ns. An rhigh bleed still needed 37 ns at ss_cold, and in the
joint supply ramp the gate stayed low until the rail reached about 1.3 V,
because the output PMOS gate capacitance lifts the inverter input with the
rail. The reset inverter and its pull-down were restored, the delay
capacitor was dropped, and the cell has 11 transistors.

**Cascode gate coupled to the switch gate.** Capacitive coupling of vcasc to
the switch gate held mid at 1.36 V at ff_cold, but vcasc dipped to 1.26 V
after turn-off and the gate load rose to 4.7 pF, so it was dropped.

**Drain efficiency below the 60 % target.** Even an ideal 2.4 ohm resistor
in place of the cascode gives only 55 to 56 % in power_stage, because the
9.9 ohm loss of the filter coil alone caps the network near 84 %, and mid
dumps about 4 mW into sw every cycle. The specification's 45 % is met at
every corner on the schematic, with little margin at ss_hot.

**Limited rail droop.** Charging a bank gate pulled the level shifter's rail
down by about 0.3 V with a slow recovery. A wider diode and 10 pF of
decoupling reduced it.

**Bank gate low with vdd absent.** Floating vdd-domain nodes and coupling
into the PMOS gates lifted the latch during the vaux ramp, so the bank
turned off. The output now follows the latch node that the ramp pulls high,
and the latch is made asymmetric.

**Turn-off delay spread.** A weak delay PMOS and a high inverter threshold
made the delay swing widely over corners, and the fall ended 7.6 ns after
the code edge at ss_cold. A shorter delay resistor and a narrower latch
pull-up in the 14-transistor cell bring it to 6.0 ns at ss_hot.

**Bank unit too small.** 1.9 pF of series capacitance reached only q =
1.154 at code 15, so the unit grew from 125 fF to 135 fF.

**Wider cascode raised mid.** A 1400 to 2000 um cascode, or 16, 60 or 100
fingers, lifted mid to 1.5 to 1.8 V at ff_cold, because the kit's sg13_hv
gate resistance lets the cascode's gate follow sw. The cascode stays at
1000 um in 30 fingers.

**Mid capacitor removed.** It gained 2.7 points of efficiency but mid reached
1.85 V. It was trimmed from 1.8 pF to 1.45 pF instead.

**vcasc of 1.64 V at ff_hot.** The diode stack of the divider falls with
temperature, which put 3.36 V on the cascode's gate-drain at a 5 V peak and
starved the hot corners of drive. The lower leg is now rsil, whose positive
temperature coefficient cancels the diodes.

**Cascode bias against vaux and phase.** vcasc moved 0.27 V per volt of
vaux, so at ff, 105 C and 1.14 V (a crossing outside the corners) it fell
to 1.65 V. A gate-source multiplier cut that to 0.17 V/V and held 1.71 V
at every crossing, but it raised mid at 120 deg from 1.39 to 1.48 V at tt
and from 1.43 to 1.48 V at ff_hot. At ff_cold and 120 deg the switch turns
off 90 mA, sw rises at 30 V/ns and mid reaches 1.53 V, and mid follows
vcasc at 1.34 V/V, so no bias that keeps the cascode's gate-drain within
3.3 V at a 5.0 V crest holds mid under 1.5 V there. The divider bias was
kept, and both cases are listed in signoff/pending.

**Limited rail of 3.00 V in reset at ff_hot.** A 24 um limiter let the rail
rise when the latch draws less current in reset. A 12 um limiter holds it
at 2.95 V, and power_shift checks the reset state.

**Gate rise of 79 ps with the 2000 um switch.** The first driver upsize sped
only the rise and lengthened the on-time. Balanced widths brought the rise
to 56 ps at ss_hot.

**First crest at code 15 of 5.29 V at 0 deg, ff_cold.** The 135 fF unit left
too little capacitance at code 15 when the feed coil dumps its first half
period of current. The 200 fF unit holds it to 4.80 V.

2 Peak detector and thresholds
------------------------------

**Lift lagged the sharp crest.** The second cut kept the PMOS lift and its
current source but read 0.35 V low on the VSWR 10:1 crest in the core. The
lift node is now a 1:4 capacitive divider from sw in its own right, so the
PMOS only holds its DC level.

**Replica width stepped the wrong way.** A wider replica follower has a
lower V_GS, so vth_lo rose and the reading fell (0.26 V of error). The step
was reversed.

**Tap ratio moved by 2.5 % over corners.** The shift PMOS gate couples any
lift tracking error into the tap. The divider was doubled to 100 fF and
400 fF and the MOS loads on the lift made smaller.

**ff corners read about 0.1 V low.** At bcs the MIM capacitors fall by about
10 % while the MOS capacitance on the lift does not, so the lift lags. Not
solved. The chain gain and the ladder taps are centred over the corners
instead, which leaves 0.11 V at ff_cold and 0.10 V at ss_hot.

**Replica follower at 3 um length.** It gained area but did not track the
1.5 um detector follower at ff_cold (31 mV). Both now have equal length.

**Lift current of 15 uA.** After reset at ss_cold vdet was still rising at
the strobe, and two to four decisions went wrong. The lift current is 30 uA.

**Limited rail short of headroom.** A 10 um diode left too little at
ss_cold. It is 20 um in two fingers with an 8 uA bleed, which still leaves
only about 0.2 V for the lift mirror at a 5 V crest.

**Level shift slew-limited.** In the first cut the lift node sat 0.31 V
below tap plus V_GS at a 5 V peak, because a large follower gate and 40 uA
could not track the hump. A smaller follower, 61 uA of lift current and a
feed-forward capacitor from sw to the lift node fixed it.

**Tap loaded by the level shift.** Too many PMOS gates on the tap moved the
reading by 32 to 49 mV. Fewer units and a trimmed bottom capacitor fixed it.

**Hold node unsettled at the strobe.** The settling time is about
C nVt / I, so the hold capacitor became 0.75 pF with about 4 uA of bleed.

**Reading high in the core.** The whole-core benches read 0.3 to 0.6 V
above the true peak at every corner, where the detector bench read within
0.113 V. A first look blamed the lift's reset kick (-65 mV, then +66 mV at
the tap), but a tt run with the monitor nodes saved showed the reading
alternating by 0.2 V from one control cycle to the next. A control cycle
holds 91.5 RF periods, so the strobe fell alternately near a crest and
between crests. The follower's gate capacitance coupled about 30 mV of the
lift swing into the hold every period, and the detector bench strobed only
between crests. The hold also never settled within the window after being
emptied, and the lift's capacitive divider carried about 84 fF of MOS load,
so its ratio moved by 3.5 % over the corners. The hold now feeds vdet
through a 4 ns filter, is bled harder in reset instead of emptied (the lift
is left alone), the lift divider is 150 fF to 570 fF, the follower is
half as wide, and the thresholds and the reading gain are re-centred. The
detector bench strobes on and between crests and reads within 0.115 V at
every corner. In the core the reading was still 0.25 V high at a settled
3.26 V crest and up to 0.6 V high during the start-up ramp at 2.6 V,
because the core's crest at the nominal load is broader than the bench's
broad crest.

**Reading follows the crest width.** The monitor was driven with the switch
node recorded in whole-core runs (nominal at tt and ss_hot, VSWR 10:1 at
ff_hot), and it gave the same readings as in the core to a few millivolts.
The tap and the lift follow the crest exactly (tap 0.1976 of sw, lift 0.771 V
above the tap at every code), but the follower's drop at the crest grows as
the crest narrows. The bank starts at code 15, where the crest is broadest
(about 310 ps above 80 % at ss_hot), and the crest narrows to about 195 ps
at code 0. The follower's V_GS at the crest grows by 40 to 60 mV at the
gate, which was first put down to weak inversion (its cause is given under
Follower in strong inversion at the crest). Through the 1:4 divider that is 0.25 to 0.35 V at sw, which is the
spread of the reading over the ramp (0.35 V at ss_hot, 0.33 V at tt, 0.25 V
at VSWR 10:1, ff_hot). Less bleed (1 uA and 0.5 uA), a follower of 4 um or
48 um and a 0.6 pF hold were replayed at ss_hot. The best spread was 0.30 V.
A larger gain from sw to the follower's gate would shrink the spread, but
the ladder is fed from the 1.0 V reference, and its 4.7 V tap would then
need more than 1.0 V, so the 1:4 divider is the largest it can take.

The detector bench's crest table had also aged. It came from an earlier
power stage (27.7 and 31.7 V/ns), while today's stage gives 19.2 V/ns at the
nominal load and 15.7 V/ns at VSWR 10:1 (code 7, tt). With the regenerated
table the bench read 0.15 to 0.42 V high at every corner and made 4 to 5
wrong decisions. The ladder taps moved from 0.765 and 0.819 vref to 0.814
and 0.868 vref, which centres the bench's two shapes. The bench then read
within 0.095 to 0.130 V at the five corners with no wrong decision, but
0.169 V at mean plus three sigma of ten mismatch samples at tt, because
the two shapes alone differ by 0.13 to 0.18 V. In the core the worst
reading at the nominal load fell from 0.60 to 0.32 V (ss_hot), and now
runs from 0.32 V high at code 15 to 0.02 V low when settled. At VSWR 10:1
the reading now runs low, down to 0.43 V low at ff_hot at code 0, and the
loop holds the true peak at up to 4.80 V (tt) rather than 4.26 to 4.34 V.
These figures come from signoff sim of the detector, nominal and vswr10
benches, the last with the loads at the model's new worst phases. The reading rows of the core and
the detector's mismatch row stand in signoff/pending, the former as out of
reach after three attempts.

**Replica current raised with the follower's density.** Raising the replica
followers' current 2.25 times to match the narrower detector follower
moved the thresholds by 77 mV where 27 mV was expected, and turned the
temperature trend over, so the bench read up to 0.28 V high. The replicas
keep 7.6 uA and the ladder taps take up the difference.

**Wrong hi decision near 4.9 V.** The second cut made one wrong hi decision
at ss_hot and in 2 of 10 mismatch samples at tt, with vdet only about 8 mV
above vth_hi, because the replica followers had about 10 mV of sigma each.
The replicas now have 2.1 and 2.6 mV.

**Follower in strong inversion at the crest.** Replays of the recorded
switch node at equal peaks (4.5 V, tt and ss_hot) split the growth of the
drop from the broadest crest of the core to the narrowest: 61 to 72 mV at
the gate, of which weak inversion accounts for 19 to 26 mV, the coupling of
the lift swing into the hold through the follower's gate for about 11 mV,
and the rest for the follower running at 30 to 66 uA for 100 to 200 ps,
in strong inversion. The 12/1.5 um follower became 40/0.45 um of the same
area, with the replica followers at the same length, which keeps it near
weak inversion at the crest. In the replays the reading's swing from
code 15 to code 0 fell from 0.19 to 0.33 V to 0.05 to 0.14 V.

**Short-channel followers spread the mismatch.** With the 0.45 um follower
and replicas, mean plus three sigma of ten samples at tt rose from 0.162 to
0.239 V on the two-shape bench.

**Frequency-rising divider rejected.** 230 ohm of rppd under the bottom
capacitors of the tap and the lift raised a narrow crest's tap by up to
19 % at tt and took out most of the width dependence. The boost grows with
(RC) squared, and rppd and cap_cmim move together at bcs and wcs, so the ss
corners read about 0.2 V high and the ff corners about 0.2 V low, and
re-centring put the 4.7 V tap at about 1.0 vref. After the best re-centring
the worst replay read 0.31 V off, so the divider was left as it was.

**Crest table too narrow.** Two shapes, 0.182 and 0.213 ns above 80 %, hid
a reading that ran from 0.36 V low to 0.29 V high over the widths the stage
makes (0.138 to 0.271 ns). The bench now drives a crest set of 18 shapes
cut from the stage at codes 15, 8 and 0, into the nominal load and a VSWR
10:1 load where the loop acts, at tt, ff_cold and ff_hot. The model deck's
note that the broad crest moved the trips by under 2 mV was wrong: on the
crest set, the trips referred to sw of the old design ran from 4.46 V on
the broadest shape to 5.07 V on the narrowest at tt, and 0.11 V apart on
the two old shapes (signoff sim of the model bench at tt, outside CI).

**One detector per shape too costly.** Eighteen detectors in one deck took
356 CPU-seconds at tt. The two extreme shapes keep their own detectors with
the comparators, and the other sixteen are sequenced four to a detector.

**Reading carried over from the previous cycle.** A fall from 5.0 to 2.5 V
left the next reading 40 to 60 mV high. Each sequenced detector now changes
height once, between shapes of similar width.

3 Comparator and phase generator
--------------------------------

**Comparator hysteresis.** A NAND SR latch loaded the latch nodes unequally,
which gave more than 2 mV of hysteresis. Equal inverters on both nodes and
a NOR SR latch fixed it.

**Kickback of 40 fC.** The large StrongARM input pair kicked the inputs. A
static preamplifier with 100 fF on its outputs brought it to about 1.3 fC.
Without those capacitors (see Preamplifier lag) it is 2.0 fC at the strobe.

**Offset sigma of 5 to 6 mV.** The latch mismatch was only weakly divided by
the preamplifier. Larger latch devices and a tail that holds at 1.2 V common
mode brought it under 2.6 mV at every corner.

**Output glitches.** Slow latch devices (L = 0.5 um) let both latch nodes
dip near 0.4 V. L = 0.26 um fixed most of it, but the buffers on the latch
nodes were still sized with a weak NMOS and a strong PMOS, so they tripped
above the level where both nodes dip together before splitting. At ff,
105 C and 1.14 V the output pulsed high for 0.1 ns near balance, which
compare_offset read as a -6.9 mV offset. The bench also tested the hi
comparator at 1.2 V common mode, above that supply. The buffers now trip at
0.39 to 0.52 V and the benches test at 0.6 and 0.8 V.

**Preamplifier lag.** One of ten mismatch samples at ss_cold latched the lo
comparator "below" with vdet 14 mV above vth_lo. The preamplifier had a
7 ns time constant (52 kohm and 100 fF) and sat 0.26 V on the "below" side
after reset, and vdet crossed vth_lo only 6 to 8 ns before the strobe. The
output capacitors are gone and the loads are lower with more current, so it
recovers in about 2 ns (compare_recovery).

**Decision memory without the dp/dn reset.** With the reset devices on dp
and dn removed, those nodes kept the charge of a decision at large
overdrive. The next decision at 5 mV was wrong with the input settled
10 ns before the strobe at tt, and 20 ns before it at ff_hot and ss_hot
(compare_recovery). One PMOS that equalizes dp and dn while clk is low
brought every corner back to 1 ns.

**Anti-hysteresis of the SR latch.** The set PMOS devices are gated by outp
and outn, and their gate capacitance depends on whether the output they
drive is high or low. With 1 um devices the comparator favoured the
opposite of its last decision by 0.2 mV. At minimum width it is under
50 uV.

**det_reset delay spread of 2.0x.** The second starved stage switched at
vdd minus the PMOS threshold, and the rppd and MIM corners moved together.
Restoring inverters and MOS gate capacitors brought the spread to 1.3x.

**Late reset release with the RC delay.** The RC delay that brought the
block to 8 transistors released det_reset 0.45 ns later at tt than the
starved stages, and the detector bench read 0.0986 V worst error against
0.0953 V before. Half of the loss came from the later release, which leaves
the detector less time to charge before the reading, and half from vref,
which the block no longer loads with 3.9 uA. The threshold inverter now
trips a little above mid supply and the rppd is 6 % shorter, so the reset
falls about 0.8 ns earlier at tt and the error is 0.0949 V.

4 Whole core and benches
------------------------

**First crest above 5.0 V at ff_cold.** The vswr10 bench at ff_cold read
5.30 V, with the cascode's gate-drain at 3.54 V, at the first crest after
rf_in starts. The bank is full (code 15) and the load is the high-impedance
phase of 10 deg, where the model predicts only 4.82 V. The feed coil charges
from zero for a whole half period, and the model's stage figures (first-cut
on-resistance and capacitance) understate that crest. The bank unit grew
from 135 fF to 200 fF, so code 15 holds more capacitance when the feed coil
dumps its first half period, and the first crest now reads at most 4.80 V
(make first-crest, ff_cold).

**Detector reads low on the mismatched waveform.** At tt the loop removed a
step at code 8 with a true cycle peak of 4.76 V, and then held code 7 at
4.83 V, so in the core the reading sits about 0.4 V below the peak. The
peak of 4.99 V at tt is the crest after that step. The detector bench
drives a half-sine hump, on which the reading is within 0.04 V, so the
replica scaling fits that shape and not the sharper crest of a mismatched
class-E drain. The detector bench moved to recorded class-E crests, and
the reading's dependence on the crest's width is described under
"Reading follows the crest width".

**Whole-core run too slow.** The first vswr10 deck took 3 ms a time point
with 350 points per RF period, so 3.3 us would have needed about an hour.
reltol 1e-3 with vntol 1e-4, abstol 1e-10 and chgtol 1e-13 cut the points
by half and the time by 2.4x, with the peak 14 mV lower over a 0.7 us run.

**Whole-core runs too costly for CI.** The fifth .ci/run took 690
CPU-minutes. ngspice evaluates every device at every time point of the
RF, and 175 of the core's 211 MOS devices sat in blocks that switch once a
control cycle. The kit buffers at the logic boundary went, and the
comparator, the level shifter and the phase generator were redrawn with
fewer transistors, which left 124. The r3_cmc resistors of the kit cost
about two thirds of a MOS device each (a run with ideal resistors in their
place took 14 % less), so they count as well. Trapezoidal integration then
moved from reltol 1e-4 at a 20 ps step to reltol 2e-3 at 22 ps. A 25 ps
step cost a quarter less again, but make converge at tt read the sg13_lv
drain 11 mV above the 5 ps run, more than a tenth of its margin.

**Series load capacitor of 1 F.** The first load files wrote an absent
capacitor as 1 F, which stopped a run at 450 ns with a time step too small.
Every load is now a series R-L-C whose spare element stays small in
reactance.

**Peaks read low by the solver.** At a 20 ps step, Gear integration read the
first crest of a stage run at ff_cold 58 mV below a 5 ps run, and reltol
1e-3 read the whole core's first crest 5.8 mV low. The benches use
trapezoidal integration at reltol 1e-4 and interpolate each crest. A
trapezoidal run then stopped with a time step too small at the end of the
supply ramp, on the antenna node, which had no DC path between C0 and the
load's series capacitor. A 1 Mohm return fixed it.

**Time points tripled by the drawn stage.** Magic extracts every gate finger
of the stage as a device, 535 in all, against 6 in the schematic. The
benches simulate the extraction with parallel fingers merged into
multi-finger devices.

**Whole core simulated with the schematic stage.** Once pa_stage was drawn,
the whole-core benches were meant to simulate its extraction, but their
cells files (build/signoff/clesta/spec/nominal/*/cells.spice of the .ci/run
of commit a38696d) held the schematic's devices. signoff puts a drawn
cell's extraction in place of its schematic only for the cells that a deck
instantiates itself, and the decks instantiate clesta_core, whose netlist
it takes from the schematic hierarchy. The extraction matters: at ff_hot,
code 1 and the VSWR 10:1 load of 130 deg, the model bench's held_peak deck
reads a settled peak of 4.32 V with the schematic stage and 4.13 V with
the extraction, and the extraction's wiring on the middle node (0.72 pF to
ground, 0.14 pF to sw) makes 0.14 V of that difference. tools/core_netlist.py
(make core) now writes the core's netlist with the extraction in place of
the schematic stage, and the configuration gives it to signoff as
clesta_core's netlist. The first runs on it (signoff sim nominal at each
corner) stopped at their measures with "no such vector
xcore.xpower_xstage_mid": signoff names the inner nets of a cell that it
simulates from a netlist as those of a flat extraction. The core netlist is
now flat, and the included measure files name their nets the same way.

**Cycle table past the vectors' end.** The vswr10 bench wrote its cycle
table with wrdata against the transient's time scale, so every row after
the last control cycle held memory beyond the vectors' end. The table is
now written from a plot of its own, whose scale is the start of each
cycle, and it has exactly one row a cycle.

**Out-of-reach records as sentences.** The fourth .ci/run reported the
two in-core reading rows as errors: their out_of_reach key held three
sentences, and signoff reads it as the paths of three record files. The
records now stand in doc/attempts, one file for each attempt.

**Comparison read as a redirect.** `let x = a > b` in ngspice's control
language is an output redirect, which voided the first nominal run at its
end. The decks use `gt`.

5 Model
-------

**Settled peak 10 to 14 % low.** The first model bench took the switch
node's capacitance from a rising ramp at 18.7 V/ns, and its settled peak at
VSWR 10:1 was 10 to 14 % below the transistors held at the same code (tt
4.149 against 4.606 V, ff_hot 3.916 against 4.447 V). On a rising edge the
middle node still charges through the cascode, which adds about 3 pF near
1.5 V, and the falling edge never gives that charge back until sw is below
about 1 V. The model's sw was still at 1.5 V when the switch turned on,
while the transistors' sw had rung down to 0 V. The sw_cap deck now drives
one sine period from trough to crest and back and measures the capacitance
on both crossings of each voltage, and the model keeps one charge curve for
each edge direction. The error is now 0.07 to 4.5 % at the five corners
(signoff sim of the model bench at each corner).

**Settled peak 7.6 % high at ff_hot.** Once the loads moved ff_hot to 130
deg, the model's settled peak at VSWR 10:1 read 4.45 V against 4.14 V for
the extracted stage held at the same code (fourth and fifth .ci/run). In
runs of the held_peak deck outside CI, the extraction's middle-node wiring
(0.72 pF to ground, 0.14 pF to sw) makes most of the gap to the schematic
stage, and sw rises there at up to 25 V/ns, against the 18.7 V/ns sine from
which the model's charge curves come. A 25 V/ns sine met ff_hot (5.6 %) and
missed ff_cold (6.2 %), so it was not kept. Not fixed yet: the row stands
in signoff/pending, with charge curves at two slews as the next step.
