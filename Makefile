PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/almquad.toml
COSIM := build/cosim/loop_logic.so
# The same logic with the tracking step from the first cycle and no hold, for the loop's check run
COSIM_TRACK := build/cosim/loop_logic_track.so
LOGIC_SOURCES := sim/loop_logic.sv rtl/integral_path.sv

.PHONY: all cosim lint test signoff sim benches crossings loop-n loop-long clean

all: cosim lint

# CO-SIMULATED LOGIC
# vlnggen names its library after the first .v file, and our sources are .sv, so the
# library comes out as .so and is renamed.
cosim: $(COSIM) $(COSIM_TRACK)

$(COSIM): $(LOGIC_SOURCES)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module loop_logic -Wno-fatal \
		$(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f build/cosim/.so || (cat build/cosim/vlnggen.log; exit 1)
	mv build/cosim/.so $@

$(COSIM_TRACK): $(LOGIC_SOURCES) $(COSIM)
	rm -rf build/cosim_track && mkdir -p build/cosim_track
	cd build/cosim_track && ngspice vlnggen -- --top-module loop_logic -Wno-fatal \
		-GHOLD_CYCLES=2 -GKI_ACQUIRE=2 \
		$(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f build/cosim_track/.so || (cat build/cosim_track/vlnggen.log; exit 1)
	mv build/cosim_track/.so $@

lint:
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL rtl/integral_path.sv
	TMPDIR=/tmp yosys -q -p "read_slang rtl/integral_path.sv; synth -top integral_path" > build/synth.log 2>&1 || (cat build/synth.log; exit 1)

# TESTS AND SIGN-OFF
test: all
	$(PYTHON) -m pytest -q tests
	bash tools/run_signoff.sh


signoff: all
	bash tools/run_signoff.sh

benches:


# CROSSINGS
# Each block bench and the ring bench once at ss, -40 C, low R and C and at ff, 125 C, high R and C,
# both at 1.71 V. Outside CI; results in build/crossings.
crossings:
	bash tools/crossings.sh

# CLOSED LOOP AT TT
sim: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) tools/plot_lock.py build/signoff/almquad.sim.loop/spec/loop/tt/settle.txt doc/plots/lock_tt.png \
		"Settling run at tt: behavioural oscillator and divider, other blocks as transistors"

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
