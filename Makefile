PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/almquad.toml
COSIM := build/cosim/loop_logic.so
LOGIC_SOURCES := sim/loop_logic.sv rtl/integral_path.sv

.PHONY: all cosim lint test signoff sim benches crossings loop-n loop-long clean

all: cosim lint

# CO-SIMULATED LOGIC
# vlnggen names its library after the first .v file, and our sources are .sv, so the
# library comes out as .so and is renamed.
cosim: $(COSIM)

$(COSIM): $(LOGIC_SOURCES)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module loop_logic -Wno-fatal \
		$(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f build/cosim/.so || (cat build/cosim/vlnggen.log; exit 1)
	mv build/cosim/.so $@

lint:
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL rtl/integral_path.sv
	TMPDIR=/tmp yosys -q -p "read_slang rtl/integral_path.sv; synth -top integral_path" > build/synth.log 2>&1 || (cat build/synth.log; exit 1)

# TESTS AND SIGN-OFF
test: all
	$(PYTHON) -m pytest -q tests
	bash tools/run_signoff.sh
	bash tools/run_benches.sh

signoff: all
	bash tools/run_signoff.sh

benches:
	bash tools/run_benches.sh

# CROSSINGS
# Each block bench and the ring bench once at ss, -40 C, low R and C and at ff, 125 C, high R and C,
# both at 1.71 V. Outside CI; results in build/crossings.
crossings:
	bash tools/crossings.sh

# CLOSED LOOP AT TT
sim: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) tools/plot_lock.py build/signoff/almquad.sim.loop/spec/loop/tt/loop.txt doc/plots/lock_tt.png

# LONGER LOOP RUNS AT TT, OUTSIDE CI
# The closed loop at N = 8 and N = 10, and 150 reference cycles at N = 12 to reach the tracking step.
loop-n: all
	LOOP_N=8 $(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/loop_n8
	LOOP_N=10 $(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/loop_n10

loop-long: all
	LOOP_CYCLES=150 $(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/loop_long

clean:
	rm -rf build
