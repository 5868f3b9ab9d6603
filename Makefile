SIGNOFF ?= signoff
CONFIG := signoff/codra.toml
RUNS := build/signoff

include rtl/rtl.mk

.PHONY: all regulation test signoff array-slow-hot step-down offsets cpu clean

# MAIN JOB
all: regulation

regulation: rtl
	$(SIGNOFF) sim $(CONFIG) regulation --corner typical
	mkdir -p doc/img
	gnuplot -e "data='$(RUNS)/codra.sim.regulation/spec/regulation/typical/regulation.dat'; out='doc/img/regulation_typical.png'" scripts/plot_regulation.gp

# TESTS
test: test-rtl
	tclsh tests/measure.test

# SIGN-OFF
signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# RECORDED RUNS OUTSIDE CI
array-slow-hot:
	$(SIGNOFF) sim $(CONFIG) array_dc --corner slow_cold --at temp=85

clean:
	rm -rf build spec
