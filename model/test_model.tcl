# Runs one short load profile on the model in Icarus and in Verilator and compares the VOUT traces.
# Usage: tclsh model/test_model.tcl BUILD PARAMS

lassign $argv build params
if {$build eq "" || ![file readable $params]} {
    puts stderr "usage: tclsh model/test_model.tcl BUILD PARAMS (a readable parameter file)"
    exit 1
}

# wake-up into 0.5 mA, then 1 to 5 mA and back to 0.5 mA
set load [file join $build test_model_load.txt]
set channel [open $load w]
puts $channel "0 0.5\n2000 1\n2500 1\n3500 5\n5000 5\n5100 0.5"
close $channel

set common [list +model_params=$params +load=$load +vin=1.2 +release_ns=100 +stop_ns=7000 +event_ns=2500 \
    +ripple_mv=40 +trace_ns=1]
set icarus [exec vvp -n $build/model_tb.vvp {*}$common +trace=$build/test_model_icarus.txt 2>@1]
set verilator [exec $build/verilator/model_tb {*}$common +trace=$build/test_model_verilator.txt 2>@1]

proc column {path} {
    set channel [open $path]
    set values {}
    foreach line [split [string trim [read $channel]] \n] {
        lappend values [lindex $line 1]
    }
    close $channel
    return $values
}

set a [column $build/test_model_icarus.txt]
set b [column $build/test_model_verilator.txt]
if {[llength $a] < 6000 || [llength $a] != [llength $b]} {
    puts "FAIL: traces of [llength $a] and [llength $b] points"
    exit 1
}
set worst 0.0
set swing 0.0
foreach x $a y $b {
    set worst [expr {max($worst, abs($x - $y))}]
    set swing [expr {max($swing, abs($x - 1.0))}]
}
# A model that never wakes up would agree with itself, so VOUT must also average near 1.0 V over
# the last microsecond.
set tail [lrange $a end-999 end]
set last [expr {[tcl::mathop::+ {*}$tail] / [llength $tail]}]
puts "icarus: [lindex [split $icarus \n] 1]"
puts "verilator: [lindex [split $verilator \n] 1]"
puts "largest VOUT difference = [format %.3g [expr {$worst * 1e3}]] mV over [llength $a] points"
if {$worst > 1e-6 || abs($last - 1.0) > 0.05} {
    puts "FAIL: the simulators differ, or VOUT averages [format %.4f $last] V over the last microsecond"
    exit 1
}
puts "PASS"
