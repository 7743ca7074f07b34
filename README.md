# Clesta

Clesta is a self-protecting class-E power amplifier core for 915 MHz on IHP
SG13G2. It is designed to deliver 13 dBm into a 50 ohm antenna from a 1.2 V
supply and to keep its switch node at or below 5.0 V for any antenna up to
VSWR 10:1 that is present when the transmission starts. With its switch and
bank drawn and extracted, the core delivers 12.44 dBm at tt and at least
11.35 dBm and 48.2 % at every corner, and holds the VSWR 10:1 peak to
4.68 V or less at the five locked corners (section 2).
A fixed-tuned class-E stage into such a mismatch sees its switch peak
exceed five times VDD. Clesta instead lowers the relative resonance q of its
switch network with a four-bit switched-capacitor bank, driven by a peak
detector, two StrongARM comparators and a SystemVerilog search with a dead
zone.

The circuits are hand-written SPICE subcircuits on the PDK's devices
(sg13_lv, sg13_hv, cap_cmim, rppd, rsil). The feed coil and the output
filter are board parts of Q 25, so they belong to the testbenches.

## 1 Block diagram

```
 board                        clesta_core
 vdd --[L_feed 6.4 nH]--+---- sw ----------------------------------------------+
                        |      pa_driver -> pa_stage (drawn): sg13_lv switch, |
 rf_in ---------------------> gate          sg13_hv cascode, 4-bit bank      |
                        |                  casc_bias -> vcasc (rppd, rsil)    |
 antenna <--[C0]--[L0]--+                  level_shift x4 <- code            |
                               peak_detector -> vdet --+-> comparator hi --+   |
 vref 1.0 V ---------------->  threshold_ref -> vth ---+-> comparator lo --+-> clesta_search
 clk 10 MHz, rst_n --------->  phase_gen -> strobe, det_reset             alarm, code[3:0]
```

The cascoded switch and the bank with its switches form one drawn cell,
pa_stage, laid out by a Magic script (layout/pa_stage.tcl). Its extraction
is simulated with Magic's parallel gate fingers merged into multi-finger
devices (tools/merge_fingers.py): by the stage bench and the model bench,
which instantiate it, and by the whole-core benches, which simulate the
core from a flat netlist that tools/core_netlist.py writes around it
(`make core`). The block decks that instantiate clesta_power (first crest,
crossings, loss budget) hold the schematic stage. The other blocks are
simulated as schematics with junction areas and estimated wire loads.

The search starts with the whole bank on (code 15) while rst_n is low. In
every 100 ns control cycle it adds one step of capacitance when the peak is
above 4.7 V, removes one below 4.4 V and holds in between. The alarm is set
on the fourth consecutive cycle above 4.7 V at code 15.

## 2 Results

The figures below come from the eighth run of `.ci/run` on a clean clone
with an empty HOME (commit 97d98ca, eight cores, 2026-12-23), whose
`signoff run signoff/clesta.toml` simulated every bench at the five locked
corners and whose `signoff run signoff/clesta_stage.toml` judged the drawn
stage. The whole-core benches simulate the core's flat netlist with the
drawn pa_stage as its extraction (capacitance only, fingers merged) and
every other block as a schematic with junction areas and estimated wire
loads; the table calls this "core, stage extracted". The detector and
current benches are schematic, and the model rows come from the numpy model
on block runs of the same corner. The logic figures come from the RTL and
its routed netlist.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| Output power, nominal load | 11 dBm min | 11.35 dBm (13.34 at ff_cold) | ss_hot | core, stage extracted, nominal bench | met |
| Drain efficiency, nominal load | 45 % min | 48.2 % (56.3 at ff_cold) | ss_hot | core, stage extracted, nominal bench | met |
| Drain efficiency of the drawn stage alone | 45 % min | 48.2 % | ss_hot | extracted, stage bench (clesta_stage) | met |
| Peak from power-on, nominal load | 5.0 V max | 4.40 V | ff_cold | core, stage extracted, nominal bench | met |
| Peak from power-on, VSWR 10:1 at the model's worst phase | 5.0 V max | 4.68 V (first crest) | ff_cold | core, stage extracted, vswr10 bench | met |
| Same at the typical corner (function_typical) | 5.0 V max | 4.43 V | tt | core, stage extracted, vswr10 bench | met |
| Settling, VSWR 10:1 | 3 us max | 2.05 us | tt, ss_hot, ss_cold, ff_hot | core, stage extracted, vswr10 bench | met |
| sg13_lv drain peak, VSWR 10:1 | 1.5 V max | 1.43 V | ff_hot | core, stage extracted, vswr10 bench | met |
| Detector reading error, 2.5 to 5.0 V, crest set of 18 shapes | 0.15 V max | 0.305 V (reads high) | ss_hot | schematic, detector bench | missed, pending |
| Same with mismatch, mean plus three sigma of 10 seeds | 0.15 V max | 0.360 V | tt | schematic, detector bench | missed, pending |
| Wrong comparator decisions (project rows) | 0 | 2 (early hi trips on broad crests), 1 or 2 in each of 10 samples | tt | schematic, detector bench | missed, pending |
| Reading error in the core, every cycle (project rows) | 0.15 V max | 0.21 V VSWR 10:1, 0.33 V nominal | ss_hot | core, stage extracted | missed, pending |
| Worst sg13_hv gate voltage (project rows) | 3.3 V max | 3.07 V | ff_hot | core, stage extracted, both benches | met |
| Monitor and logic current | 300 uA max | 222.7 uA | tt | schematic, current bench | met |
| Loop sweep, reflections 0 to 0.82 at 36 phases | 5.0 V max | 4.85 V | ff_cold | model on block runs | met |
| Model against transistors, settled peak at VSWR 10:1 | 6 % max | 7.55 % | ff_hot | model and extracted stage held at the model's code | missed, pending |
| Stretch: loop sweep to a reflection of 0.9 | 5.0 V max | 4.91 V | ff_cold | model on block runs | printed |
| Stretch: VSWR 3:1 efficiency below the best fixed code | 6 points max | 1.42 points | ff_hot | model on block runs | printed |
| Search logic bench, 20000 cycles | 0 failures | 0 | | RTL in Icarus | met |
| Reset test, unknown outputs | 0 | 0 | | RTL in Icarus | met |
| Setup and hold slack, applied derate 5.00 % | 0 ns min | 29.07 ns and 0.18 ns | slow and fast Liberty | routed netlist, stock flow | met |
| Routing violations | 0 | 0 | | stock flow | met |
| DRC, LVS of pa_stage | 0 errors, match | 0, match | | Magic layout, kit's KLayout deck, netgen | met |

The fourth run (commit a38696d) had simulated the whole core with the
schematic stage, although this table then called it "stage extracted":
signoff puts an extraction in place of a schematic only for the cells that a
deck instantiates itself (Design failures, section 4). On the extraction the
VSWR 10:1 peaks are 0.07 to 0.25 V lower and the output power 0.13 to
0.17 dB lower.

The detector's reading depends on the crest's width. Its ladder taps are
set for the narrowest crests to read true, so broader crests read up to
0.3 V high. The detector and in-core reading rows stand in signoff/pending
with that residue, together with the detector's mismatch row and the
model's agreement at ff_hot. The model's settled code and peak from
power-on are held against the whole core in the vswr10 bench (project rows
model_code_agreement, 1 code at most, and model_settled_agreement, 5.81 %
at ff_hot). The eighth run took 161.8 CPU-minutes over both signoff
runs and 35 minutes of wall time on eight cores. Each whole-core
run took about five minutes on one core, eight at once (datasheet, section 6). The eighth run ended in SIGNOFF FAIL, because the planted fault unscaled_replica targets detector_reading, which fails without it, so signoff judged that the fault can catch nothing. That fault now stands in signoff/pending, and the whole `.ci/run` has not been repeated since.

## 3 Use

Two commands set up and run everything on a fresh machine:

| Command | What it does |
|---|---|
| `make typ` | installs the Python packages, builds the logic and the drawn stage, and runs the whole core at tt into the nominal load (5.4 minutes of one core from a fresh clone, commit e360298) |
| `make check` | the project's tests (load generator, class-E model and its inputs, block-run parsing, netlist writer, core netlist, crest interpolation, finger merge, stress measures, the converge table and the CPU timer) |

`make typ` ends with an error while a row of the nominal bench is missed,
because `signoff sim` then exits non-zero. At present core_reading_nominal
is missed (0.24 V against 0.15 V at tt), so it does.

Further targets:

| Command | What it does |
|---|---|
| `make loadpull CORNER=ss_hot GAMMA=0.82 PHASE=135` | the whole core from power-on at that antenna and corner: peak, settle time, final code, Pout and efficiency (5.7 minutes of one core from a fresh clone, commit e360298) |
| `make loads` | regenerates loads/nominal.spice and loads/vswr10.spice with the model's worst phase at each corner |
| `make core` | writes build/core/clesta_core.spice, the flat core netlist that the whole-core benches simulate: schematic blocks around the drawn stage's merged extraction |
| `make extract` | draws pa_stage, writes build/extracted/pa_stage.spice and its merged form, and prints signoff's DRC, LVS and wiring capacitance |
| `make first-crest CORNER=ff_hot` | the driver, switch and bank from rest at code 15, 12 phases at a reflection of 0.818: the first crest and peak of each |
| `make converge BENCH=vswr10 CORNER=ff_cold` | that whole-core bench with its own solver settings and at reltol 1e-4 with a 5 ps step, both at once, and a table of every figure of the two runs in build/converge/ |
| `make cpu-time` | the vswr10 bench run for 33 control cycles (3.3 us from power-on) at ff_cold, or at CORNER, and the CPU minutes it took |
| `make crossings` | each block's shortest bench at the crossings of the ranges (slow and cold at 1.26 V, fast and hot at 1.14 V, passives against transistors) |
| `make model-sweep CORNER=ff_cold` | the model bench at that corner (block runs of the switch, bank, detector and comparators, then the numpy model from power-on over reflections of 0 to 0.9 at 36 phases), and its contours of peak, settled code and efficiency on Smith charts in build/model_sweep/ff_cold.png |
| `make logic-bench`, `make logic-reset` | the search RTL's self-checking bench and reset test in Icarus |
| `bash flow/run_flow.sh` | the search logic through the stock OpenROAD flow, timed at the slow and fast corners |

Gamma is referred to 50 ohm at the antenna side of the output filter, so the
loss of L0 always lies between that plane and sw. The load generator
(model/loads.py) uses scikit-rf and refuses a |Gamma| of 1 or more, a phase
that is not a number and an unknown corner.

## 4 Sign-off

The project is signed off by `signoff`, a tool it needs on the machine.
`signoff run signoff/clesta.toml` runs every bench at the locked corners and
holds each figure to the specification, and `signoff run
signoff/clesta_stage.toml` holds the drawn stage to DRC, LVS and its own
efficiency row. Only a last line of SIGNOFF PASS is
signed off. Every row and part that is not met or not built yet is listed in
signoff/pending, which CI prints.

The tools used are ngspice 45 with d_cosim and Verilator, Yosys, OpenROAD,
Magic, netgen and KLayout, Python 3.11 with NumPy, SciPy, scikit-rf and Matplotlib, and
the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk).

## 5 Files

The files are laid out as below.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the cores clesta_power, clesta_monitor and clesta_core |
| layout/ | the Magic script of pa_stage and its plot script |
| rtl/ | clesta_search.sv and its d_cosim wrapper |
| benches/ | the sign-off decks (nominal, vswr10, detector, current, stage), their control includes, the crest table, the model bench's block decks, block benches and logic benches |
| loads/ | generated antenna loads, written by model/loads.py from the block figures in loads/blocks (copies of the model bench's blocks.json) |
| model/ | the numpy class-E model, its block runs (model/blocks.py with the decks in benches/model), the model bench and the load generator |
| flow/ | synthesis scripts, the stock-flow settings and the timing script |
| tools/ | the netlist writer for the kit cells, crest interpolation, finger merge, stress measures, crest shapes and the datasheet plots |
| doc/ | datasheet, design review and design failures |
| tests/ | pytest tests, planted faults |
