# Clesta

Clesta is a self-protecting class-E power amplifier core for 915 MHz on IHP
SG13G2. It delivers 13 dBm into a 50 ohm antenna from a 1.2 V supply and
keeps its switch node at or below 5.0 V for any antenna up to VSWR 10:1. A
fixed-tuned class-E stage into such a mismatch sees its switch peak exceed five
times VDD. Clesta instead lowers the relative resonance q of its switch network
with a four-bit switched-capacitor bank, driven by a peak detector, two
StrongARM comparators and a SystemVerilog search with a dead zone.

The circuits are hand-written SPICE subcircuits on the PDK's devices
(sg13_lv, sg13_hv, cap_cmim, rppd). The feed coil and the output filter are
board parts of Q 25, so they belong to the testbenches.

## 1 Block diagram

```
 board                        clesta_core
 vdd --[L_feed 6.4 nH]--+---- sw ----------------------------------------------+
                        |      pa_driver -> pa_switch (sg13_lv + sg13_hv cascode)|
 rf_in ---------------------> gate          vcasc: rppd divider from vaux     |
                        |                                                     |
 antenna <--[C0]--[L0]--+      cap_bank (4 bits) <- level_shift x4 <- code    |
                               peak_detector -> vdet --+-> comparator hi --+   |
 vref 1.0 V ---------------->  threshold_ref -> vth ---+-> comparator lo --+-> clesta_search
 clk 10 MHz, rst_n --------->  phase_gen -> strobe, det_reset             alarm, code[3:0]
```

The search starts with the whole bank on (code 15) while rst_n is low. In
every 100 ns control cycle it adds one step of capacitance when the peak is
above 4.7 V, removes one below 4.4 V and holds in between. The alarm is set
on the fourth consecutive cycle above 4.7 V at code 15.

## 2 Results

RESULTS_TABLE

## 3 Use

Two commands set up and run everything on a fresh machine:

| Command | What it does |
|---|---|
| `make typ` | installs the Python packages, builds the logic, and runs the whole core at tt into the nominal load |
| `make check` | the project's tests (load generator, class-E model, netlist writer) |

Further targets:

| Command | What it does |
|---|---|
| `make loadpull CORNER=ss_hot GAMMA=0.82 PHASE=135` | the whole core from power-on at that antenna and corner: peak, settle time, final code, Pout and efficiency |
| `make loads` | regenerates loads/nominal.spice and loads/vswr10.spice with the model's worst phase at each corner |
| `make model-sweep CORNER=ff_cold` | not built yet (listed in signoff/pending) |
| `make extract` | not built yet (listed in signoff/pending) |

Gamma is referred to 50 ohm at the antenna side of the output filter, so the
loss of L0 always lies between that plane and sw. The load generator
(model/loads.py) uses scikit-rf and refuses a |Gamma| of 1 or more, a phase
that is not a number and an unknown corner.

## 4 Sign-off

The project is signed off by `signoff`, a tool it needs on the machine.
`signoff run signoff/clesta.toml` runs every bench at the locked corners and
holds each figure to the specification. Only a last line of SIGNOFF PASS is
signed off. Every row and part that is not met or not built yet is listed in
signoff/pending, which CI prints.

The tools used are ngspice 45 with d_cosim and Verilator, Yosys, Python 3.11
with NumPy, SciPy and scikit-rf, and the IHP SG13G2 PDK under PDK_ROOT.

## 5 Files

The files are laid out as below.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the cores clesta_power, clesta_monitor and clesta_core |
| rtl/ | clesta_search.sv and its d_cosim wrapper |
| benches/ | the sign-off decks (nominal, vswr10, detector, current) and block benches |
| loads/ | generated antenna loads, written by model/loads.py |
| model/ | the numpy class-E model and the load generator |
| flow/, tools/ | synthesis script and the netlist writer for the kit cells |
| doc/ | datasheet, design review and design failures |
| tests/ | pytest tests, planted faults |
