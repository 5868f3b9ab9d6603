# PATHS
set root    [pwd]
set out     $root/build/ctrl
set rtl     $root/rtl/codra_ctrl.sv
set cells   $root/build/rtl/codra_ctrl_cells.v
set kit     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set benches $root/tests/ctrl
set model   $root/model/codra_model.sv

file delete -force $out
file mkdir $out

proc stop {message} {
  puts stderr "controller: $message"
  exit 1
}

# Runs a command into a log and returns the log, stopping on a non-zero exit.
proc run {name args} {
  upvar out out
  if {[catch {exec {*}$args >& $out/$name.log}]} {
    stop "$name failed, see $out/$name.log"
  }
  set handle [open $out/$name.log r]
  set text [read $handle]
  close $handle
  return $text
}

# Reads exactly one 'name = integer' line from a simulation log.
proc figure {log name source} {
  set found [regexp -all -inline -line "^$name = (-?\\d+)\\s*$" $log]
  if {[llength $found] != 2} {
    stop "$source printed [expr {[llength $found] / 2}] lines '$name = N', expected one"
  }
  return [lindex $found 1]
}

if {![file exists $cells]} {
  stop "$cells is missing (make rtl)"
}

# RULES BENCH
set sources [list $benches/codra_ctrl_rules_tb.sv $benches/codra_ctrl_monitor.sv \
  $benches/codra_clock_gate.sv $rtl]
run icarus_rules_build iverilog -g2012 -Wall -Wno-timescale -o $out/rules.vvp {*}$sources
set failures [figure [run icarus_rules vvp -n $out/rules.vvp] failures "Icarus rules bench"]

run verilator_rules_build verilator --binary --timing -Wno-LATCH -Wno-ZERODLY -j 2 \
  --top-module codra_ctrl_rules_tb -Mdir $out/verilator_rules {*}$sources
incr failures [figure [run verilator_rules $out/verilator_rules/Vcodra_ctrl_rules_tb] failures \
  "Verilator rules bench"]

# CLOSED LOOP AROUND THE MODEL
if {![file exists $model]} {
  stop "$model is missing"
}
set params $root/tests/cases/model_params_typical.txt
if {![file exists $params]} {
  stop "$params is missing (make model-params)"
}
set sources [list $benches/codra_ctrl_loop_tb.sv $benches/codra_ctrl_monitor.sv \
  $benches/codra_clock_gate.sv $model $rtl]
run icarus_loop_build iverilog -g2012 -Wall -Wno-timescale -o $out/loop.vvp {*}$sources
incr failures [figure [run icarus_loop vvp -n $out/loop.vvp +model_params=$params] failures \
  "Icarus closed-loop bench"]

run verilator_loop_build verilator --binary --timing -Wno-LATCH -Wno-ZERODLY -Wno-REALCVT -j 2 \
  --top-module codra_ctrl_loop_tb -Mdir $out/verilator_loop {*}$sources
incr failures [figure [run verilator_loop $out/verilator_loop/Vcodra_ctrl_loop_tb \
  +model_params=$params] failures "Verilator closed-loop bench"]

# RESET TEST
# On the RTL and on the kit-cell netlist, whose cell models carry unknowns
# further than the RTL does.
run reset_build iverilog -g2012 -Wall -Wno-timescale -o $out/reset.vvp \
  $benches/codra_ctrl_reset_tb.sv $benches/codra_clock_gate.sv $rtl
set unknowns [figure [run reset vvp -n $out/reset.vvp] reset_unknowns "reset test"]

run reset_cells_build iverilog -g2012 -gno-specify -DFUNCTIONAL -o $out/reset_cells.vvp \
  $benches/codra_ctrl_reset_tb.sv $benches/codra_clock_gate.sv $cells $kit/sg13g2_stdcell.v $kit/sg13g2_udp.v
incr unknowns [figure [run reset_cells vvp -n $out/reset_cells.vvp] reset_unknowns \
  "reset test on the cell netlist"]

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
