package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. model wakeup.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# SIGNALS WITH KNOWN ANSWERS
# 10 ns resolution over 0 to 3 us, the release at 100 ns.
proc signal {shape} {
    set times {}
    set values {}
    for {set i 0} {$i <= 300} {incr i} {
        set t [expr {$i * 1e-8}]
        lappend times $t
        lappend values [apply [list t $shape] $t]
    }
    return [list $times $values]
}

proc settle {shape} {
    lassign [signal $shape] times values
    format %.2f [expr {1e6 * [wakeup_settle $times $values 1e-7 1.0 0.02]}]
}

proc peak {shape} {
    lassign [signal $shape] times values
    lassign [wakeup_peak $times $values 1e-7] high at
    list [format %.3f $high] [format %.2f [expr {1e6 * $at}]]
}

test settle-ramp {a ramp from the release reaches 0.98 V 1.568 us after it, the last sample below at 1.56 us} -body {
    settle {expr {$t < 1e-7 ? 0.0 : min(1.0, ($t - 1e-7) / 1.6e-6)}}
} -result 1.56

test settle-last-exit {the last time outside the band counts, not the first entry} -body {
    settle {expr {$t < 5e-7 ? 0.5 : ($t >= 1e-6 && $t < 1.2e-6 ? 1.05 : 1.0)}}
} -result 1.09

test settle-dip {a dip below the band counts as well as a rise above it} -body {
    settle {expr {$t >= 2e-6 && $t < 2.3e-6 ? 0.97 : 1.0}}
} -result 2.19

test settle-before-release {an excursion before the release does not count} -body {
    settle {expr {$t < 1e-7 ? 0.0 : 1.0}}
} -result 0.00

test settle-never {a signal that ends outside the band is an error} -body {
    settle {expr {$t < 2e-6 ? 1.0 : 1.03}}
} -returnCodes error -match glob -result {*ends outside*}

test peak-higher-first {the higher of two peaks, when it comes first} -body {
    peak {expr {$t >= 5e-7 && $t < 6e-7 ? 1.05 : ($t >= 1.5e-6 && $t < 1.6e-6 ? 1.03 : 1.0)}}
} -result {1.050 0.40}

test peak-higher-last {the higher of two peaks, when it comes last} -body {
    peak {expr {$t >= 5e-7 && $t < 6e-7 ? 1.03 : ($t >= 1.5e-6 && $t < 1.6e-6 ? 1.05 : 1.0)}}
} -result {1.050 1.40}

test peak-after-release {a point above the peak before the release does not count} -body {
    peak {expr {$t < 5e-8 ? 1.2 : ($t >= 8e-7 && $t < 9e-7 ? 1.04 : 1.0)}}
} -result {1.040 0.70}

test code-held {the code held at a time is the last sample at or before it} -body {
    lassign [signal {expr {$t < 1.1e-6 ? 4 : ($t < 2.05e-6 ? 5 : 6)}}] times codes
    list [value_at $times $codes 1.09e-6] [value_at $times $codes 1.1e-6] [value_at $times $codes 2.1e-6]
} -result {4 5 6}

test code-beyond-run {a time after the run's end is an error} -body {
    lassign [signal {expr {1}}] times codes
    value_at $times $codes 3.5e-6
} -returnCodes error -match glob -result {*does not reach*}

test code-column {enables counted above half the supply} -body {
    set columns [dict create time {0 1e-9 2e-9}]
    for {set i 0} {$i < 32} {incr i} {
        dict set columns v(xdut.en$i) [list 0.0 [expr {$i < 3 ? 1.2 : 0.0}] [expr {$i < 7 ? 0.61 : 0.59}]]
    }
    code_column $columns 1.2
} -result {0 3 7}

test code-column-absent {a waveform of VOUT alone has no code} -body {
    code_column [dict create time {0 1e-9} v(vout) {0 0}] 1.2
} -result {}

test code-column-partial {a waveform with some of the enables is an error} -body {
    code_column [dict create time {0 1e-9} v(xdut.en0) {0 0}] 1.2
} -returnCodes error -match glob -result {*1 of the 32*}

test worst-first {the largest difference, when it comes first} -body {
    worst_difference {{typical 0.5 2.0} {slow_cold 1.0 1.2} {fast_hot - 1.0}}
} -result {typical -1.5}

test worst-last {the largest difference, when it comes last, and positive} -body {
    worst_difference {{typical 1.0 1.2} {slow_cold 2.5 1.0}}
} -result {slow_cold 1.5}

# INPUTS
set folder [file join [tcltest::temporaryDirectory] wakeup_inputs]
file delete -force $folder
file mkdir $folder/typical

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

test params-missing {a missing parameter file is an error} -body {
    supply_of $folder/typical/params.txt
} -returnCodes error -match glob -result {no parameter file*}

test params-garbled {a parameter file without a readable vin_v is an error} -body {
    write $folder/typical/params.txt "# header\nvin_v = 1.2x\n"
    supply_of $folder/typical/params.txt
} -returnCodes error -match glob -result {*no usable vin_v}

test params-read {vin_v of a parameter file} -body {
    write $folder/typical/params.txt "# header\nstep_ns = 0.05\nvin_v = 1.14\n"
    supply_of $folder/typical/params.txt
} -result 1.14

test waveform-missing {a missing transistor waveform is an error} -body {
    transistor_wakeup $folder/typical 1.2
} -returnCodes error -match glob -result {no waveform file*}

test waveform-garbled {a garbled transistor waveform is an error} -body {
    write $folder/typical/wakeup.dat " time v(vout)\n 0 0\n 1e-9 nan?\n"
    write $folder/typical/wakeup.par "release 1e-7\ntarget 1.0\n"
    transistor_wakeup $folder/typical 1.2
} -returnCodes error -match glob -result {*is not a number}

test waveform-read {figures of a transistor waveform} -body {
    set text " time v(vout)\n"
    foreach {t v} {0 0 1e-7 0 5e-7 1.05 6e-7 1.0 3e-6 1.0} {
        append text " $t $v\n"
    }
    write $folder/typical/wakeup.dat $text
    set figures [transistor_wakeup $folder/typical 1.2]
    list [dict get $figures settle_us] [dict get $figures peak_v] [dict get $figures peak_us] [dict get $figures code_1us]
} -result {0.400 1.0500 0.400 -}

test trace-missing {a missing model trace is an error} -body {
    read_model_trace $folder/none.trace
} -returnCodes error -match glob -result {no model trace*}

test trace-garbled {a model trace with a short line is an error} -body {
    write $folder/model.trace "0.0375 0 0 0 0 0 0\n0.5375 0 0 0 0 0\n"
    read_model_trace $folder/model.trace
} -returnCodes error -match glob -result {*line 2 has 6 values, not 7}

test script-fails {the script exits non-zero, with a message, on a missing input} -body {
    catch {exec tclsh $root/model/wakeup.tcl /bin/true $folder/out $folder $folder/nowhere typical} message options
    list [dict get $options -code] [string match "*model-wakeup typical:*" $message]
} -result {1 1}

file delete -force $folder
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
