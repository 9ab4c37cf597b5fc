# mallard-clock build.
#   make          build every C++ program (bench drivers, measurements, table generator, tests),
#                 the divider bench's Icarus image, the loop model, the C bring-up and the logic bench
#   make test     unit tests of the measurements, the loop model, the logic bench and the C bring-up driver
#   make test-pfd known answers for the pfd bench's measurements (ngspice, kit)
#   make check    the test command: build, unit tests, then `signoff run` whole on each configuration
#   make lock     the main job: the closed loop at typical on transistors, with progress
#   make loop-accuracy  the loop at typical again with its last 0.5 us rerun at a finer step (once, outside CI)
#   make loop-steps     the loop with the step decks and the model comparison (outside CI)
#   make tables   regenerate the sizing tables in tables/ from the kit
#   make venv     the Python packages of the layout and the plots, in build/venv
#   make layout   draw the ring into build/layout/ring.gds (gdstk)
#   make layout-png  redraw doc/plots/ring_layout.png from that GDS (klayout module under $PYTHON_EXE)
#   make plots    redraw the datasheet's plots in doc/plots/ from the run folders of a finished make check
#   make flow     the logic through the stock OpenROAD flow on sky130hd (flow/run.sh), into build/flow
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BIN      := build/bin
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Python packages for the layout and the plots live in a virtual environment under build/, because a
# distribution's python3 refuses pip outside one (PEP 668). HOST_PYTHON makes it; PYTHON runs from it.
HOST_PYTHON ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
PY_PACKAGES := gdstk==1.0.2 matplotlib==3.11.2

PROGRAMS := $(BIN)/pllmeas $(BIN)/loopbench $(BIN)/mktables $(BIN)/test_meas $(BIN)/divmeas $(BIN)/test_divcount \
            $(BIN)/modelbench $(BIN)/test_model $(BIN)/logicbench $(BIN)/test_bringup $(BIN)/test_logicbench \
            $(BIN)/test_balance $(BIN)/flowfigures $(BIN)/test_flowreport $(BIN)/test_jitter
COSIM    := build/divider_cosim.vvp

.PHONY: all test test-pfd check lock loop-accuracy loop-steps tables clean rtl-lint reset-test logic-smoke layout layout-png \
        plots flow venv
all: $(PROGRAMS) $(COSIM)


$(BIN):
	mkdir -p $@

$(BIN)/meas.o: tools/meas.cpp tools/meas.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(BIN)/pllmeas: tools/pllmeas.cpp $(BIN)/meas.o tools/meas.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $< $(BIN)/meas.o

$(BIN)/divcount.o: tools/divcount.cpp tools/divcount.hpp tools/meas.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(BIN)/divmeas: tools/divmeas.cpp $(BIN)/divcount.o $(BIN)/meas.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $< $(BIN)/divcount.o $(BIN)/meas.o

$(BIN)/test_divcount: tests/test_divcount.cpp tests/check.hpp $(BIN)/divcount.o $(BIN)/meas.o | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools -o $@ $< $(BIN)/divcount.o $(BIN)/meas.o

# The divider bench's logic for d_cosim: the hand-off from rtl/ under the bench's request wrapper. The
# image must come from the Icarus whose vvp runtime ngspice's d_cosim loads, so we take the iverilog
# installed beside ngspice: with /usr/bin ahead in PATH, Debian's Icarus 12 wrote an image that the
# runtime of 13 refused.
COSIM_IVERILOG ?= $(firstword $(wildcard $(dir $(shell command -v ngspice))iverilog) iverilog)
$(COSIM): bench/divider_cosim.sv $(wildcard rtl/*.sv) | $(BIN)
	$(COSIM_IVERILOG) -g2012 -s divider_cosim -o $@ bench/divider_cosim.sv $(wildcard rtl/*.sv)

$(BIN)/mktables: tools/mktables.cpp | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/jitter.o: tools/jitter.cpp tools/jitter.hpp tools/meas.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(BIN)/test_jitter: tests/test_jitter.cpp tests/check.hpp $(BIN)/jitter.o $(BIN)/meas.o | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools -o $@ $< $(BIN)/jitter.o $(BIN)/meas.o

$(BIN)/test_meas: tests/test_meas.cpp tests/check.hpp $(BIN)/meas.o tools/meas.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools -o $@ $< $(BIN)/meas.o

test: $(BIN)/test_meas $(BIN)/test_divcount $(BIN)/test_model $(BIN)/test_bringup $(BIN)/test_logicbench \
      $(BIN)/test_balance $(BIN)/test_flowreport $(BIN)/test_jitter $(VENV)/.installed
	$(BIN)/test_meas
	$(BIN)/test_flowreport
	$(BIN)/test_jitter
	$(BIN)/test_balance
	$(BIN)/test_divcount
	$(BIN)/test_model
	$(BIN)/test_bringup
	$(BIN)/test_logicbench
	$(PYTHON) tests/test_plots.py

# Known answers for the pfd bench's own measurements: ngspice with the kit, about 8 minutes.
test-pfd:
	tests/pfd_meas/run.sh


# Loop model: the pure parts (filter, ring, loop figures, fits) build without the logic; the model
# bench links the logic, built from rtl/ by Verilator into build/model/logic.
MODEL_DIR  := build/model
LOGIC_DIR  := $(MODEL_DIR)/logic
VERILATOR  ?= verilator
VL_ROOT     = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
RTL        := $(wildcard rtl/*.sv)
MODEL_CORE := $(MODEL_DIR)/loop.o $(MODEL_DIR)/sim.o $(MODEL_DIR)/fit.o $(MODEL_DIR)/nominal.o $(MODEL_DIR)/noise.o
MODEL_HDRS := model/model.hpp model/engine.hpp model/fit.hpp model/noise.hpp model/textfile.hpp

$(MODEL_DIR):
	mkdir -p $@

$(MODEL_DIR)/%.o: model/%.cpp $(MODEL_HDRS) | $(MODEL_DIR)
	$(CXX) $(CXXFLAGS) -Imodel -c -o $@ $<

$(LOGIC_DIR)/Vmallard_logic__ALL.a: $(RTL) | $(MODEL_DIR)
	@test -f rtl/mallard_logic.sv || { echo "model: rtl/mallard_logic.sv is missing" >&2; exit 1; }
	rm -rf $(LOGIC_DIR)
	$(VERILATOR) --cc --build -j 1 --top-module mallard_logic -Mdir $(LOGIC_DIR) \
	  -CFLAGS "-std=c++17 -O2" $(RTL) > $(MODEL_DIR)/verilator.log 2>&1 || \
	  { cat $(MODEL_DIR)/verilator.log >&2; exit 1; }

$(MODEL_DIR)/model_logic.o: model/model_logic.cpp $(MODEL_HDRS) $(LOGIC_DIR)/Vmallard_logic__ALL.a
	$(CXX) $(CXXFLAGS) -Imodel -I$(LOGIC_DIR) -isystem $(VL_ROOT)/include -isystem $(VL_ROOT)/include/vltstd -c -o $@ $<

# Verilator's build makes its runtime library beside the model; parallel make must know that.
$(LOGIC_DIR)/libverilated.a: $(LOGIC_DIR)/Vmallard_logic__ALL.a ;

MODEL_LOGIC := $(MODEL_DIR)/model_logic.o $(LOGIC_DIR)/Vmallard_logic__ALL.a $(LOGIC_DIR)/libverilated.a

$(BIN)/modelbench: $(MODEL_DIR)/modelbench.o $(MODEL_CORE) $(MODEL_LOGIC) $(BIN)/jitter.o $(BIN)/meas.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

$(BIN)/test_model: tests/model/test_model.cpp $(MODEL_CORE) $(MODEL_HDRS) | $(BIN)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ $< $(MODEL_CORE) -pthread

# C bring-up and the logic bench, on the model's objects and the Verilated logic (MODEL_CORE, MODEL_LOGIC).
# Prerequisites expand as they are read, so this block stays after the model's.
CC          ?= cc
CFLAGS_SW   := -std=c99 -O2 -Wall -Wextra -pedantic
SW_DIR      := build/sw
BRINGUP_LIB := build/lib/libmallard_bringup.a

$(SW_DIR)/mallard.o: sw/mallard.c sw/mallard.h
	@mkdir -p $(@D)
	$(CC) $(CFLAGS_SW) -c -o $@ $<

$(SW_DIR)/%.o: sw/host/%.cpp $(wildcard sw/host/*.hpp) sw/mallard.h $(MODEL_HDRS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Isw -Isw/host -Imodel -c -o $@ $<

$(BRINGUP_LIB): $(SW_DIR)/mallard.o $(SW_DIR)/model_platform.o $(SW_DIR)/bringup.o
	@mkdir -p $(@D)
	rm -f $@
	ar rcs $@ $^

# The model bench prints bringup_failures from the bring-up library, and its jitter from tools/jitter.
$(MODEL_DIR)/modelbench.o: CXXFLAGS += -Isw -Isw/host -Itools
$(MODEL_DIR)/modelbench.o: tools/jitter.hpp tools/meas.hpp
$(BIN)/modelbench: $(BRINGUP_LIB)

$(BIN)/logicbench: tools/logicbench.cpp tools/logic_checks.hpp $(MODEL_HDRS) $(MODEL_CORE) $(MODEL_LOGIC) | $(BIN)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ $< $(MODEL_CORE) $(MODEL_LOGIC) -pthread

$(BIN)/test_logicbench: tests/test_logicbench.cpp tools/logic_checks.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools -o $@ $<

$(BIN)/test_bringup: tests/test_bringup.cpp $(BRINGUP_LIB) $(MODEL_CORE) $(MODEL_LOGIC) | $(BIN)
	$(CXX) $(CXXFLAGS) -Isw -Isw/host -Imodel -o $@ $< $(BRINGUP_LIB) $(MODEL_CORE) $(MODEL_LOGIC) -pthread

# The loop bench links the model's core (fits and the seeded step run); it needs MODEL_CORE above it.
$(BIN)/balance.o: tools/balance.cpp tools/balance.hpp tools/meas.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(BIN)/test_balance: tests/test_balance.cpp tests/check.hpp $(BIN)/balance.o $(BIN)/meas.o | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools -o $@ $< $(BIN)/balance.o $(BIN)/meas.o

$(BIN)/loopbench: tools/loopbench.cpp $(BIN)/meas.o $(BIN)/balance.o tools/meas.hpp tools/balance.hpp $(MODEL_CORE) $(MODEL_HDRS) | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools -Imodel -pthread -o $@ $< $(BIN)/meas.o $(BIN)/balance.o $(MODEL_CORE)

# Logic through the stock OpenROAD flow: report readers, their tests and the run itself
$(BIN)/flowreport.o: tools/flowreport.cpp tools/flowreport.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(BIN)/flowfigures: tools/flowfigures.cpp $(BIN)/flowreport.o tools/flowreport.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $< $(BIN)/flowreport.o

$(BIN)/test_flowreport: tests/test_flowreport.cpp tests/check.hpp $(BIN)/flowreport.o tools/flowreport.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools -o $@ $< $(BIN)/flowreport.o

flow: $(BIN)/flowfigures
	flow/run.sh

$(VENV)/.installed:
	@rm -rf $(VENV)
	$(HOST_PYTHON) -m venv $(VENV) || { echo "venv: $(HOST_PYTHON) -m venv failed (Debian: apt-get install python3-venv)" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet $(PY_PACKAGES)
	@touch $@

venv: $(VENV)/.installed

# Ring layout
layout: build/layout/ring.gds

build/layout/ring.gds: layout/ring.py $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) layout/ring.py $@

layout-png: build/layout/ring.gds layout/plot.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout-png: set PYTHON_EXE to a python with the klayout module" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/ring.gds doc/plots/ring_layout.png

# Tuning curves, lock transient and phase noise from the run folders that make check leaves in
# PLOTS_RUN (a clean clone's run can be named there). PLOTS and PLOTS_CORNERS pick some of them. The
# ring's picture is layout-png's.
PLOTS_RUN     ?= build/signoff/mallard
PLOTS         ?= tuning,lock,noise
PLOTS_CORNERS ?= tt,ss_hot,ff_cold
plots: $(VENV)/.installed
	$(PYTHON) tools/plots.py $(PLOTS_RUN) --out doc/plots --only $(PLOTS) --corners $(PLOTS_CORNERS)

# Each configuration is run whole, all at once (each in its own folder), then their reports are printed in
# turn. The last line of each is its verdict, and only SIGNOFF PASS is signed off.
check: all test layout
	@mkdir -p build/check; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( signoff run $$c > build/check/$$n.log 2>&1; echo $$? > build/check/$$n.rc ) & done; wait; \
	rc=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/check/$$n.log; \
	  [ "$$(cat build/check/$$n.rc 2>/dev/null)" = 0 ] || rc=1; done; exit $$rc

# The closed loop at tt on transistors, with the ring drawn first. Each new line of the driver's own
# progress is shown once while signoff runs the bench. The target passes when signoff reports
# lock_typical met, whatever the bench's other rows at tt say (the step rows are not measured there).
lock: all build/layout/ring.gds
	@mkdir -p build; rm -f build/lock.rc build/signoff/mallard.sim.loop/spec/loop/tt/progress.txt
	@echo "lock: the loop bench at tt (about 30 minutes on one core beside other work)"
	@( signoff sim signoff/mallard.toml loop --corner tt > build/lock.out 2>&1; echo $$? > build/lock.rc ) & \
	  last=""; while [ ! -f build/lock.rc ]; do sleep 5; \
	    f=build/signoff/mallard.sim.loop/spec/loop/tt/progress.txt; \
	    line=$$(tail -n 1 "$$f" 2>/dev/null); \
	    if [ -n "$$line" ] && [ "$$line" != "$$last" ]; then echo "lock: $$line"; last="$$line"; fi; done; \
	  cat build/lock.out; rc=$$(cat build/lock.rc); rm -f build/lock.rc; \
	  if grep -q "^row lock_typical, met" build/lock.out; then echo "lock: lock_typical met"; exit 0; fi; \
	  echo "lock: lock_typical not met (signoff sim exit $$rc, output above)" >&2; exit 1

# The loop bench at tt, then the rerun of the in-lock run's last 0.5 us with the step halved, reltol 1e-4
# and no bypass, against the run itself (LR-8). The rerun adds about 20 minutes.
loop-accuracy: all
	LOOP_ACCURACY=1 signoff sim signoff/mallard.toml loop --corner tt

# The loop at one corner (CORNER, default tt) with the phase and frequency step decks and the model fitted
# at that corner, compared on both steps (DR-9), from the in-lock transistor start. Outside CI: about
# 70 CPU-minutes (two step decks of about 18 and the model's fits of about 15, beside the bench itself).
CORNER ?= tt
loop-steps: all
	LOOP_STEPS=1 signoff sim signoff/mallard.toml loop --corner $(CORNER)

# Sizing tables: the decks of bench/tables/ run in ngspice in $(TABLES_RUN) (one at a time, one thread),
# then mktables writes tables/. The kit path comes from $(PDK_ROOT): ngspice can't expand it in .lib, so
# the recipe writes kit_<corner>.lib (one .lib line each) and a .spiceinit into the run folder.
TABLES_RUN ?= build/tables
TABLES_KIT  = $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
tables: $(BIN)/mktables
	@test -n "$(PDK_ROOT)" && test -f "$(TABLES_KIT)" || { echo "tables: no kit at '$(TABLES_KIT)' (set PDK_ROOT)" >&2; exit 1; }
	mkdir -p $(TABLES_RUN) tables
	rm -f $(TABLES_RUN)/*.dat $(TABLES_RUN)/*.log
	cp bench/tables/*.sp bench/tables/*.inc $(TABLES_RUN)/
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(TABLES_RUN)/.spiceinit
	for c in tt ss ff; do echo ".lib $(TABLES_KIT) $$c" > $(TABLES_RUN)/kit_$$c.lib; done
	for d in gmid invdelay_tt invdelay_ss invdelay_ff; do \
	  ( cd $(TABLES_RUN) && ngspice -b $$d.sp > $$d.log 2>&1 ) || \
	    { echo "tables: ngspice failed on bench/tables/$$d.sp, see $(TABLES_RUN)/$$d.log" >&2; exit 1; }; \
	done
	$(BIN)/mktables $(TABLES_RUN) tables

# Logic: Verilator lint and the Yosys read (no latches), then the Icarus reset test
RTL := $(sort $(wildcard rtl/*.sv))
rtl-lint:
	verilator --lint-only -Wall --top-module mallard_logic $(RTL)
	yosys -q -p "read_slang $(RTL) --top mallard_logic; hierarchy -top mallard_logic; proc; check -assert; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr"

reset-test:
	tests/logic/run_reset_test.sh build/logic

# Directed smoke test around an ideal loop model (development aid); prints smoke_failures = N
logic-smoke:
	mkdir -p build/logic
	iverilog -g2012 -I tests/logic -s smoke_tb -o build/logic/smoke.vvp $(RTL) tests/logic/loop_model.sv tests/logic/smoke_tb.sv
	vvp -n build/logic/smoke.vvp

clean:
	rm -rf build
