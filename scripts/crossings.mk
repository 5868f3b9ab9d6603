# CORNER CROSSINGS
CROSSINGS         := benches/crossings.toml
CROSSINGS_OUT     ?= build/crossings
CROSSING_CORNERS  ?= slow_hot_low fast_hot_low fast_cold_high fast_rc_wcs slow_rc_bcs
CROSSING_BENCHES  ?= cmp ea bias array_dc divider ctrl_cosim
CROSSING_JOBS     ?= 3
CROSSING_RUNS     := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),crossing/$(corner)/$(bench)))
CROSSING_SOURCES  := spice benches rtl
comma             := ,

# The comparator bench measures its latency in a run of its own.
crossing_at = $(if $(filter cmp,$(1)),--at test_latency=0$(comma)1)

.PHONY: crossings $(CROSSING_RUNS)

# Every run is made again, and a failed run does not stop the others. The target still fails at
# the end, so that a crash or a missing figure is never read as a pass.
crossings: $(CIRCUIT)
	@mkdir -p $(CROSSINGS_OUT)
	@echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- $(CROSSING_SOURCES) || echo ' with uncommitted changes')" \
	  > $(CROSSINGS_OUT)/commit.txt
	@git diff --stat HEAD -- $(CROSSING_SOURCES) >> $(CROSSINGS_OUT)/commit.txt
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -k -j $(CROSSING_JOBS) $(CROSSING_RUNS); status=$$?; \
	echo "wall_s = $$(( $$(date +%s) - start ))" >> $(CROSSINGS_OUT)/commit.txt; \
	cat $(CROSSINGS_OUT)/commit.txt; \
	for run in $(patsubst crossing/%,%,$(CROSSING_RUNS)); do \
	  corner=$$(dirname $$run); bench=$$(basename $$run); \
	  logs=$$(ls $(CROSSINGS_OUT)/$$run/spec/$$bench/$$corner*/run.log 2>/dev/null); \
	  grep -s -h -E "^[a-z_0-9]+ = [^ ]+$$" $$logs /dev/null | awk -v run="$$corner $$bench" '{ print run, $$1, $$3 }' | grep . \
	    || echo "$$corner $$bench no_figures $$(grep -h "^$$bench $$corner:" $(CROSSINGS_OUT)/$$run.log)"; \
	  grep -q "^run failed" $(CROSSINGS_OUT)/$$run.log && echo "$$corner $$bench run_failed"; \
	done > $(CROSSINGS_OUT)/figures.txt; \
	grep -E "no_figures|run_failed" $(CROSSINGS_OUT)/figures.txt; \
	exit $$status

# one folder per run
$(CROSSING_RUNS): crossing/%:
	@mkdir -p $(CROSSINGS_OUT)/$(*D)
	@{ echo "run: $(SIGNOFF) sim $(CROSSINGS) $(*F) --corner $(*D) $(call crossing_at,$(*F)) -j 1 --out $(CROSSINGS_OUT)/$*"; \
	   echo "commit: $$(git rev-parse --short HEAD)"; \
	   for file in $$(git diff --name-only HEAD -- $(CROSSING_SOURCES)); do \
	     echo "changed: $$file $$(git hash-object $$file | cut -c1-7)"; done; } > $(CROSSINGS_OUT)/$*.log
	$(SIGNOFF) sim $(CROSSINGS) $(*F) --corner $(*D) $(call crossing_at,$(*F)) -j 1 --out $(CROSSINGS_OUT)/$* >> $(CROSSINGS_OUT)/$*.log 2>&1 \
	  || { echo "run failed" >> $(CROSSINGS_OUT)/$*.log; exit 1; }
