#------------------------------------------------------------------
# Makefile  Clesta build, runs and tests
#------------------------------------------------------------------
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
SIGNOFF  ?= signoff
CONFIG   := signoff/clesta.toml
STAGE    := signoff/clesta_stage.toml
MAGICRC   = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KIT_CELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CORNERS  := tt ss_hot ss_cold ff_cold ff_hot
CREST    := post = "python3 tools/crest.py crest.txt peak_v lv_drain_peak_v"
# a [[bench]] table for a copy of a whole-core deck: name, deck, minutes
CORE_BENCH = printf '[[bench]]\nname = "%s"\ndeck = "%s"\n%s\nminutes = %s\n' '$(1)' '$(2)' '$(CREST)' '$(3)'

CORNER   ?= tt
GAMMA    ?=
PHASE    ?=

export TMPDIR := /tmp

.PHONY: all setup build cosim synth hv layout merged core loads typ loadpull converge cpu-time first-crest crossings model-sweep extract logic-bench logic-reset check clean

all: build

# Python packages the model, the load generator and the tests import
setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

build: setup cosim synth hv layout merged core

# sg13_hv stress measures of the whole-core benches, from the netlists
hv: build/hv/hv_stress.ctl

# The benches simulate the core from its flat netlist (make core), so the
# nets are named as there.
build/hv/hv_stress.ctl: tools/hv_stress.py benches/core_board.inc $(wildcard spice/*.spice)
	$(PYTHON) tools/hv_stress.py --flat benches/core_board.inc spice build/hv

# search RTL as a d_cosim library
cosim: build/cosim/clesta_search.so

build/cosim/clesta_search.so: rtl/clesta_search.sv rtl/cosim/clesta_search_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module clesta_search_cosim \
	    ../../rtl/cosim/clesta_search_cosim.sv ../../rtl/clesta_search.sv > vlnggen.log 2>&1 \
	    || { tail -20 vlnggen.log; exit 1; }
	@# vlnggen names its library after a .v source; with .sv sources it writes ".so"
	mv build/cosim/.so $@

# search RTL onto kit cells, as a transistor netlist
synth: build/synth/clesta_search.spice

build/synth/clesta_search.spice: rtl/clesta_search.sv flow/synth.ys tools/netlist_spice.py
	mkdir -p build/synth/lib
	ln -sf $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/synth/lib/typ.lib
	yosys -q -l build/synth/yosys.log -s flow/synth.ys
	$(PYTHON) tools/netlist_spice.py build/synth/clesta_search.json \
	    $(KIT_CELLS)/spice/sg13g2_stdcell.spice $@ --top clesta_search

# drawn switch stage, as GDS
layout: build/layout/pa_stage.gds

build/layout/pa_stage.gds: layout/pa_stage.tcl
	rm -f $@ && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pa_stage.tcl < /dev/null > build/layout/magic.log 2>&1
	@# Magic exits 0 after a script error, so the log and the GDS are checked instead
	@! grep -q "^Error" build/layout/magic.log || { grep "^Error" build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# committed load files; the VSWR 10:1 phases come from the model on the block
# figures in loads/blocks, which are copies of the model bench's blocks.json
loads: setup
	$(PYTHON) -m model.loads nominal -o loads/nominal.spice
	$(PYTHON) -m model.loads vswr10 -o loads/vswr10.spice --blocks $(sort $(wildcard loads/blocks/*.json))

# whole core at tt into the nominal load
typ: build
	$(SIGNOFF) sim $(CONFIG) nominal --corner tt

# whole core at one load and corner
loadpull: build
	@test -n "$(GAMMA)" || { echo "loadpull: give GAMMA, e.g. GAMMA=0.82" >&2; exit 2; }
	@test -n "$(PHASE)" || { echo "loadpull: give PHASE in degrees, e.g. PHASE=135" >&2; exit 2; }
	mkdir -p build/loadpull
	$(PYTHON) -m model.loads point --gamma '$(GAMMA)' --phase '$(PHASE)' --corner '$(CORNER)' \
	    --blocks loads/blocks/$(CORNER).json -o build/loadpull/load.spice
	sed -e '1s#.*#loadpull: whole core from power-on at |Gamma| $(GAMMA), $(PHASE) deg, $(CORNER)#' \
	    -e 's#loads/vswr10.spice#build/loadpull/load.spice#' benches/vswr10.sp > build/loadpull/loadpull.sp
	{ echo 'include = "$(CONFIG)"'; $(call CORE_BENCH,loadpull,build/loadpull/loadpull.sp,60); } \
	    > build/loadpull/loadpull.toml
	$(SIGNOFF) sim build/loadpull/loadpull.toml loadpull --corner '$(CORNER)'

# one whole-core bench with its own solver settings and at reltol 1e-4 with
# a 5 ps step, side by side, every figure it prints
BENCH ?= vswr10
FINE_OPTIONS := method=trap reltol=1e-4 vntol=1e-4 abstol=1e-10 chgtol=1e-13
CONVERGE_RUN  = build/signoff/converge.sim.$(1)/spec/$(1)/$(CORNER)
converge: build
	@case "$(BENCH)" in vswr10|nominal) ;; *) echo "converge: BENCH is vswr10 or nominal" >&2; exit 2 ;; esac
	rm -rf build/converge && mkdir -p build/converge
	sed -e 's/^\.option .*/.option $(FINE_OPTIONS)/' -e 's/^tran [^ ]* \([^ ]*\) 0 [^ ]* uic$$/tran 5p \1 0 5p uic/' \
	    benches/$(BENCH).sp > build/converge/fine.sp
	@grep -q '^tran 5p .* 0 5p uic$$' build/converge/fine.sp && grep -q '^\.option $(FINE_OPTIONS)$$' build/converge/fine.sp \
	    || { echo "converge: no .option or tran line to replace in benches/$(BENCH).sp" >&2; exit 1; }
	{ echo 'include = "$(CONFIG)"'; \
	  $(call CORE_BENCH,standard,benches/$(BENCH).sp,240); \
	  $(call CORE_BENCH,fine,build/converge/fine.sp,480); } \
	    > build/converge/converge.toml
	$(SIGNOFF) sim build/converge/converge.toml standard --corner '$(CORNER)' > build/converge/standard.log 2>&1 & \
	$(SIGNOFF) sim build/converge/converge.toml fine --corner '$(CORNER)' > build/converge/fine.log 2>&1; \
	fine=$$?; wait $$!; standard=$$?; \
	$(PYTHON) tools/converge_table.py $(call CONVERGE_RUN,standard) $(call CONVERGE_RUN,fine) \
	    | tee build/converge/$(BENCH)_$(CORNER).txt; \
	test $$standard -eq 0 -a $$fine -eq 0

# CPU time of one 3.3 us whole-core run from power-on: the vswr10 bench
# run for 33 control cycles, alone, at CORNER (ff_cold unless given)
CPU_CORNER := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ff_cold)
cpu-time: build
	rm -rf build/cpu_time && mkdir -p build/cpu_time
	sed 's/^let cycles = 25$$/let cycles = 33/' benches/vswr10.sp > build/cpu_time/vswr10_33.sp
	@grep -q '^let cycles = 33$$' build/cpu_time/vswr10_33.sp \
	    || { echo "cpu-time: no 'let cycles = 25' line to replace in benches/vswr10.sp" >&2; exit 1; }
	{ echo 'include = "$(CONFIG)"'; $(call CORE_BENCH,vswr10_33,build/cpu_time/vswr10_33.sp,120); } \
	    > build/cpu_time/cpu_time.toml
	$(PYTHON) tools/cpu_time.py $(SIGNOFF) sim build/cpu_time/cpu_time.toml vswr10_33 --corner '$(CPU_CORNER)' --samples 0

# first crests from rest at code 15, |Gamma| 0.818 at 12 phases; this target defaults to ff_cold
FIRST_CREST_PHASES := 0 30 60 90 120 150 180 210 240 270 300 330
FIRST_CREST_CORNER := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ff_cold)
FIRST_CREST_LOG     = build/signoff/first_crest.sim.power_first_crest/spec/power_first_crest/$(FIRST_CREST_CORNER)/run.log

first-crest: build
	@test -n "$(filter $(FIRST_CREST_CORNER),$(CORNERS))" -a "$(words $(FIRST_CREST_CORNER))" = 1 || \
	    { echo "first-crest: unknown corner '$(FIRST_CREST_CORNER)', give one of: $(CORNERS)" >&2; exit 2; }
	mkdir -p build/first_crest
	: > build/first_crest/loads.spice
	for phase in $(FIRST_CREST_PHASES); do \
	    $(PYTHON) -m model.loads point --gamma 0.818 --phase $$phase --corner '$(FIRST_CREST_CORNER)' \
	        -o build/first_crest/load_$$phase.spice > /dev/null || exit 1; \
	    { echo ".subckt load_$$phase ant"; cat build/first_crest/load_$$phase.spice; echo ".ends"; } \
	        >> build/first_crest/loads.spice; \
	done
	printf 'include = "$(CONFIG)"\n[[bench]]\nname = "power_first_crest"\ndeck = "benches/blocks/power_first_crest.sp"\nminutes = 20\n' \
	    > build/first_crest/first_crest.toml
	$(SIGNOFF) sim build/first_crest/first_crest.toml power_first_crest --corner '$(FIRST_CREST_CORNER)'
	@awk -v phases='$(FIRST_CREST_PHASES)' -v corner='$(FIRST_CREST_CORNER)' ' \
	    $$2 == "=" && NF == 3 { value[$$1] = $$3 } \
	    END { \
	        printf "first crest at code 15, |Gamma| 0.818, %s\n", corner; \
	        printf "%9s %14s %10s %7s %12s\n", "phase_deg", "first_crest_v", "peak_v", "cycle", "mid_peak_v"; \
	        count = split(phases, list, " "); \
	        for (i = 1; i <= count; i++) { p = list[i]; \
	            printf "%9s %14.3f %10.3f %7s %12.3f\n", p, value["first_crest_v_" p], value["peak_v_" p], \
	                value["peak_cycle_" p], value["mid_peak_v_" p] } \
	        printf "worst %.3f V at %s deg, mid %.3f V\n", value["worst_peak_v"], value["worst_phase_deg"], \
	            value["worst_mid_peak_v"] }' $(FIRST_CREST_LOG)

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS       := ss_cold_high ff_hot_low ss_hot_fast_passives ff_cold_slow_passives
CROSSING_BENCHES := detector power_loss power_shift power_vcasc compare_offset compare_delay \
                    compare_phase compare_recovery monitor_stress
crossings: build
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    echo "$$bench $$corner"; done; done | \
	xargs -P 4 -n 2 sh -c '$(SIGNOFF) sim benches/blocks/crossings.toml $$0 --corner $$1 --samples 0 \
	    --out build/signoff/crossing_$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; \
	    echo "$$0 $$1 exit $$?"; grep "^row\|Error\|error" build/crossings/$$0_$$1.log | head -5'

# model bench at one corner, then its load-pull contours on Smith charts
MODEL_CONFIG ?= $(CONFIG)
MODEL_DIR     = build/signoff/model_sweep_$(CORNER)/spec/model/$(CORNER)

model-sweep: build
	@test -n "$(filter $(CORNER),$(CORNERS))" -a "$(words $(CORNER))" = 1 || \
	    { echo "model-sweep: unknown corner '$(CORNER)', give one of: $(CORNERS)" >&2; exit 2; }
	rm -f build/model_sweep/$(CORNER).png $(MODEL_DIR)/model_sweep.npz
	@# a missed row still leaves a sweep to draw, so the plot is made before signoff's status is returned
	$(SIGNOFF) sim $(MODEL_CONFIG) model --corner '$(CORNER)' --samples 0 --out build/signoff/model_sweep_$(CORNER); \
	status=$$?; \
	test -f $(MODEL_DIR)/model_sweep.npz || { echo "model-sweep: the model bench left no sweep" >&2; exit 1; }; \
	$(PYTHON) tools/plot_model_sweep.py $(MODEL_DIR)/model_sweep.npz build/model_sweep/$(CORNER).png && exit $$status

# extracted pa_stage with its parallel fingers merged, which every bench
# that holds the stage simulates
merged: build/extracted/pa_stage_merged.spice

build/extracted/pa_stage_merged.spice: build/layout/pa_stage.gds spice/pa_stage.spice tools/merge_fingers.py
	$(SIGNOFF) extract -D merged= $(STAGE) pa_stage
	$(PYTHON) tools/merge_fingers.py build/extracted/pa_stage.spice $@

# the whole core as the whole-core benches simulate it: schematic blocks
# around the drawn stage's extraction
core: build/core/clesta_core.spice

build/core/clesta_core.spice: tools/core_netlist.py build/extracted/pa_stage_merged.spice $(wildcard spice/*.spice)
	$(PYTHON) -m tools.core_netlist spice build/extracted/pa_stage_merged.spice \
	    $(KIT_CELLS)/spice/sg13g2_stdcell.spice $@

# extracted pa_stage, then its DRC, LVS and wiring figures
extract: layout merged
	$(SIGNOFF) run $(STAGE) --only drc,lvs,pex -v

# search logic: self-checking bench and reset test, in Icarus
logic-bench:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/bench benches/logic/clesta_search_tb.sv rtl/clesta_search.sv
	vvp -n build/logic/bench

logic-reset:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset benches/logic/clesta_search_reset_tb.sv rtl/clesta_search.sv
	vvp -n build/logic/reset

# the project's tests
check: build
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
