SIGNOFF ?= signoff
CONFIG := signoff/codra.toml
RUNS := build/signoff
.DEFAULT_GOAL := all

# Every bench of the whole circuit simulates the controller's netlist and the drawn array's extraction.
CIRCUIT := rtl layout

include rtl/rtl.mk
include layout/layout.mk
include scripts/crossings.mk
include model/model.mk
include scripts/datasheet.mk

.PHONY: all regulation test signoff array-slow-hot step-down offsets cpu clean

# MAIN JOB
all: regulation

regulation: $(CIRCUIT)
	$(SIGNOFF) sim $(CONFIG) regulation --corner typical
	mkdir -p doc/img
	gnuplot -e "data='$(RUNS)/codra.sim.regulation/spec/regulation/typical/regulation.dat'; out='doc/img/regulation_typical.png'" scripts/plot_regulation.gp

# TESTS
test: test-rtl test-model
	tclsh tests/measure.test
	tclsh tests/wakeup.test

# SIGN-OFF
signoff: $(CIRCUIT)
	$(SIGNOFF) run $(CONFIG)

# RECORDED RUNS OUTSIDE CI
RECORDS := benches/records.toml
CORNER ?= typical

array-slow-hot:
	$(SIGNOFF) sim $(CONFIG) array_dc --corner slow_cold --at temp=85

step-down: $(CIRCUIT)
	$(SIGNOFF) sim $(RECORDS) step_down --corner $(CORNER)

# CPU time of one closed-loop microsecond (the run also holds the start-up and the wake-up)
cpu: $(CIRCUIT)
	/usr/bin/time -f "cpu_s = %U" $(SIGNOFF) sim $(RECORDS) cpu --corner typical

# load step with 3-sigma offsets: 3 mV in each comparator, 4 mV in the amplifier
offsets: $(CIRCUIT)
	tclsh scripts/plant_offsets.tcl 3 4
	$(SIGNOFF) sim build/offsets/offsets.toml load_step --corner $(CORNER)

clean:
	rm -rf build spec
