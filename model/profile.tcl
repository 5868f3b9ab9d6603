# A 1 ms random load profile on the model at the three corners, with supply ripple.
# Usage: tclsh model/profile.tcl BUILD RUNS, where RUNS/CORNER/params.txt is each corner's model bench run.

lassign $argv build runs
set corners {typical slow_cold fast_hot}
set supplies {typical 1.2 slow_cold 1.14 fast_hot 1.32}

# LOAD PROFILE
# Levels between 0.5 and 10 mA, each held 5 to 40 us, reached through a 1 us edge; fixed seed.
expr {srand(20261223)}
set load [file join $build profile_load.txt]
set channel [open $load w]
set t 0.0
set level 1.0
set plateaus {}
puts $channel "0 $level"
while {$t < 1e6} {
    set hold [expr {5000 + 35000 * rand()}]
    lappend plateaus [list [expr {$t + 1000}] [expr {$t + 1000 + $hold}]]
    set t [expr {$t + 1000 + $hold}]
    puts $channel "[format %.1f $t] [format %.4f $level]"
    set level [expr {0.5 + 9.5 * rand()}]
    puts $channel "[format %.1f [expr {$t + 1000}]] [format %.4f $level]"
}
close $channel

# RUNS
# The first plateau holds the wake-up; every later one is judged from 2 us after its edge.
set failed 0
foreach corner $corners {
    set params [file join $runs $corner params.txt]
    if {![file readable $params]} {
        puts "$corner: no parameters ($params); run signoff sim signoff/codra.toml model --corner $corner"
        set failed 1
        continue
    }
    set trace [file join $build profile_$corner.txt]
    set started [clock milliseconds]
    if {[catch {exec $build/verilator/model_tb +model_params=$params +load=$load \
            +vin=[dict get $supplies $corner] +ripple_mv=40 +ripple_mhz=100 +release_ns=100 \
            +stop_ns=1000000 +trace=$trace +trace_ns=1} output]} {
        puts "$corner: the model run failed: $output"
        set failed 1
        continue
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set channel [open $trace]
    set worst 0.0
    set worst_at 0.0
    set cycle 0.0
    set cycle_at 0.0
    set index 1
    lassign [lindex $plateaus $index] from to
    set low Inf
    set high -Inf
    while {[gets $channel line] >= 0} {
        lassign $line t vout
        while {$index < [llength $plateaus] && $t > $to} {
            if {$high - $low > $cycle} {
                set cycle [expr {$high - $low}]
                set cycle_at $from
            }
            set low Inf
            set high -Inf
            incr index
            lassign [lindex $plateaus $index] from to
        }
        if {$t < [lindex $plateaus 1 0] || $t < $from + 2000} continue
        if {abs($vout - 1.0) > $worst} {
            set worst [expr {abs($vout - 1.0)}]
            set worst_at $t
        }
        set low [expr {min($low, $vout)}]
        set high [expr {max($high, $vout)}]
    }
    close $channel
    puts "$corner: worst_error_mv = [format %.2f [expr {$worst * 1e3}]] at [format %.1f [expr {$worst_at / 1e3}]] us,\
limit_cycle_pp_mv = [format %.2f [expr {$cycle * 1e3}]] on the plateau from [format %.1f [expr {$cycle_at / 1e3}]] us,\
[llength $plateaus] plateaus, [format %.1f $seconds] s"
}
exit $failed
