package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# SIGNALS WITH KNOWN ANSWERS
# A step of 1 ns resolution over 0 to 12 us; each case sets the values it needs.
proc signal {shape} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1200} {incr i} {
        set t [expr {$i * 1e-8}]
        lappend times $t
        lappend values [apply [list t $shape] $t]
    }
    return [list $times $values]
}

proc table {args} {
    set columns [dict create]
    foreach {name shape} $args {
        lassign [signal $shape] times values
        dict set columns time $times
        dict set columns $name $values
    }
    return $columns
}

set windows [dict create vdd 1.2 windows {3e-6 4e-6 7e-6 8e-6 11e-6 12e-6} ripple_window {7e-6 8e-6}]

proc regulation_case {vout_shape parked_shape} {
    return [measure_regulation [table v(vout) $vout_shape vlo {expr {0.4}} \
        code {expr {7}} parked $parked_shape] $::windows]
}

test error-worst-first {the worst window is found when it comes first} -body {
    set figures [regulation_case {expr {$t > 3.5e-6 && $t < 3.6e-6 ? 0.988 : ($t > 7.5e-6 && $t < 7.6e-6 ? 1.005 : 1.0)}} {expr {1.2}}]
    format %.3f [dict get $figures error_mv]
} -result 12.000

test error-worst-last {the worst window is found when it comes last, and above 1 V} -body {
    set figures [regulation_case {expr {$t > 3.5e-6 && $t < 3.6e-6 ? 0.995 : ($t > 11.5e-6 && $t < 11.6e-6 ? 1.012 : 1.0)}} {expr {1.2}}]
    format %.3f [dict get $figures error_mv]
} -result 12.000

test error-outside-windows {an excursion between windows does not count} -body {
    set figures [regulation_case {expr {$t > 5e-6 && $t < 5.1e-6 ? 0.9 : 1.003}} {expr {1.2}}]
    format %.3f [dict get $figures error_mv]
} -result 3.000

test ripple {peak-to-peak in the ripple window only} -body {
    set figures [regulation_case {expr {$t > 7.2e-6 && $t < 7.3e-6 ? 1.004 : ($t > 7.6e-6 && $t < 7.7e-6 ? 0.998 : ($t > 3.5e-6 && $t < 3.6e-6 ? 0.99 : 1.0))}} {expr {1.2}}]
    format %.3f [dict get $figures ripple_mv]
} -result 6.000

test park-exits {falls inside windows count, falls outside and rises do not} -body {
    set figures [regulation_case {expr {1.0}} {expr {($t > 3.5e-6 && $t < 3.6e-6) || ($t > 5e-6 && $t < 6e-6) || $t < 1e-6 ? 0.0 : 1.2}}]
    dict get $figures park_exits
} -result 1

test load-step {undershoot from the settled mean to the lowest point after the step} -body {
    set columns [table v(vout) {expr {$t > 6.2e-6 && $t < 6.3e-6 ? 0.966 : ($t < 6.05e-6 ? 1.002 : 0.999)}}]
    set figures [measure_load_step $columns [dict create before {5e-6 6e-6} after {6e-6 9e-6}]]
    format %.3f [dict get $figures undershoot_mv]
} -result 36.000

test wakeup {settling to 2% after the release} -body {
    set columns [table v(vout) {expr {$t < 1e-7 ? 0.0 : min(1.0, ($t - 1e-7) / 1.5e-6 * 1.0 + 0.0)}}]
    set figures [measure_wakeup $columns [dict create release 1e-7 target 1.0]]
    format %.2f [dict get $figures settle_us]
} -result 1.47

test wakeup-overshoot {a late overshoot above the band sets the time} -body {
    set columns [table v(vout) {expr {$t < 1e-7 ? 0.0 : ($t > 2e-6 && $t < 2.5e-6 ? 1.03 : 1.0)}}]
    set figures [measure_wakeup $columns [dict create release 1e-7 target 1.0]]
    format %.2f [dict get $figures settle_us]
} -result 2.39

test wakeup-never {a signal that ends outside the band is an error} -body {
    set columns [table v(vout) {expr {0.9}}]
    measure_wakeup $columns [dict create release 1e-7 target 1.0]
} -returnCodes error -match glob -result {*ends outside*}

set fall_windows [dict create vdd 1.2 heavy {4e-6 5e-6} light {9e-6 10e-6}]

proc fall_case {vout_shape code_shape} {
    return [measure_load_fall [table v(vout) $vout_shape vlo {expr {0.45}} \
        code $code_shape parked {expr {1.2}}] $::fall_windows]
}

test fall-error-high {the light plateau's worst error above 1 V, the fall itself left out} -body {
    set figures [fall_case {expr {$t > 5.5e-6 && $t < 5.6e-6 ? 1.08 : ($t > 9.2e-6 && $t < 9.3e-6 ? 1.018 : ($t > 9.6e-6 && $t < 9.7e-6 ? 0.993 : 1.0))}} {expr {14}}]
    list [format %.3f [dict get $figures error_mv]] [format %.3f [dict get $figures swing_mv]]
} -result {18.000 25.000}

test fall-error-low {the light plateau's worst error below 1 V} -body {
    set figures [fall_case {expr {$t > 9.2e-6 && $t < 9.3e-6 ? 1.004 : ($t > 9.6e-6 && $t < 9.7e-6 ? 0.979 : 1.0)}} {expr {14}}]
    format %.3f [dict get $figures error_mv]
} -result 21.000

test fall-codes {the code on each plateau} -body {
    set figures [fall_case {expr {1.0}} {expr {$t < 7e-6 ? 14 : 9}}]
    list [format %.2f [dict get $figures code_heavy]] [format %.2f [dict get $figures code_light]]
} -result {14.00 9.00}

test fall-after-regulation {the regulation run's fall is read against its last plateau} -body {
    set columns [table v(vout) {expr {$t > 11.5e-6 && $t < 11.6e-6 ? 1.006 : ($t > 11.8e-6 && $t < 11.9e-6 ? 0.983 : 1.0)}} \
        vlo {expr {0.45}} code {expr {$t < 11e-6 ? 14 : 9}} parked {expr {1.2}}]
    set figures [measure_regulation $columns [dict create vdd 1.2 windows {3e-6 4e-6 7e-6 8e-6 9e-6 10e-6} \
        ripple_window {7e-6 8e-6} fall {11e-6 12e-6}]]
    list [format %.3f [dict get $figures error_mv]] [format %.3f [dict get $figures fall_error_mv]] \
        [format %.2f [dict get $figures fall_code_heavy]] [format %.2f [dict get $figures fall_code_light]]
} -result {0.000 17.000 14.00 9.00}

test fall-windows-overlap {a heavy plateau that ends inside the light one is an error} -body {
    measure_load_fall [table v(vout) {expr {1.0}} vlo {expr {0.45}} code {expr {7}} parked {expr {1.2}}] \
        [dict create vdd 1.2 heavy {4e-6 9.5e-6} light {9e-6 10e-6}]
} -returnCodes error -match glob -result {the heavy plateau ends*}

set shed_parameters [dict create vdd 1.2 release 100e-9 read 0.5e-6]

# PARK steps 5 to 4 at 4 us and 4 to 3 at 6 us; TRACK steps 3 to 2 at 8 us with parked low
proc shed_case {vout_shape} {
    return [measure_shed [table v(vout) $vout_shape vlo {expr {0.45}} \
        code {expr {$t < 4e-6 ? 5 : ($t < 6e-6 ? 4 : ($t < 8e-6 ? 3 : 2))}} \
        parked {expr {$t >= 7.9e-6 ? 0.0 : 1.2}}] $::shed_parameters]
}

test shed-worst {the deepest dip after a PARK step, the step that TRACK takes left out} -body {
    set figures [shed_case {expr {$t > 4.1e-6 && $t < 4.2e-6 ? 0.975 : ($t > 6.2e-6 && $t < 6.3e-6 ? 0.958 : ($t > 8.1e-6 && $t < 8.2e-6 ? 0.9 : 1.0))}}]
    list [format %.3f [dict get $figures shed_dip_mv]] [dict get $figures sheds] \
        [format %.2f [dict get $figures worst_shed_us]]
} -result {42.000 2 6.00}

test shed-read-only-after {a dip later than the read time after the step does not count} -body {
    set figures [shed_case {expr {$t > 4.6e-6 && $t < 4.7e-6 ? 0.9 : 0.996}}]
    format %.3f [dict get $figures shed_dip_mv]
} -result 4.000

test shed-high-not-read {VOUT above 1 V after a step is not a dip} -body {
    set figures [shed_case {expr {$t > 3.9e-6 && $t < 4.05e-6 ? 1.024 : ($t > 4.2e-6 && $t < 4.3e-6 ? 0.99 : 1.0)}}]
    format %.3f [dict get $figures shed_dip_mv]
} -result 10.000

test shed-none {a run in which PARK takes no step down is an error} -body {
    measure_shed [table v(vout) {expr {1.0}} vlo {expr {0.45}} code {expr {5}} parked {expr {1.2}}] \
        $::shed_parameters
} -returnCodes error -match glob -result {PARK took no step down*}

test current-mean {time average over uneven steps} -body {
    set columns [dict create time {0 1e-6 1.5e-6 3e-6} current {10e-6 10e-6 30e-6 30e-6}]
    set figures [measure_current $columns [dict create window {1e-6 3e-6}] iq_ua]
    format %.3f [dict get $figures iq_ua]
} -result 27.500

# MISSING AND GARBLED INPUTS
test missing-file {no waveform file is an error} -body {
    measure regulation [file join $cases nowhere]
} -returnCodes error -match glob -result {no waveform file*}

test garbled-value {a word where a number belongs is an error} -body {
    read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*is not a number}

test short-line {a line with a missing value is an error} -body {
    read_table [file join $cases short_line.dat]
} -returnCodes error -match glob -result {*has 2 values, not 3}

test missing-parameter {a missing window is an error} -body {
    measure_load_step [table v(vout) {expr {1.0}}] [dict create before {5e-6 6e-6}]
} -returnCodes error -result {parameter 'after' is missing}

test window-after-end {a window past the end of the run is an error} -body {
    window_max {0 1e-6 2e-6} {1 1 1} 1e-6 3e-6
} -returnCodes error -match glob -result {the run ends*}

test missing-signal {a waveform without the signal is an error} -body {
    measure_regulation [table v(vout) {expr {1.0}}] $::windows
} -returnCodes error -result {signal 'parked' is missing}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
