# Loop-rule cases on the model at each corner, nominal and with 3-sigma offsets.
# Usage: tclsh model/rules.tcl IMAGE OUT CORNER=PARAMS ... [-- KEY=VALUE ...]
# Each KEY=VALUE goes into an override file that the model reads after the corner's parameters.

set split [lsearch -exact $argv --]
if {$split < 0} {
    set corners [lrange $argv 2 end]
    set overrides {}
} else {
    set corners [lrange $argv 2 [expr {$split - 1}]]
    set overrides [lrange $argv [expr {$split + 1}] end]
}
lassign $argv image out
if {![file executable $image] || $out eq "" || [llength $corners] == 0} {
    puts stderr "usage: tclsh model/rules.tcl IMAGE OUT CORNER=PARAMS ... \[-- KEY=VALUE ...\]"
    exit 2
}
file mkdir $out

# Window edges at VOUT
set lower 0.9825
set upper 1.0182

# LOAD PROFILES
# Times in ns. Every case wakes up from a release at 100 ns.
set profiles {
    step    {{0 1} {5000 1} {6000 5}}
    edge    {{0 0.5} {5000 0.5} {5100 5}}
    release {{0 10} {10000 10} {10100 0.5} {15000 0.5} {15100 0}}
    wakeup  {{0 5}}
    kick    {{0 0.5} {5000 0.5} {5001 1.5} {5100 1.5} {5101 0.5}}
}
set stops {step 10000 edge 8000 release 21000 wakeup 5000 kick 8000}
set cases {step edge release wakeup kick}
if {[info exists ::env(RULES_CASES)]} {
    set cases $::env(RULES_CASES)
}

# Kicks inside the window: each load is approached from a lighter and a heavier one (100 ns edge
# at 3 us), then pulsed by 1 mA up at 9 us and down at 12 us for 100 ns. 12 mA is above the
# specified range and only gives 10 mA an approach from above.
set approaches {0.5 {0 10} 1 {0.5 10} 5 {1 10} 10 {5 12}}
if {[info exists ::env(RULES_WINDOW)]} {
    set cases {}
    foreach {level froms} $approaches {
        foreach from $froms {
            set case window_${level}_from_$from
            set down [expr {max(0.0, $level - 1.0)}]
            dict set profiles $case [list [list 0 $from] [list 3000 $from] [list 3100 $level] \
                [list 9000 $level] [list 9001 [expr {$level + 1.0}]] [list 9100 [expr {$level + 1.0}]] \
                [list 9101 $level] [list 12000 $level] [list 12001 $down] [list 12100 $down] [list 12101 $level]]
            dict set stops $case 15000
            lappend cases $case
        }
    }
}

# OFFSETS
# Every sign of 3 mV in each comparator and 4 mV in the amplifier, and the worst of each figure.
# RULES_NOMINAL=1 in the environment skips them, for a quick sweep.
set offsets {{0 0 0}}
foreach lo [expr {[info exists ::env(RULES_NOMINAL)] ? {} : {3 -3}}] {
    foreach hi {3 -3} {
        foreach ea {4 -4} {
            lappend offsets [list $lo $hi $ea]
        }
    }
}

# TRACE WINDOWS
proc read_trace {path} {
    set channel [open $path]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    return $rows
}

proc span {rows from to} {
    set low Inf
    set high -Inf
    set sum 0.0
    set n 0
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $from || $t > $to} continue
        set v [lindex $row 1]
        set low [expr {min($low, $v)}]
        set high [expr {max($high, $v)}]
        set sum [expr {$sum + $v}]
        incr n
    }
    return [list $low $high [expr {$n ? $sum / $n : "NaN"}]]
}

proc error_mv {rows from to} {
    lassign [span $rows $from $to] low high
    return [expr {1e3 * max(abs($low - 1.0), abs($high - 1.0))}]
}

proc pp_mv {rows from to} {
    lassign [span $rows $from $to] low high
    return [expr {1e3 * ($high - $low)}]
}

# Fall below the mean VOUT of the 0.5 us before the event at 5 us.
proc drop_mv {rows to} {
    lassign [span $rows 4500 5000] - - before
    lassign [span $rows 5000 $to] low
    return [expr {1e3 * ($before - $low)}]
}

# Last time outside the 2% band, from the release at 100 ns.
proc wakeup_us {rows} {
    set last 100.0
    foreach row $rows {
        lassign $row t v
        if {abs($v - 1.0) > 0.02} {
            set last $t
        }
    }
    return [expr {($last - 100.0) / 1e3}]
}

# Decisions after a plateau has settled, and the VOUT each left behind: the highest VOUT
# within 300 ns of "below" clearing and the lowest within 300 ns of "above" clearing.
proc kicks {rows from to} {
    set high_after -Inf
    set low_after Inf
    set decisions 0
    set crossings 0
    set last_below 0
    set last_above 0
    set below_end -1
    set above_end -1
    set side 0
    foreach row $rows {
        lassign $row t v vlo code below above
        if {$t < $from || $t > $to} continue
        if {$below && !$last_below} {incr decisions}
        if {$above && !$last_above} {incr decisions}
        if {$last_below && !$below} {set below_end $t}
        if {$last_above && !$above} {set above_end $t}
        if {$below_end >= 0 && $t - $below_end < 300} {set high_after [expr {max($high_after, $v)}]}
        if {$above_end >= 0 && $t - $above_end < 300} {set low_after [expr {min($low_after, $v)}]}
        if {$below} {
            if {$side == 2} {incr crossings}
            set side 1
        } elseif {$above} {
            if {$side == 1} {incr crossings}
            set side 2
        }
        set last_below $below
        set last_above $above
    }
    set up [expr {$high_after == -Inf ? "-" : [format %.1f [expr {1e3 * ($high_after - 1.0)}]]}]
    set down [expr {$low_after == Inf ? "-" : [format %.1f [expr {1e3 * ($low_after - 1.0)}]]}]
    return [list $decisions $crossings $up $down]
}

# RUNS
# VIN is the corner's, as in the array sweep of the parameter file.
proc supply {params} {
    set channel [open $params]
    set text [read $channel]
    close $channel
    if {![regexp -line {^vin_v = (\S+)} $text -> vin]} {
        error "$params gives no vin_v"
    }
    return $vin
}

proc run {case corner params offset} {
    global image out profiles stops overrides
    lassign $offset lo hi ea
    set name $case.$corner.[join $offset _]
    set load $out/$case.load
    set channel [open $load w]
    foreach point [dict get $profiles $case] {
        puts $channel $point
    }
    close $channel
    set override $out/$name.override
    set channel [open $override w]
    puts $channel "offset_lo_mv = $lo\noffset_hi_mv = $hi\noffset_ea_mv = $ea"
    foreach pair $overrides {
        lassign [split $pair =] key value
        puts $channel "$key = $value"
    }
    close $channel
    set trace $out/$name.trace
    set points [dict get $profiles $case]
    set event [expr {[llength $points] > 1 ? [lindex $points 1 0] : 100}]
    if {[string match window* $case]} {
        set event 9000
    }
    exec $image +model_params=$params +model_override=$override +load=$load \
        +vin=[supply $params] +release_ns=100 +stop_ns=[dict get $stops $case] \
        +event_ns=$event +trace=$trace +trace_ns=0.5 > $out/$name.log
    set log [read [set channel [open $out/$name.log]]]
    close $channel
    set rows [read_trace $trace]
    file delete $trace
    set figures {}
    foreach key {first_below_ns first_step_ns code_end} {
        regexp -line "^$key = (\\S+)" $log -> value
        dict set figures $key $value
    }
    switch -glob -- $case {
        step {
            dict set figures undershoot [drop_mv $rows 8000]
            dict set figures cycle_1 [pp_mv $rows 3500 5000]
            dict set figures settled [error_mv $rows 8000 10000]
        }
        edge {
            dict set figures dip [drop_mv $rows 7000]
            dict set figures settled [error_mv $rows 7000 8000]
        }
        release {
            dict set figures cycle_10 [pp_mv $rows 8000 10000]
            dict set figures error_10 [error_mv $rows 8000 10000]
            lassign [span $rows 10000 15000] - high
            dict set figures overshoot [expr {1e3 * ($high - 1.0)}]
            dict set figures error_05 [error_mv $rows 13000 15000]
            dict set figures cycle_05 [pp_mv $rows 13000 15000]
            dict set figures pp_0 [pp_mv $rows 19000 21000]
        }
        wakeup {
            dict set figures wakeup [wakeup_us $rows]
            dict set figures settled [error_mv $rows 3000 5000]
        }
        window* {
            dict set figures quiet_pp [pp_mv $rows 7000 9000]
            dict set figures quiet_error [error_mv $rows 7000 9000]
            lassign [kicks $rows 7000 9000] decisions
            dict set figures quiet_decisions $decisions
            lassign [kicks $rows 9000 12000] - crossings up
            dict set figures up_kick $up
            dict set figures up_crossings $crossings
            lassign [kicks $rows 12000 15000] - crossings - down
            dict set figures down_kick $down
            dict set figures down_crossings $crossings
            dict set figures end_error [error_mv $rows 14000 15000]
        }
        kick {
            dict set figures kick_dip [drop_mv $rows 6000]
            dict set figures pp_last [pp_mv $rows 7000 8000]
            dict set figures settled [error_mv $rows 6000 8000]
            dict set figures kicks [kicks $rows 5300 8000]
        }
    }
    return $figures
}

# TABLE
# For each figure the nominal value and the worst over the offset signs.
set columns {
    step {undershoot cycle_1 settled first_below_ns first_step_ns}
    edge {dip settled}
    release {cycle_10 error_10 overshoot error_05 cycle_05 pp_0}
    wakeup {wakeup settled}
    kick {kick_dip pp_last settled}
}
foreach case $cases {
    if {[string match window* $case]} {
        dict set columns $case {quiet_pp quiet_error quiet_decisions up_kick up_crossings down_kick down_crossings end_error}
    }
}
foreach spec $corners {
    lassign [split $spec =] corner params
    foreach case $cases {
        set nominal {}
        set worst {}
        foreach offset $offsets {
            set figures [run $case $corner $params $offset]
            if {$offset eq {0 0 0}} {
                set nominal $figures
                continue
            }
            foreach key [dict get $columns $case] {
                set value [dict get $figures $key]
                if {![string is double -strict $value]} continue
                set sign [expr {$key eq "down_kick" ? -1 : 1}]
                if {![dict exists $worst $key] || $sign * $value > $sign * [lindex [dict get $worst $key] 0]} {
                    dict set worst $key [list $value $offset]
                }
            }
        }
        set line "$corner $case:"
        foreach key [dict get $columns $case] {
            set value [dict get $nominal $key]
            if {![string is double -strict $value]} {
                append line " $key $value"
                continue
            }
            if {[dict exists $worst $key]} {
                lassign [dict get $worst $key] bad at
                append line " $key [format %.2f $value] ([format %.2f $bad] at [join $at /])"
            } else {
                append line " $key [format %.2f $value]"
            }
        }
        if {$case eq "kick"} {
            append line " decisions/crossings/high/low [join [dict get $nominal kicks] /]"
        }
        append line " code [dict get $nominal code_end]"
        puts $line
        flush stdout
    }
}
