PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/almquad.toml
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL := rtl/integral_path.sv rtl/band_search.sv rtl/lock_detect.sv rtl/ref_monitor.sv rtl/duty_trim.sv \
       rtl/regs.sv rtl/sequencer.sv rtl/almquad_ctrl.sv
COSIM := build/cosim/loop_host.so
# The same logic with one cycle of phase settle, for the loop's check run
COSIM_CHECK := build/cosim/loop_host_check.so
LOGIC_SOURCES := sim/loop_host.sv $(RTL)
PRESET := build/sim/preset_levels.vvp
MODEL := $(wildcard model/*.sv)
LOGIC_BENCH := build/logic/logic_bench
LOGIC_RESET := build/logic/logic_reset.vvp
MODEL_BENCH := build/model/model_bench

.PHONY: all cosim logic model lint synth layout layout-plot test signoff sim benches crossings loop-n loop-long clean \
        duty-warming plots plot-tuning plot-lock plot-transfer plot-noise

all: cosim $(PRESET) logic model lint synth layout

# CO-SIMULATED LOGIC
# vlnggen names its library after the first .v file, and our sources are .sv, so the
# library comes out as .so and is renamed.
# Verilator starts every variable at 0 with no edge, so an asynchronous reset driven by a reset
# synchroniser's output, low from time zero, never fires, and the live flag would start low where
# the silicon holds it high. --x-initial-edge gives those time-zero edges.
VERILATOR_RESET := --x-initial-edge
# The model's long runs are about 15% faster with the C++ compiler at -O2 than at Verilator's -Os,
# with the same output.
VERILATOR_SPEED := -MAKEFLAGS "OPT_FAST=-O2"
cosim: $(COSIM) $(COSIM_CHECK)

$(COSIM): $(LOGIC_SOURCES)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module loop_host -Wno-fatal $(VERILATOR_RESET) \
		$(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f build/cosim/.so || (cat build/cosim/vlnggen.log; exit 1)
	mv build/cosim/.so $@

$(COSIM_CHECK): $(LOGIC_SOURCES) $(COSIM)
	rm -rf build/cosim_check && mkdir -p build/cosim_check
	cd build/cosim_check && ngspice vlnggen -- --top-module loop_host -Wno-fatal $(VERILATOR_RESET) \
		-GPHASE_SETTLE=1 \
		$(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f build/cosim_check/.so || (cat build/cosim_check/vlnggen.log; exit 1)
	mv build/cosim_check/.so $@

# The loop bench reads the RTL's levels at hold release from this
$(PRESET): sim/preset_levels.sv $(LOGIC_SOURCES)
	mkdir -p build/sim
	iverilog -g2012 -o $@ -s preset_levels sim/preset_levels.sv $(LOGIC_SOURCES)

# LOGIC BENCH AND RESET TEST
logic: $(LOGIC_BENCH) $(LOGIC_RESET)

$(LOGIC_BENCH): benches/logic_bench.sv benches/model_top.svh $(MODEL) $(RTL)
	mkdir -p build/logic
	verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style $(VERILATOR_RESET) $(VERILATOR_SPEED) --top-module logic_bench -Ibenches \
		-Mdir build/logic/obj -o logic_bench benches/logic_bench.sv $(MODEL) $(RTL) \
		> build/logic/verilator.log 2>&1 || (cat build/logic/verilator.log; exit 1)
	cp build/logic/obj/logic_bench $@

$(LOGIC_RESET): benches/logic_reset.sv $(RTL)
	mkdir -p build/logic
	iverilog -g2012 -o $@ -s logic_reset benches/logic_reset.sv $(RTL)

# MODEL BENCH
model: $(MODEL_BENCH)

$(MODEL_BENCH): benches/model_bench.sv benches/model_top.svh $(MODEL) $(RTL)
	mkdir -p build/model
	verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style $(VERILATOR_RESET) $(VERILATOR_SPEED) --top-module model_bench -Ibenches \
		-Mdir build/model/obj -o model_bench benches/model_bench.sv $(MODEL) $(RTL) \
		> build/model/verilator.log 2>&1 || (cat build/model/verilator.log; exit 1)
	cp build/model/obj/model_bench $@

# C BRING-UP
# The bring-up code and its DPI-C glue are compiled by the C compiler into a library, since
# Verilator would build C sources on its command line as C++.
BRINGUP_DIR := build/bringup
BRINGUP_SIM := $(BRINGUP_DIR)/bringup_sim
BRINGUP_LIB := $(BRINGUP_DIR)/libbringup.a
BRINGUP_C := sw/almquad.c sw/sim/bridge.c sw/sim/cases.c
BRINGUP_CFLAGS := -std=c99 -O2 -Wall -Wextra -pedantic -Werror -Isw -Isw/sim

.PHONY: bringup
bringup: $(BRINGUP_SIM)
	/usr/bin/time -f "bringup cases: %U s user, %S s system, %e s wall" bash sw/sim/run_cases.sh $(BRINGUP_SIM)

$(BRINGUP_LIB): $(BRINGUP_C) sw/almquad.h sw/sim/bridge.h
	mkdir -p $(BRINGUP_DIR)
	rm -f $@
	for source in $(BRINGUP_C); do \
		$(CC) $(BRINGUP_CFLAGS) -c $$source -o $(BRINGUP_DIR)/$$(basename $$source .c).o || exit 1; \
	done
	ar rcs $@ $(addprefix $(BRINGUP_DIR)/,$(notdir $(BRINGUP_C:.c=.o)))

# Verilator skips its build when the sources are unchanged, even for a new library, so it starts
# from an empty folder.
$(BRINGUP_SIM): sw/sim/bringup_harness.sv benches/model_top.svh $(MODEL) $(RTL) $(BRINGUP_LIB)
	rm -rf $(BRINGUP_DIR)/obj
	verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style $(VERILATOR_RESET) $(VERILATOR_SPEED) --top-module bringup_harness -Ibenches \
		-Mdir $(BRINGUP_DIR)/obj -o bringup_sim sw/sim/bringup_harness.sv $(MODEL) $(RTL) $(CURDIR)/$(BRINGUP_LIB) \
		-LDFLAGS "-pthread -lm" > $(BRINGUP_DIR)/verilator.log 2>&1 || (cat $(BRINGUP_DIR)/verilator.log; exit 1)
	cp $(BRINGUP_DIR)/obj/bringup_sim $@

# LINT AND SYNTHESIS
lint:
	verilator --lint-only -Wall --top-module almquad_ctrl $(RTL)
	verilator --lint-only -Wall --top-module loop_host $(LOGIC_SOURCES)

synth: build/synth/almquad_ctrl.v

build/synth/almquad_ctrl.v: $(RTL)
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p "read_liberty -lib $(LIBERTY); read_slang $(RTL); synth -top almquad_ctrl; \
		dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; check -assert; \
		tee -o build/synth/stat.txt stat -liberty $(LIBERTY); write_verilog -noattr $@" \
		|| (cat build/synth/yosys.log; exit 1)
	grep -i "chip area" build/synth/stat.txt

# LAYOUT
# The quadrature core, drawn by one Magic script into build/layout. Magic's extraction writes every
# finger as a transistor; the benches simulate it with the fingers merged, which halves their time.
# Magic's netlist comes from a copy of the core's configuration without the merged one in it.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
layout: build/layout/quad_core.mag

build/layout/quad_core.mag: layout/quad_core.tcl
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/quad_core.tcl < /dev/null > build/layout.log 2>&1 \
		|| (cat build/layout.log; exit 1)
	test -f build/layout/quad_core.gds || (cat build/layout.log; exit 1)
	grep -v '^extracted' signoff/quad_core.toml > build/layout/quad_core.toml
	$(SIGNOFF) extract build/layout/quad_core.toml quad_core > build/layout/extract.log 2>&1 || (cat build/layout/extract.log; exit 1)
	$(PYTHON) tools/merge_fingers.py build/extracted/quad_core.spice build/layout/quad_core_merged.spice

layout-plot: layout
	$(PYTHON_EXE) tools/plot_layout.py $(LAYOUT_GDS) doc/plots/quad_core_layout.png

# TESTS AND SIGN-OFF
test: all bringup
	$(PYTHON) -m pytest -q tests
	bash tools/run_signoff.sh


signoff: all
	bash tools/run_signoff.sh

benches: all
	bash tools/run_benches.sh

# OPENROAD FLOW
# The logic through the stock flow for sky130hd into build/flow. It also writes the logic's power
# in lock to flow/logic_power.txt, which the loop bench reads.
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py --write-power

# CROSSINGS
# Every bench of crossings/almquad.toml at ss, -40 C, low R and C and at ff, 125 C, high R and C, both
# at 1.71 V, as many at once as the machine has cores. Outside CI; results in build/crossings.
crossings: cosim $(PRESET) model
	bash tools/crossings.sh

# DUTY TRACKING AS THE DIE WARMS
# crossings/warming.toml's mismatch samples at tt, side by side. Outside CI; results in
# build/signoff/duty_warming.
duty-warming: layout
	$(SIGNOFF) run crossings/warming.toml

# PLOTS
# Drawn from a sign-off run's output (make test or make signoff). PLOT_RUN and LAYOUT_GDS can name
# another run's folder and layout, and PLOT_PYTHON an interpreter with matplotlib.
PLOT_RUN ?= build/signoff/almquad/spec
LAYOUT_GDS ?= build/layout/quad_core.gds
PLOT_PYTHON ?= $(PYTHON)

plots: plot-tuning plot-lock plot-transfer plot-noise

plot-tuning:
	$(PLOT_PYTHON) tools/plot_tuning.py $(PLOT_RUN)/ring/tt/tuning.csv doc/plots/tuning_tt.png

plot-lock:
	$(PLOT_PYTHON) tools/plot_lock.py $(PLOT_RUN)/loop/tt/settle.txt doc/plots/lock_tt.png \
		"Settling run at tt, oscillator and divider fitted to the extracted core"

plot-transfer:
	$(PLOT_PYTHON) tools/plot_transfer.py $(PLOT_RUN)/model/ss_hot doc/plots/jitter_transfer_ss_hot.png \
		"Jitter transfer at ss_hot, model fitted to the extracted core"

plot-noise:
	$(PLOT_PYTHON) tools/plot_phase_noise.py $(PLOT_RUN)/model/ss_hot/noise/phase_noise.csv \
		doc/plots/phase_noise_ss_hot.png "Phase noise by source at ss_hot, estimate on the extracted core"

# CLOSED LOOP AT TT
sim: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(MAKE) plot-lock PLOT_RUN=build/signoff/almquad.sim.loop/spec

# WHOLE-TRANSISTOR LOOP RUNS AT TT, OUTSIDE CI
# CI's loop bench makes a settling run with the behavioural oscillator and divider and ten cycles on
# transistors. These close the loop with every block as transistors: at N = 8 and N = 10 for 64
# reference cycles, and at N = 12 for 150 cycles, where the gain schedule reaches the tracking step.
loop-n: all
	LOOP_RUN=transistor LOOP_N=8 $(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/loop_n8
	LOOP_RUN=transistor LOOP_N=10 $(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/loop_n10

loop-long: all
	LOOP_RUN=transistor LOOP_CYCLES=150 $(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/loop_long

clean:
	rm -rf build
