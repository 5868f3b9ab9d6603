# DATASHEET CURVES
# A plot reads the typical run of its bench and runs the bench only when that folder holds no data,
# so an older run must be removed to plot the present design. The model and wakeup runs are
# closed-loop transistor runs of 20 to 25 CPU-minutes each, and the accuracy run's 20 mismatch
# samples take about 17 CPU-minutes.
DATASHEET_JOBS ?= 2
PSRR_OUT       ?= $(RUNS)/codra.sim.psrr
ACCURACY_OUT   ?= $(RUNS)/codra.sim.accuracy
MODEL_OUT      ?= $(RUNS)/codra.sim.model
WAKEUP_OUT     ?= $(RUNS)/codra.sim.wakeup

PSRR_RUN     := $(PSRR_OUT)/spec/psrr/typical
ACCURACY_RUN := $(ACCURACY_OUT)/spec/accuracy
MODEL_RUN    := $(MODEL_OUT)/spec/model/typical
WAKEUP_RUN   := $(WAKEUP_OUT)/spec/wakeup/typical

.PHONY: datasheet vout-load-png psrr-png load-step-png wakeup-png

datasheet: vout-load-png psrr-png load-step-png wakeup-png layout-png

vout-load-png: doc/img/vout_load_typical.png
psrr-png: doc/img/psrr_typical.png
load-step-png: doc/img/load_step_typical.png
wakeup-png: doc/img/wakeup_typical.png

# PLOTS
doc/img/vout_load_typical.png: scripts/plot_vout_load.gp $(PSRR_RUN)/parked.dat $(ACCURACY_RUN)/typical_sample_1/parked.dat
	@mkdir -p doc/img
	gnuplot -e "nominal='$(PSRR_RUN)/parked.dat'; samples='$(wildcard $(ACCURACY_RUN)/typical_sample_*/parked.dat)'; \
	  samples_run='$(ACCURACY_RUN)'; out='$@'" $<

doc/img/psrr_typical.png: scripts/plot_psrr.gp $(PSRR_RUN)/parked.dat
	@mkdir -p doc/img
	gnuplot -e "run='$(PSRR_RUN)'; out='$@'" $<

doc/img/load_step_typical.png: scripts/plot_load_step.gp $(MODEL_RUN)/model_step_trace.txt
	@mkdir -p doc/img
	gnuplot -e "run='$(MODEL_RUN)'; out='$@'" $<

doc/img/wakeup_typical.png: scripts/plot_wakeup.gp $(WAKEUP_RUN)/wakeup.dat
	@mkdir -p doc/img
	gnuplot -e "run='$(WAKEUP_RUN)'; out='$@'" $<

# BENCH RUNS
# A missed row still gives its curve, so the verdict of signoff sim is ignored and the data file is
# checked instead.
$(PSRR_RUN)/parked.dat: | $(CIRCUIT)
	-$(SIGNOFF) sim $(CONFIG) psrr --corner typical -j 1 --out $(PSRR_OUT)
	@test -s $@ || { echo "datasheet: the psrr run wrote no $@" >&2; exit 1; }

$(ACCURACY_RUN)/typical_sample_1/parked.dat: | $(CIRCUIT)
	-$(SIGNOFF) sim $(CONFIG) accuracy --corner typical -j $(DATASHEET_JOBS) --out $(ACCURACY_OUT)
	@test -s $@ || { echo "datasheet: the accuracy run wrote no $@" >&2; exit 1; }

$(MODEL_RUN)/model_step_trace.txt: | $(CIRCUIT)
	-$(SIGNOFF) sim $(CONFIG) model --corner typical -j 1 --out $(MODEL_OUT)
	@test -s $@ || { echo "datasheet: the model run wrote no $@ (a refused comparison runs no model step)" >&2; exit 1; }

$(WAKEUP_RUN)/wakeup.dat: | $(CIRCUIT)
	-$(SIGNOFF) sim $(CONFIG) wakeup --corner typical -j 1 --out $(WAKEUP_OUT)
	@test -s $@ || { echo "datasheet: the wakeup run wrote no $@" >&2; exit 1; }
