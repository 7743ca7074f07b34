Design review
=============

The plan was reviewed before design work by reviewers who had no part in
it. Each finding below was worked as a concrete case, fixed in the plan and
then carried into the circuits. The table gives the failing case, its
severity, the fix (or the reason for none) and the run that covers it.

1 Findings of the first review
------------------------------

The findings are listed in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a 75 ohm nominal load the Q 25 coils leave 10.1 dBm at ss_hot,
       short of 11 dBm.
     - serious
     - Nominal load of 50 ohm and the network rescaled (6.4 nH feed, 2.4 pF at
       sw, 43 nH and 0.70 pF filter, 3.3 ohm stack).
     - nominal bench, pout_nominal at every corner
   * - R2
     - A 2.5 V peak puts 0.5 V on the detector follower, below the sg13_hv
       threshold at ss_cold, so the reading floors near 4.3 V.
     - serious
     - An sg13_hv PMOS source follower, biased only while acquiring, lifts
       the tap by about 0.95 V ahead of the NMOS follower, in the detector
       and in both replica paths. A small capacitor from sw to the lift node
       carries its RF current. At a 2.5 V peak vdet reaches 0.58 V at
       ss_cold, so the follower conducts.
     - detector bench, the readings at 2.5 V (reading_crest_*_step0_v) and
       error_v at every corner
   * - R3
     - The follower conducts only at the crest, so an equal replica reads
       0.4 to 0.6 V low and the loop settles above 5.0 V.
     - serious
     - Each replica follower runs at twice the detector's bleed with 1.31 um
       against the detector's 8 um, a ratio of 12.2 at equal bleed (not the
       planned 14). The width was found from two tt runs at 1.42 and 1.22 um
       and interpolated. On the whole core the reading is still about 0.4 V
       low (listed open).
     - detector bench, error_v; vswr10 bench at every corner
   * - R4
     - An off bank switch's drain follows 0.85 of the sw swing, so its
       drain-gate reaches 4 V at a 5.0 V peak.
     - serious
     - A cap_cmim from each switch drain to vss of 0.5 of its bit, with the
       off bank counted in the 2.4 pF.
     - nominal and vswr10 benches, bank_vgd0_v to bank_vgd3_v
   * - R5
     - A rail-to-rail shifter on vaux puts 3.465 V on the bank gates at
       ff_cold.
     - serious
     - The shifters run from a rail one PMOS drop below vaux.
     - nominal and vswr10 benches, bank_vgs figures at ff_cold
   * - R6
     - With rf_in idle the search walks to code 0, and the next start peaks
       at 5.3 to 5.6 V.
     - serious
     - rst_n is the transmit enable; code 15 is held while it is low, and the
       shifters hold the bank on while vdd is absent or rst_n is low.
     - every whole-core bench starts with rst_n low; logic bench (pending)
   * - R7
     - A binary carry (7 to 8) briefly sits near code 0 and peaks at 5.1 to
       5.45 V at ff.
     - serious
     - Make before break in the level shifter: its falling edge is delayed
       by more than 2 ns.
     - nominal and vswr10 benches, step_peak_v
   * - R8
     - 30 pF on vcasc from a 50 uA divider is still near 0.3 V when the drive
       starts.
     - serious
     - rf_in starts 300 ns after vaux, and the divider is sized for a 50 ns
       time constant.
     - nominal and vswr10 benches, vcasc_at_rf_v and cascode_vgd_v
   * - R9
     - A whole-core run takes 10 to 25 minutes, not 3 to 6.
     - moderate
     - Benches of 2.4 us and 3.3 us, faults aimed at the detector bench, and
       one timed vswr10 run.
     - timed vswr10 run at tt (README)
   * - R10
     - The detector error split left the divider error outside it.
     - moderate
     - The divider at 0.25 % inside a 2.5, 12, 10 and 5 mV split.
     - detector bench, error_v at ss_hot and ss_cold
   * - R11
     - det_reset must outlast a bank step, and vdet carries twice the
       kickback of each threshold.
     - moderate
     - Phase generator delay of 8 to 15 ns at every corner; hold capacitors
       sized for under 1 mV of kickback.
     - detector bench with both comparators strobing
   * - R12
     - The worst phase at VSWR 10:1 moves with the code.
     - moderate
     - The worst phase is the one where the model's run from power-on with
       the loop on peaks highest.
     - loads/vswr10.spice, written by model/loads.py

A stopped clk freezes the code with no fail-safe. No clock monitor is asked
for, so this stays a stated limitation of the datasheet.

2 Findings of the second review
-------------------------------

The second review read the plan and the requirements without simulating.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A high comparator that never reports passes every row, because no
       bench needs the 4.7 V path.
     - serious
     - The detector bench counts latched decisions of both comparators that
       are wrong while the true peak is more than 0.15 V from a threshold.
       It found one wrong hi decision at ss_hot and two in ten mismatch
       samples, which stay open.
     - detector bench, wrong_decisions (rows detector_decisions and
       detector_decisions_mismatch)
   * - S2
     - No fast, hot corner, where the sg13_lv drain sits highest.
     - serious
     - Not fixed yet. The locked corners have no such corner, so the case is
       listed open. At ff_cold the drain now reads 1.42 V at VSWR 10:1.
     - signoff/pending (ff_hot_corner)
   * - S3
     - A model that ranks phases by settled peaks misses the first crest at
       code 15 into a light load.
     - serious
     - The model integrates every load from power-on with zero coil current
       at code 15 and ranks phases by the highest peak of the whole run. The
       case held: at ff_cold the transistors reach 5.30 V at that first
       crest where the model, with first-cut stage figures, predicts 4.82 V.
       Corners that share a supply also share one phase.
     - vswr10 bench at ff_cold (vswr10_peak, pending)
   * - S4
     - Gamma at the sw pad makes half of the VSWR 10:1 loads need a negative
       resistance.
     - serious
     - Gamma is referred to 50 ohm at the antenna side of the output filter,
       with the Q 25 loss of L0 between that plane and sw, in the model and
       in the benches.
     - tests/test_loads.py; model/network.py

3 Findings on the first whole core
----------------------------------

The first whole core (schematic, four corners) was read as netlists and
waveforms, with short runs at one corner. The locked corners gained ff_hot,
the loop sweep moved to every slow and fast corner, and the mismatch row now
judges mean plus three sigma. No limit was eased. The runs named below are
described in the datasheet, section 4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At tt, code 7, VSWR 10:1, the detector read 4.49 V against a true
       4.84 V: the lift node of the PMOS level shift lagged the 30 V/ns
       crest, so the loop stepped down at a true 4.76 V.
     - serious
     - The lift node is its own 1:4 capacitive divider from sw (150 fF from
       sw, 570 fF to vss less its MOS loads), so the shift PMOS carries only
       its bias at the crest and the reading no longer depends on the crest's
       slope. The hold feeds vdet through a 4 ns filter, so the reading no
       longer depends on the strobe's phase against the carrier, and reset
       bleeds the hold instead of emptying it. The detector bench drives the
       crest set cut from power-stage runs (codes 15, 8 and 0, nominal and
       VSWR 10:1 loads, tt, ff_cold and ff_hot) and strobes on and between
       crests.
     - detector bench, error_crest_*_v of every shape at every corner;
       core_reading_nominal and core_reading_vswr10, every control cycle in
       the whole core, where the case still holds in another form: the
       reading follows the crest's width as the code changes (up to 0.32 V
       high at code 15, 0.28 V low at code 0 into VSWR 10:1), which stands
       in signoff/pending (see D2)
   * - C2
     - The first crest at ff_cold, code 15, phase 10 deg, reached 5.30 V.
     - serious
     - The bank unit grew from 135 fF to 200 fF, so code 15 holds more
       capacitance when the feed coil dumps its first half period of
       current. A softer start would need an enable and a timer in the
       driver. The first-crest sweep reads at most 4.80 V at ff_cold and
       4.51 V at ff_hot, at 0 deg, with the first crest the highest at every
       phase.
     - make first-crest (datasheet, section 5); vswr10_peak at every corner
   * - C3
     - In reset the detector follower's gate-drain reached 3.465 V at
       ff_cold, with its drain and the lift mirror on vaux.
     - serious
     - The follower's drain, the lift mirror and each replica run from a
       rail one sg13_hv PMOS drop below vaux, at most 2.94 V, and the bias
       mirror switches off with vdd. The worst monitor gate voltage is
       2.90 V (ff_hot, follower in reset).
     - benches/blocks/monitor_stress.sp in every supply state;
       hv_gate_nominal and hv_gate_vswr10 print every sg13_hv device
   * - C4
     - The mismatch row passed on the largest of ten samples, about 1.5
       sigma, with 10 mV of sigma in each replica follower.
     - serious
     - The row judges mean plus three sigma. Followers and shifts are sized
       for 0.75 to 2.6 mV of sigma at the tap (36 um2 for the detector's
       devices, 4.5 and 7.5 um2 for the replicas').
     - detector_mismatch and detector_decisions_mismatch, ten seeds
   * - C5
     - The peak rows were read with relaxed solver settings, 14 mV low.
     - serious
     - The whole-core benches run trapezoidal integration at reltol 2e-3 and
       a 22 ps step, and each crest is interpolated from its three highest
       samples (tools/crest.py). Gear had read a stage crest 58 mV low at
       the same step. Against a 5 ps run at reltol 1e-4 every figure with a
       limit moves by less than a tenth of its margin at tt and ff_cold,
       the vswr10 crest by 17 mV at most.
     - make converge at tt and ff_cold (datasheet, section 6)
   * - C6
     - Corners that share a supply shared a load, and the level shifter's
       rail read 3.04 V at ff_hot.
     - moderate
     - The load file's control block finds the run's corner by supply and
       temperature and alters the load to that corner's phase. The
       shifter's limiter is 10 um, so its rail holds 2.96 V at ff_hot
       with every gate high in reset.
     - vswr10 at all five corners; power_shift at ff_hot
   * - C7
     - The flow script printed its own derate setting.
     - moderate
     - The timing script times the worst setup and hold paths before and
       after the derate and prints the derate that the tool applied.
     - logic_derate, with the planted fault dropped_derate
   * - C8
     - 45.4 % and 11.43 dBm at ss_hot before any layout loss.
     - moderate
     - A 2000 um switch, a 1.45 pF mid capacitor, a faster driver and a
       cascode bias that tracks temperature. The loss budget at ss_hot is
       given in the datasheet, section 4.
     - nominal at ss_hot (48.2 %, 11.36 dBm, stage extracted, fifth
       .ci/run, commit d7ad1b9); stage bench (clesta_stage); power_loss
       at ss_hot (schematic stage)
   * - C9
     - 235 CPU-minutes for the first core's CI with four corners.
     - moderate
     - The drawn stage is simulated with its parallel fingers merged, the
       detector lost 16 of its 27 transistors, and trtol stays at 7 beside
       the logic bridges. The benches start from the all-zero state (uic),
       which the 0 V ramp of every source defines. CI prints the CPU time of
       each signoff run. The comparator, the level shifter and the phase
       generator were redrawn with fewer transistors, the kit buffers at the
       logic boundary went, and the whole-core benches run at reltol 2e-3
       and 22 ps, so the core has 124 MOS devices in place of 211. The
       sixth .ci/run took 101.5 CPU-minutes with five corners and 24
       minutes on eight cores, and one 3.3 us whole-core run takes 6.05
       CPU-minutes alone.
     - .ci/run, cpu_minutes lines; make cpu-time (datasheet, section 6)

4 Findings on the core after the cheaper runs
---------------------------------------------

The core of the sixth ``.ci/run`` (commit edd0ca4) was run at review with
``make loadpull`` at loads where the loop must hold capacitance, and its
detector and model were read against those runs. The table gives each
finding, its fix and the run that covers it. D1, D3 and D5 are not closed
yet and stand in signoff/pending (antenna_change, lv_drain_120deg).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At every corner the vswr10 bench walks from code 15 to code 0, so a
       dead detector or a hi comparator that never reports gives the same
       trace, and no protection row can fail on a broken loop.
     - serious
     - Not built yet: an antenna change during transmission in a whole-core
       bench at every corner, and a planted broken upward path that fails a
       row.
     - none yet; signoff/pending, antenna_change
   * - D2
     - The detector read narrow crests 0.22 to 0.33 V low, so the loop
       stopped stepping down at a true 4.6 to 4.8 V (ff_cold 110 deg code 6
       and 4.63 V, ff_hot 90 deg code 1 and 4.75 V, tt 100 deg code 0 and
       4.59 V).
     - serious
     - The follower is 80/0.45 um, wide and short, so it stays near weak
       inversion at the crest, with a 0.8 pF hold and replicas enlarged at
       its current density. The detector bench drives a crest set of 18
       shapes. The ladder taps are set for the narrowest crests of the set
       to read true over the corners, so broader crests read high. A
       frequency-rising divider and a longer follower were tried and not
       kept (doc/attempts). From power-on the loop now settles at a true
       4.42 V at ff_cold 110 deg (code 9) and 4.39 V at ff_hot 90 deg
       (code 5). The residue of 0.2 V at sw, high on broad crests, misses
       the 0.15 V rows (signoff/pending).
     - detector bench on the crest set, every corner and ten samples;
       core_reading_nominal and core_reading_vswr10 at every corner;
       sweep_false_alarms and sweep19_false_alarms at every corner;
       make loadpull at ff_cold 110 deg and ff_hot 90 deg (datasheet,
       section 5)
   * - D3
     - After an antenna step at 2.3 us the loop held 4.90 V at ff_cold and
       4.85 V at ff_hot, with a first cycle of 5.25 V.
     - serious
     - D2's detector. Rows that hold the peak through a gradual antenna
       change at every corner are not built yet. The abrupt step is a
       stated limitation (datasheet, section 7).
     - none yet; signoff/pending, antenna_change
   * - D4
     - The model's detector was one straight line on a single crest shape,
       so it predicted codes 2 to 4 steps higher and peaks 0.16 to 0.34 V
       lower than the transistors.
     - serious
     - The model bench runs the detector on every shape of the crest set at
       two heights, and the model's trip points follow a line in the
       logarithm of the crest's width above half its peak, which it takes
       from every RF period of its own waveform. The VSWR 10:1 load file
       and the load of make loadpull carry the model's settled code and
       peak, and the vswr10 bench prints the transistors' against them. The typed-in first-cut stage figures
       are gone. At ff_cold 110 deg the model gives code 10 and 4.37 V
       against the transistors' code 9 and 4.42 V, and at ff_hot 90 deg
       code 5 and 4.41 V against code 5 and 4.39 V.
     - model bench at every corner; model_code_agreement and
       model_settled_agreement in the vswr10 bench; make loadpull at
       ff_cold 110 deg and ff_hot 90 deg
   * - D5
     - The sg13_lv drain reached 1.483 V from power-on at ff_cold 110 deg
       and 1.56 V in the cycle of an antenna step.
     - serious
     - Not built yet. From power-on at ff_cold 110 deg it now reaches
       1.459 V (make loadpull).
     - signoff/pending, lv_drain_120deg
   * - D6
     - The fifth ``.ci/run`` took 690 CPU-minutes.
     - moderate
     - See C9: 124 MOS devices in the core and solver settings chosen from
       each figure's margin.
     - make cpu-time; .ci/run, cpu_minutes lines
