# Model bench of CODRA: block simulations for every model parameter, then the 1 to 5 mA load step on
# the model and on the transistors at the same corner.
# Runs as a signoff command bench; SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model/extract.tcl]

# The top-level netlists include their parts from $ROOT.
set ::env(ROOT) $root
set dir [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set vdd [environment SIGNOFF_VDD]
set corner [environment SIGNOFF_CORNER]
set only [expr {[info exists ::env(MODEL_BENCH_ONLY)] ? $::env(MODEL_BENCH_ONLY) : "all"}]

cd $dir
write_spiceinit
set started [clock seconds]
if {$only in {all blocks}} {
    extract_parameters $root $header $netlist $vdd params.txt "model bench at $corner"
}
if {$only in {all transistor}} {
    run_transistor_step $root $header $netlist $vdd
}
if {$only in {all compare}} {
    compare_steps $root params.txt
}
