RTL_BUILD    := build/rtl
RTL_SOURCES  := rtl/codra_ctrl.sv
RTL_COSIM    := rtl/codra_ctrl_cosim.sv
RTL_TB       := tests/rtl/codra_ctrl_tb.sv
RTL_CELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RTL_IVERILOG := iverilog -g2012 -Wall -Wno-timescale

.PHONY: rtl test-rtl controller flow

rtl: $(RTL_BUILD)/codra_ctrl.vvp $(RTL_BUILD)/codra_ctrl_cells.spice

# COSIMULATION IMAGE
$(RTL_BUILD)/codra_ctrl.vvp: $(RTL_COSIM) $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(RTL_IVERILOG) -s codra_ctrl_cosim -o $@ $(RTL_COSIM) $(RTL_SOURCES)

# KIT CELL NETLISTS
$(RTL_BUILD)/codra_ctrl_cells.v $(RTL_BUILD)/codra_ctrl_cells.spice &: scripts/synth_ctrl.tcl $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp TERM=dumb yosys -q -l $(RTL_BUILD)/synth_ctrl.log -c scripts/synth_ctrl.tcl

# TESTS
# The same testbench runs on the RTL and on the kit-cell netlist. Icarus
# prints a warning for every specify path of the kit models, so its messages
# go to a log that is shown only when the compile fails.
test-rtl: $(RTL_BUILD)/codra_ctrl_cells.v
	@mkdir -p $(RTL_BUILD)
	$(RTL_IVERILOG) -o $(RTL_BUILD)/codra_ctrl_tb.vvp $(RTL_TB) $(RTL_SOURCES)
	vvp -n $(RTL_BUILD)/codra_ctrl_tb.vvp
	iverilog -g2012 -gno-specify -DFUNCTIONAL -o $(RTL_BUILD)/codra_ctrl_cells_tb.vvp $(RTL_TB) \
	  $(RTL_BUILD)/codra_ctrl_cells.v $(RTL_CELL_LIB)/sg13g2_stdcell.v $(RTL_CELL_LIB)/sg13g2_udp.v \
	  2> $(RTL_BUILD)/codra_ctrl_cells_tb.log || { cat $(RTL_BUILD)/codra_ctrl_cells_tb.log; exit 1; }
	vvp -n $(RTL_BUILD)/codra_ctrl_cells_tb.vvp

# CONTROLLER BENCHES AND FLOW
# The rules bench in Icarus and Verilator and the reset test print failures
# and reset_unknowns. The flow places and routes the netlist above, so the
# powerdown bench and the routed design share one synthesis.
controller: $(RTL_BUILD)/codra_ctrl_cells.v
	tclsh tests/ctrl/controller.tcl

flow: $(RTL_BUILD)/codra_ctrl_cells.v
	tclsh flow/flow.tcl
