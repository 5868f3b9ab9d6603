MODEL_BUILD   := build/model
MODEL_SOURCES := model/codra_model_tb.sv model/codra_model.sv rtl/codra_ctrl.sv
MODEL_TYPICAL := tests/cases/model_params_typical.txt
MODEL_VERILATOR := verilator --binary --timing -Wall -Wno-fatal -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
  -Wno-UNUSEDPARAM --top-module codra_model_tb

.PHONY: test-model model-params model-profile model-rules model-wakeup

# MODEL IMAGES
$(MODEL_BUILD)/model_tb.vvp: $(MODEL_SOURCES)
	@mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(MODEL_SOURCES)

$(MODEL_BUILD)/verilator/model_tb: $(MODEL_SOURCES)
	@mkdir -p $(MODEL_BUILD)
	$(MODEL_VERILATOR) -Mdir $(MODEL_BUILD)/verilator -o model_tb $(MODEL_SOURCES) > $(MODEL_BUILD)/verilator.log 2>&1 \
	  || { cat $(MODEL_BUILD)/verilator.log; exit 1; }

# SAME TRACE IN BOTH SIMULATORS
test-model: $(MODEL_BUILD)/model_tb.vvp $(MODEL_BUILD)/verilator/model_tb
	tclsh model/test_model.tcl $(MODEL_BUILD) $(MODEL_TYPICAL)

# TYPICAL PARAMETERS FOR THE CONTROLLER BENCH
# The block simulations of the model bench at typical, without its load steps.
# The blocks-only run prints no agreement figure, so signoff's own verdict is ignored here and
# keep_params.tcl checks the parameter file instead.
model-params: $(CIRCUIT)
	-MODEL_BENCH_ONLY=blocks $(SIGNOFF) sim $(CONFIG) model --corner typical
	tclsh model/keep_params.tcl $(RUNS)/codra.sim.model/spec/model/typical/params.txt $(MODEL_TYPICAL)

# MILLISECOND LOAD PROFILE
# Takes each corner's parameters from that corner's model bench run (signoff sim ... model).
model-profile: $(MODEL_BUILD)/verilator/model_tb
	tclsh model/profile.tcl $(MODEL_BUILD) $(RUNS)/codra.sim.model/spec/model

# LOOP RULES
# The rule cases at the three corners from the model bench's parameters, nominal and with every
# sign of 3-sigma offsets. RULES takes parameter overrides (KEY=VALUE), RULES_WINDOW=1 in the
# environment runs the window cases instead.
model-rules: $(MODEL_BUILD)/verilator/model_tb
	tclsh model/rules.tcl $(MODEL_BUILD)/verilator/model_tb $(MODEL_BUILD)/rules \
	  $(foreach corner,typical slow_cold fast_hot,$(corner)=$(RUNS)/codra.sim.model/spec/model/$(corner)/params.txt) \
	  -- $(RULES)

# WAKE-UP AGAINST THE TRANSISTORS
# The model's wake-up at 5 mA with the controller RTL as built, at the three corners, from the
# parameters under WAKEUP_PARAMS/CORNER/params.txt, against the wake-up bench's waveforms under
# WAKEUP_RUNS/CORNER/wakeup.dat. Both default to this checkout's own runs; a CI run's folders are
# .../build/signoff/codra/spec/model and .../build/signoff/codra/spec/wakeup.
WAKEUP_PARAMS ?= $(RUNS)/codra.sim.model/spec/model
WAKEUP_RUNS   ?= $(RUNS)/codra.sim.wakeup/spec/wakeup
model-wakeup: $(MODEL_BUILD)/verilator/model_tb
	tclsh model/wakeup.tcl $(MODEL_BUILD)/verilator/model_tb $(MODEL_BUILD)/wakeup $(WAKEUP_PARAMS) $(WAKEUP_RUNS)
