# Usage: tclsh model/wakeup.tcl IMAGE OUT PARAMS RUNS [CORNER ...]
# Times are from each run's own release (100 ns in the model, PD through half the supply on the
# transistors). The sign-off wake-up deck writes VOUT alone, so its code reads "-".

source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

# MEASUREMENTS
# Times in seconds. Each takes the samples at or after the release only.

# Time from the release to the last sample outside target +- band; an error when VOUT ends outside.
proc wakeup_settle {times values release target band} {
    return [expr {[last_outside $times $values $release $target $band] - $release}]
}

# Highest VOUT after the release and its time from the release, the first time it is reached.
proc wakeup_peak {times values release} {
    set high -Inf
    set at {}
    foreach t $times v $values {
        if {$t >= $release && $v > $high} {
            set high $v
            set at $t
        }
    }
    if {$at eq ""} {
        error "no point after the release at $release"
    }
    return [list $high [expr {$at - $release}]]
}

# The value held at time t: the last sample at or before it.
proc value_at {times values t} {
    if {[lindex $times 0] > $t || [lindex $times end] < $t} {
        error "the run from [lindex $times 0] to [lindex $times end] does not reach $t"
    }
    set held {}
    foreach time $times v $values {
        if {$time > $t} break
        set held $v
    }
    return $held
}

# Thermometer code from the enable columns, each counted on above half the supply; {} when the
# waveform has no enables.
proc code_column {columns supply} {
    set names {}
    for {set i 0} {$i < 32} {incr i} {
        lappend names v(xdut.en$i)
    }
    set present 0
    foreach name $names {
        if {[dict exists $columns $name]} {incr present}
    }
    if {$present == 0} {
        return {}
    }
    if {$present != 32} {
        error "the waveform holds $present of the 32 enables"
    }
    set codes {}
    set threshold [expr {$supply / 2.0}]
    set n [llength [dict get $columns time]]
    for {set k 0} {$k < $n} {incr k} {
        set code 0
        foreach name $names {
            if {[lindex [dict get $columns $name] $k] > $threshold} {incr code}
        }
        lappend codes $code
    }
    return $codes
}

# The corner whose model and transistor figures differ most, and the difference (model minus
# transistors); rows are {corner model transistors}, and rows with "-" are passed over.
proc worst_difference {rows} {
    set worst {}
    foreach row $rows {
        lassign $row corner model transistors
        if {![string is double -strict $model] || ![string is double -strict $transistors]} continue
        set difference [expr {$model - $transistors}]
        if {$worst eq "" || abs($difference) > abs([lindex $worst 1])} {
            set worst [list $corner $difference]
        }
    }
    return $worst
}

# The four figures of one waveform; code is {} when unknown.
proc wakeup_figures {times vout codes release} {
    set figures [dict create]
    if {[catch {wakeup_settle $times $vout $release 1.0 0.02} settle]} {
        dict set figures settle_us "unsettled"
    } else {
        dict set figures settle_us [format %.3f [expr {1e6 * $settle}]]
    }
    lassign [wakeup_peak $times $vout $release] high at
    dict set figures peak_v [format %.4f $high]
    dict set figures peak_us [format %.3f [expr {1e6 * $at}]]
    foreach key {code_1us code_2us} t {1e-6 2e-6} {
        dict set figures $key [expr {$codes eq "" ? "-" : [value_at $times $codes [expr {$release + $t}]]}]
    }
    return $figures
}

# READING
# The model's trace: time in ns, VOUT, VLO, code, below, above, parked.
proc read_model_trace {path} {
    if {![file readable $path]} {
        error "no model trace $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set times {}
    set vout {}
    set vlo {}
    set codes {}
    set number 0
    foreach line $lines {
        incr number
        if {[llength $line] != 7} {
            error "$path: line $number has [llength $line] values, not 7"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path: '$value' on line $number is not a number"
            }
        }
        lappend times [expr {1e-9 * [lindex $line 0]}]
        lappend vout [lindex $line 1]
        lappend vlo [lindex $line 2]
        lappend codes [lindex $line 3]
    }
    if {[llength $times] < 2} {
        error "$path holds fewer than two points"
    }
    return [list $times $vout $vlo $codes]
}

# VIN of the corner, from the parameter file's "vin_v = VALUE" line; the model reads the rest.
proc supply_of {params} {
    if {![file readable $params]} {
        error "no parameter file $params"
    }
    set channel [open $params]
    set text [read $channel]
    close $channel
    if {![regexp -line {^vin_v = (\S+)\s*$} $text -> vin] || ![string is double -strict $vin] || $vin <= 0.0} {
        error "$params gives no usable vin_v"
    }
    return $vin
}

# RUNS
proc model_wakeup {image out corner params} {
    set load [file join $out wakeup.load]
    set channel [open $load w]
    puts $channel "0 5"
    close $channel
    set trace [file join $out model_$corner.trace]
    file delete $trace
    if {[catch {exec $image +model_params=$params +load=$load +vin=[supply_of $params] +release_ns=100 \
            +stop_ns=5000 +trace=$trace +trace_ns=0.5 2>@1} output]} {
        error "the model run failed on $params: $output"
    }
    lassign [read_model_trace $trace] times vout vlo codes
    return [wakeup_figures $times $vout $codes 100e-9]
}

proc transistor_wakeup {folder supply} {
    set columns [read_table [file join $folder wakeup.dat]]
    set parameters [read_parameters [file join $folder wakeup.par]]
    set release [parameter $parameters release]
    if {[parameter $parameters target] != 1.0} {
        error "[file join $folder wakeup.par] gives a target other than 1.0 V"
    }
    return [wakeup_figures [column $columns time] [column $columns v(vout)] [code_column $columns $supply] $release]
}

if {[info exists argv0] && [file tail $argv0] eq "wakeup.tcl"} {
    lassign $argv image out params runs
    set corners [lrange $argv 4 end]
    if {$corners eq ""} {
        set corners {typical slow_cold fast_hot}
    }
    if {![file executable $image] || $out eq "" || $params eq "" || $runs eq ""} {
        puts stderr "usage: tclsh model/wakeup.tcl IMAGE OUT PARAMS RUNS \[CORNER ...\]"
        exit 2
    }
    file mkdir $out
    set keys {settle_us peak_v peak_us code_1us code_2us}
    set table [list "corner [join [lmap key $keys {list model_$key transistor_$key}]]"]
    set settles {}
    set failed 0
    foreach corner $corners {
        set file [file join $params $corner params.txt]
        if {[catch {
            set supply [supply_of $file]
            set model [model_wakeup $image $out $corner $file]
            set transistors [transistor_wakeup [file join $runs $corner] $supply]
        } message]} {
            puts stderr "model-wakeup $corner: $message"
            set failed 1
            continue
        }
        set line "$corner:"
        set row $corner
        foreach key $keys {
            append line " $key [dict get $model $key] / [dict get $transistors $key]"
            lappend row [dict get $model $key] [dict get $transistors $key]
        }
        puts "$line (model / transistors)"
        lappend table [join $row]
        lappend settles [list $corner [dict get $model settle_us] [dict get $transistors settle_us]]
    }
    if {$failed} {
        puts stderr "model-wakeup: FAIL, an input is missing or unreadable"
        exit 1
    }
    set worst [worst_difference $settles]
    if {$worst ne ""} {
        lassign $worst corner difference
        puts "largest settle difference (model - transistors): [format %+.3f $difference] us at $corner"
    }
    set channel [open [file join $out wakeup.txt] w]
    puts $channel "# model/wakeup.tcl: parameters $params, transistor waveforms $runs"
    puts $channel [join $table \n]
    close $channel
    puts "table: [file join $out wakeup.txt]"
}
