# PATHS
set root     [pwd]
set work     $root/build/flow
set flow     $::env(FLOW_HOME)
set platform $flow/platforms/ihp-sg13g2
set liberty  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set results  $work/results/ihp-sg13g2/codra_ctrl/base
set reports  $work/reports/ihp-sg13g2/codra_ctrl/base
set cores    [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 2}]

proc stop {message} {
  puts stderr "flow: $message"
  exit 1
}

proc read_text {path} {
  if {![file exists $path]} {
    stop "$path is missing"
  }
  set handle [open $path r]
  set text [read $handle]
  close $handle
  return $text
}

if {![file exists $root/build/rtl/codra_ctrl_cells.v]} {
  stop "build/rtl/codra_ctrl_cells.v is missing (make rtl)"
}

# STOCK FLOW
# Every run starts from an empty folder, so that no stale result is timed.
file delete -force $work
file mkdir $work
if {[catch {exec make -C $flow DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work \
              CODRA_ROOT=$root NUM_CORES=$cores finish >& $work/flow.log}]} {
  stop "the stock flow failed, see $work/flow.log"
}

# LAYOUT DRC
# The density rules are left to the chip that places the macro, because
# they are judged over the chip's own fill.
if {[catch {exec klayout -b -zz -r $platform/drc/sg13g2_minimal.lydrc -rd in_gds=$results/6_final.gds \
              -rd report_file=$work/drc.lyrdb -rd densityRules=false -rd threads=1 >& $work/drc.log}]} {
  stop "KLayout DRC failed, see $work/drc.log"
}
set layout_drc [regexp -all {<value>} [read_text $work/drc.lyrdb]]
if {![regexp {</report-database>} [read_text $work/drc.lyrdb]]} {
  stop "the DRC report $work/drc.lyrdb is cut short"
}

# ROUTED DESIGN
# Each corner is timed in a session of its own on the routed parasitics, with
# a 5% derate on every cell and net delay: early paths down, late paths up.
proc sta {name lib body} {
  upvar work work results results liberty liberty root root
  set script $work/sta_$name.tcl
  set handle [open $script w]
  puts $handle "read_liberty $liberty/sg13g2_stdcell_$lib.lib"
  puts $handle "read_db $results/6_final.odb"
  puts $handle "read_spef $results/6_final.spef"
  puts $handle "read_sdc $root/flow/codra_ctrl.sdc"
  puts $handle "set_propagated_clock \[all_clocks\]"
  puts $handle "set_timing_derate -early 0.95"
  puts $handle "set_timing_derate -late 1.05"
  puts $handle $body
  close $handle
  if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script >& $work/sta_$name.log}]} {
    stop "timing at $name failed, see $work/sta_$name.log"
  }
  return [read_text $work/sta_$name.log]
}

# Reads one 'name = number' line from a timing log.
proc value {log name} {
  if {![regexp -line "^$name = (\\S+)\\s*$" $log -> number] || ![string is double -strict $number]} {
    stop "no value of $name in the timing log"
  }
  return $number
}

set slow [sta slow slow_1p08V_125C {
  puts "setup_slack = [sta::worst_slack -max]"
  puts "antenna = [check_antennas]"
  report_checks -path_delay max -format full_clock_expanded
  puts "LIMITS"
  report_check_types -max_slew -max_capacitance -max_fanout -violators
}]
set fast [sta fast fast_1p32V_m40C {
  puts "hold_slack = [sta::worst_slack -min]"
  report_checks -path_delay min -format full_clock_expanded
  puts "LIMITS"
  report_check_types -max_slew -max_capacitance -max_fanout -violators
}]
set typical [sta typical typ_1p20V_25C {
  report_power
}]

# FIGURES
set route_drc  [regexp -all -line {^\s*violation type:} [read_text $reports/5_route_drc.rpt]]
set electrical 0
foreach log [list $slow $fast] {
  if {![regexp -line -indices {^LIMITS$} $log limits]} {
    stop "no limit checks in a timing log"
  }
  incr electrical [regexp -all {\(VIOLATED\)} [string range $log [lindex $limits 0] end]]
}
set antenna    [value $slow antenna]
if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $typical -> power_w]} {
  stop "no total in the power report at typical"
}

puts "route_drc = $route_drc"
puts "layout_drc = $layout_drc"
puts "antenna = $antenna"
puts "electrical = $electrical"
puts "setup_slack_ns = [format %.3f [value $slow setup_slack]]"
puts "hold_slack_ns = [format %.3f [value $fast hold_slack]]"
puts "violations = [expr {$route_drc + $layout_drc + $antenna + $electrical}]"
puts "power_uw = [format %.1f [expr {$power_w * 1e6}]]"
