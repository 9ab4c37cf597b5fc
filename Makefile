# mallard-clock build.
#   make          build every C++ program (bench drivers, measurements, table generator, tests)
#   make test     unit tests of the measurements
#   make check    the test command: build, unit tests, then `signoff run` whole on each configuration
#   make lock     the main job: the closed loop at typical on transistors, with progress
#   make loop-accuracy  the loop at typical again with its last 0.5 us rerun at a finer step (once, outside CI)
#   make tables   regenerate the sizing tables in tables/ from the kit
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BIN      := build/bin
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PROGRAMS := $(BIN)/pllmeas $(BIN)/loopbench $(BIN)/mktables $(BIN)/test_meas

.PHONY: all test check lock loop-accuracy tables clean
all: $(PROGRAMS)

$(BIN):
	mkdir -p $@

$(BIN)/meas.o: tools/meas.cpp tools/meas.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(BIN)/pllmeas: tools/pllmeas.cpp $(BIN)/meas.o tools/meas.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $< $(BIN)/meas.o

$(BIN)/mktables: tools/mktables.cpp | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/test_meas: tests/test_meas.cpp $(BIN)/meas.o tools/meas.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools -o $@ $< $(BIN)/meas.o

test: $(BIN)/test_meas
	$(BIN)/test_meas

# The loop bench links the model's core (fits and the seeded step run); it needs MODEL_CORE above it.
$(BIN)/loopbench: tools/loopbench.cpp $(BIN)/meas.o tools/meas.hpp $(MODEL_CORE) $(MODEL_HDRS) | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools -Imodel -pthread -o $@ $< $(BIN)/meas.o $(MODEL_CORE)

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

# The loop bench at tt, then the rerun of the settled loop's last 0.5 us with the step halved, reltol 1e-4
# and no bypass, against the run itself (LR-8). The rerun adds about 20 minutes.
loop-accuracy: all
	LOOP_ACCURACY=1 signoff sim signoff/mallard.toml loop --corner tt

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
