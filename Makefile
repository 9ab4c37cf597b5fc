# mallard-clock build.
#   make          build every C++ program (bench drivers, measurements, table generator, tests),
#                 the Verilated logic, the C bring-up and the logic bench
#   make test     unit tests of the measurements (loop and logic benches) and of the C bring-up driver
#   make check    the test command: build, unit tests, then `signoff run` whole on each configuration
#   make lock     the main job: the closed loop at typical on transistors, with progress
#   make tables   regenerate the sizing tables in tables/ from the kit
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BIN      := build/bin
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PROGRAMS := $(BIN)/pllmeas $(BIN)/loopbench $(BIN)/mktables $(BIN)/test_meas \
            $(BIN)/logicbench $(BIN)/test_bringup $(BIN)/test_logicbench

.PHONY: all test check lock tables clean
all: $(PROGRAMS)

$(BIN):
	mkdir -p $@

$(BIN)/meas.o: tools/meas.cpp tools/meas.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(BIN)/pllmeas: tools/pllmeas.cpp $(BIN)/meas.o tools/meas.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $< $(BIN)/meas.o

$(BIN)/loopbench: tools/loopbench.cpp $(BIN)/meas.o tools/meas.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $< $(BIN)/meas.o

$(BIN)/mktables: tools/mktables.cpp | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/test_meas: tests/test_meas.cpp $(BIN)/meas.o tools/meas.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools -o $@ $< $(BIN)/meas.o

test: $(BIN)/test_meas $(BIN)/test_bringup $(BIN)/test_logicbench
	$(BIN)/test_meas
	$(BIN)/test_bringup
	$(BIN)/test_logicbench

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

# The model bench prints bringup_failures from the bring-up library.
$(MODEL_DIR)/modelbench.o: CXXFLAGS += -Isw -Isw/host
$(BIN)/modelbench: $(BRINGUP_LIB)

$(BIN)/logicbench: tools/logicbench.cpp tools/logic_checks.hpp $(MODEL_HDRS) $(MODEL_CORE) $(MODEL_LOGIC) | $(BIN)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ $< $(MODEL_CORE) $(MODEL_LOGIC) -pthread

$(BIN)/test_logicbench: tests/test_logicbench.cpp tools/logic_checks.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools -o $@ $<

$(BIN)/test_bringup: tests/test_bringup.cpp $(BRINGUP_LIB) $(MODEL_CORE) $(MODEL_LOGIC) | $(BIN)
	$(CXX) $(CXXFLAGS) -Isw -Isw/host -Imodel -o $@ $< $(BRINGUP_LIB) $(MODEL_CORE) $(MODEL_LOGIC) -pthread

# Each configuration is run whole; the last line of each is its verdict, and only SIGNOFF PASS is signed off.
check: all test
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

# The closed loop at tt on transistors; progress (simulated time against stop time) comes from the
# driver's own log, followed while signoff runs the bench.
lock: all
	@mkdir -p build; rm -f build/lock.rc
	@( signoff sim signoff/mallard.toml loop --corner tt > build/lock.out 2>&1; echo $$? > build/lock.rc ) & \
	  while [ ! -f build/lock.rc ]; do sleep 10; \
	    f=$$(ls -t build/signoff/*/spec/loop/tt/progress.txt 2>/dev/null | head -1); \
	    [ -n "$$f" ] && tail -n 1 "$$f"; done; \
	  cat build/lock.out; rc=$$(cat build/lock.rc); rm -f build/lock.rc; exit $$rc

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

clean:
	rm -rf build
