# Figures of the CODRA benches from the waveforms and parameters that each deck writes.
# Usage: tclsh scripts/measure.tcl BENCH [FOLDER]   (FOLDER defaults to $SIGNOFF_DIR)

# READING
proc read_table {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "$path does not begin with a header of time and signal names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "$path: line [expr {$count + 2}] has [llength $line] values, not [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "$path: '$value' on line [expr {$count + 2}] is not a number"
            }
            dict lappend columns $name $value
        }
        incr count
    }
    if {$count < 2} {
        error "$path holds fewer than two points"
    }
    set previous -Inf
    foreach t [dict get $columns time] {
        if {$t < $previous} {
            error "$path: time runs backwards at $t"
        }
        set previous $t
    }
    return $columns
}

proc read_parameters {path} {
    if {![file readable $path]} {
        error "no parameter file $path"
    }
    set channel [open $path]
    set parameters [dict create]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set key [lindex $line 0]
        set values [lrange $line 1 end]
        if {[llength $values] == 0} {
            close $channel
            error "$path: '$key' has no value"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                close $channel
                error "$path: '$value' of '$key' is not a number"
            }
        }
        dict set parameters $key $values
    }
    close $channel
    return $parameters
}

proc parameter {parameters key {count 1}} {
    if {![dict exists $parameters $key]} {
        error "parameter '$key' is missing"
    }
    set values [dict get $parameters $key]
    if {[llength $values] != $count} {
        error "parameter '$key' has [llength $values] values, not $count"
    }
    return $values
}

proc column {columns name} {
    if {![dict exists $columns $name]} {
        error "signal '$name' is missing"
    }
    return [dict get $columns $name]
}

# WINDOW STATISTICS
# Points inside [start, stop]; a window with no point is an error, never an empty result.
proc window_values {times values start stop} {
    if {$stop <= $start} {
        error "window $start to $stop is empty"
    }
    set inside {}
    foreach t $times v $values {
        if {$t >= $start && $t <= $stop} {
            lappend inside $v
        }
    }
    if {[llength $inside] == 0} {
        error "no point lies between $start and $stop"
    }
    if {[lindex $times end] < $stop} {
        error "the run ends at [lindex $times end], before the window ends at $stop"
    }
    return $inside
}

proc window_max {times values start stop} {
    return [tcl::mathfunc::max {*}[window_values $times $values $start $stop]]
}

proc window_min {times values start stop} {
    return [tcl::mathfunc::min {*}[window_values $times $values $start $stop]]
}

# Worst |value - 1 V| inside [start, stop].
proc window_error {times values start stop} {
    set high [window_max $times $values $start $stop]
    set low [window_min $times $values $start $stop]
    return [expr {max(abs($high - 1.0), abs($low - 1.0))}]
}

# Time average by the trapezoid rule, so that uneven time steps weigh correctly.
proc window_mean {times values start stop} {
    window_values $times $values $start $stop
    set area 0.0
    set previous_t {}
    foreach t $times v $values {
        if {$previous_t ne "" && $t > $start && $previous_t < $stop} {
            set a [expr {max($previous_t, $start)}]
            set b [expr {min($t, $stop)}]
            set slope [expr {$t > $previous_t ? ($v - $previous_v) / ($t - $previous_t) : 0.0}]
            set va [expr {$previous_v + $slope * ($a - $previous_t)}]
            set vb [expr {$previous_v + $slope * ($b - $previous_t)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return [expr {$area / ($stop - $start)}]
}

# Falling crossings of half the logic swing inside [start, stop].
proc window_falls {times values start stop threshold} {
    set count 0
    set previous {}
    foreach t $times v $values {
        set high [expr {$v > $threshold}]
        if {$previous ne "" && $previous && !$high && $t >= $start && $t <= $stop} {
            incr count
        }
        set previous $high
    }
    return $count
}

# Last time at which |value - target| exceeds band, after start.
proc last_outside {times values start target band} {
    set last $start
    foreach t $times v $values {
        if {$t >= $start && abs($v - $target) > $band} {
            set last $t
        }
    }
    if {abs([lindex $values end] - $target) > $band} {
        error "the signal ends outside $target +/- $band"
    }
    return $last
}

# BENCHES
proc measure_regulation {columns parameters} {
    set times [column $columns time]
    set vout [column $columns v(vout)]
    set windows [dict get $parameters windows]
    if {[llength $windows] == 0 || [llength $windows] % 2} {
        error "parameter 'windows' needs pairs of start and stop"
    }
    set threshold [expr {[parameter $parameters vdd] / 2}]
    set error 0.0
    set exits 0
    set figures {}
    set index 0
    foreach {start stop} $windows {
        set error [expr {max($error, [window_error $times $vout $start $stop])}]
        incr exits [window_falls $times [column $columns parked] $start $stop $threshold]
        lappend figures code_$index [window_mean $times [column $columns code] $start $stop]
        lappend figures vlo_${index}_v [window_mean $times [column $columns vlo] $start $stop]
        incr index
    }
    lassign [parameter $parameters ripple_window 2] start stop
    set ripple [expr {[window_max $times $vout $start $stop] - [window_min $times $vout $start $stop]}]
    lappend figures error_mv [expr {1000 * $error}] ripple_mv [expr {1000 * $ripple}] park_exits $exits

    # fall from the last plateau
    if {[dict exists $parameters fall]} {
        set heavy [lrange $windows end-1 end]
        foreach {name value} [fall_figures $columns $heavy [parameter $parameters fall 2] $threshold] {
            lappend figures fall_$name $value
        }
    }
    return $figures
}

# Worst error and peak to peak on the light plateau, and the code on both plateaus, so that a
# miss shows whether PARK kept the heavy load's units.
proc fall_figures {columns heavy light threshold} {
    set times [column $columns time]
    set vout [column $columns v(vout)]
    set code [column $columns code]
    lassign $heavy heavy_start heavy_stop
    lassign $light start stop
    if {$heavy_stop > $start} {
        error "the heavy plateau ends at $heavy_stop, after the light one starts at $start"
    }
    set swing [expr {[window_max $times $vout $start $stop] - [window_min $times $vout $start $stop]}]
    return [list error_mv [expr {1000 * [window_error $times $vout $start $stop]}] \
        swing_mv [expr {1000 * $swing}] \
        park_exits [window_falls $times [column $columns parked] $start $stop $threshold] \
        code_heavy [window_mean $times $code $heavy_start $heavy_stop] \
        code_light [window_mean $times $code $start $stop] \
        vlo_light_v [window_mean $times [column $columns vlo] $start $stop]]
}

proc measure_load_fall {columns parameters} {
    set threshold [expr {[parameter $parameters vdd] / 2}]
    return [fall_figures $columns [parameter $parameters heavy 2] [parameter $parameters light 2] $threshold]
}

proc measure_load_step {columns parameters} {
    set times [column $columns time]
    set vout [column $columns v(vout)]
    lassign [parameter $parameters before 2] start stop
    set settled [window_mean $times $vout $start $stop]
    lassign [parameter $parameters after 2] start stop
    set lowest [window_min $times $vout $start $stop]
    return [list undershoot_mv [expr {1000 * ($settled - $lowest)}] settled_v $settled]
}

proc measure_wakeup {columns parameters} {
    set times [column $columns time]
    set release [parameter $parameters release]
    set band [expr {0.02 * [parameter $parameters target]}]
    set last [last_outside $times [column $columns v(vout)] $release [parameter $parameters target] $band]
    return [list settle_us [expr {1e6 * ($last - $release)}]]
}

# Steps down that PARK takes: the code falls by one at an edge where "parked" was high over the
# 10 to 3 ns before it. Each is read as the lowest VOUT under 1 V over the read time that follows
# it, since a falling load holds VOUT near the upper edge of the window before most steps. A step
# too late for a whole read is counted as unread, and a run with no step read is an error.
proc measure_shed {columns parameters} {
    set times [column $columns time]
    set vout [column $columns v(vout)]
    set code [column $columns code]
    set parked [column $columns parked]
    set threshold [expr {[parameter $parameters vdd] / 2}]
    set release [parameter $parameters release]
    set read [parameter $parameters read]
    set end [lindex $times end]
    set steps {}
    set previous_code {}
    foreach t $times c $code {
        if {$previous_code ne "" && $c < $previous_code - 0.5 && $t > $release
                && [window_mean $times $parked [expr {$t - 10e-9}] [expr {$t - 3e-9}]] > $threshold} {
            lappend steps $t
        }
        set previous_code $c
    }
    set worst {}
    set worst_time 0.0
    set worst_before 0.0
    set count 0
    set unread 0
    foreach t $steps {
        if {$t + $read > $end} {
            incr unread
            continue
        }
        set dip [expr {1.0 - [window_min $times $vout $t [expr {$t + $read}]]}]
        incr count
        if {$worst eq "" || $dip > $worst} {
            set worst $dip
            set worst_time $t
            set worst_before [window_mean $times $vout [expr {$t - 10e-9}] $t]
        }
    }
    if {$count == 0} {
        error "PARK took no step down early enough to be read over [expr {1e6 * $read}] us"
    }
    return [list shed_dip_mv [expr {1000 * $worst}] sheds $count sheds_unread $unread \
        worst_shed_us [expr {1e6 * $worst_time}] vout_before_worst_v $worst_before]
}

proc measure_current {columns parameters name} {
    lassign [parameter $parameters window 2] start stop
    set current [window_mean [column $columns time] [column $columns current] $start $stop]
    return [list $name [expr {1e6 * $current}]]
}

proc measure {bench folder} {
    set columns [read_table [file join $folder $bench.dat]]
    set parameters [read_parameters [file join $folder $bench.par]]
    switch -- $bench {
        regulation { return [measure_regulation $columns $parameters] }
        load_step { return [measure_load_step $columns $parameters] }
        load_fall { return [measure_load_fall $columns $parameters] }
        shed { return [measure_shed $columns $parameters] }
        wakeup { return [measure_wakeup $columns $parameters] }
        quiescent { return [measure_current $columns $parameters iq_ua] }
        powerdown { return [measure_current $columns $parameters ivin_ua] }
        default { error "no measurement for bench '$bench'" }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "measure.tcl"} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/measure.tcl BENCH \[FOLDER\]"
        exit 2
    }
    set bench [lindex $argv 0]
    if {[llength $argv] == 2} {
        set folder [lindex $argv 1]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "measure: no folder given and SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {measure $bench $folder} figures]} {
        puts stderr "measure $bench: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
