# Block simulations, parameter extraction and load-step comparison of the CODRA model bench.

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the model bench runs under signoff"
    }
    return $::env($name)
}

# NGSPICE
# Each deck runs on one thread in batch mode, and every figure it prints is "name = number". A command
# bench gets no start-up file from signoff, so the kit's compiled models are loaded here.
proc write_spiceinit {} {
    set osdi [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open .spiceinit w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        if {![file readable $osdi/$model.osdi]} {
            error "no compiled model $osdi/$model.osdi"
        }
        puts $channel "osdi $osdi/$model.osdi"
    }
    close $channel
}

proc run_deck {name text} {
    set channel [open $name.sp w]
    puts $channel $text
    close $channel
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        error "ngspice stopped on $name.sp (see $name.log): $message"
    }
    set channel [open $name.log]
    set log [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $log \n] {
        # a failed gmin or source step is a warning that ngspice recovers from
        if {([regexp -nocase {^\s*(error|.*failed)} $line] || [regexp {Unable to open} $line])
            && ![regexp {^\s*\*} $line] && ![regexp -nocase {stepping failed} $line]} {
            error "$name.sp: $line"
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} [string trim $line] -> key value]} {
            if {![string is double -strict $value]} {
                error "$name.sp: '$key' is not a number: $value"
            }
            dict set figures $key $value
        }
    }
    return $figures
}

proc figure {figures key} {
    if {![dict exists $figures $key]} {
        error "no figure '$key' from the block simulation"
    }
    return [dict get $figures $key]
}

proc read_columns {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "$path: a line has [llength $line] values, not [llength $names]"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two points"
    }
    return [list $names $rows]
}

proc deck_head {title header netlist vdd} {
    return "$title\n.include $header\n.include $netlist\n"
}

# TRANSISTOR LOAD STEP
# The circuit of the load-step bench, shortened: parked at 1 mA, then 1 to 5 mA over 1 us.
set step_start 2.2e-6
set step_stop 3.3e-6
set step_quiet 0.5e-6

# ngspice expands $ROOT in an include path but not inside the d_cosim arguments, and it lowercases
# those arguments, so a checkout path with capitals names no file. As signoff does for its own
# decks, the controller's image is linked into the run folder under a lower-case name, and the
# netlist is copied here naming that link.
proc rooted {root path} {
    set channel [open $root/$path]
    set text [read $channel]
    close $channel
    file delete codra_ctrl.vvp
    file link -symbolic codra_ctrl.vvp $root/build/rtl/codra_ctrl.vvp
    set text [string map [list {$ROOT/build/rtl/codra_ctrl.vvp} ./codra_ctrl.vvp {$ROOT} $root] $text]
    set copy [file tail $path]
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    return [file normalize $copy]
}

proc run_transistor_step {root header netlist vdd} {
    global step_start step_stop
    set ramp_end [expr {$step_start + 1e-6}]
    set en {}
    set code_sum {}
    for {set i 0} {$i < 32} {incr i} {
        lappend en v(xdut.en$i)
        lappend code_sum "v(xdut.en$i)"
    }
    set text [deck_head "CODRA model bench: transistor load step 1 to 5 mA" $header $netlist $vdd]
    append text "
.include $root/spice/codra.spice
.include [rooted $root spice/codra_ctrl.spice]
.param vdd=$vdd
xdut vin 0 vout vref ibias clk pd codra

* SUPPLY AND INPUTS
vvin vin_source 0 {vdd}
rvin vin_source vin 0.1
vvref vref_source 0 {vref}
rvref vref_source vref 500
iibias 0 ibias {ibias}
ribias ibias 0 10meg
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vpd pd_source 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_source pd 1k

* VCO LOAD
vprofile profile 0 pwl(0 1m $step_start 1m $ramp_end 5m)
bload vout 0 i = v(profile) * min(1, max(v(vout), 0) / 0.8)
cvco vout 0 5p
.include $root/benches/shunt.inc

.control
set num_threads=1
.include $root/benches/closed_loop_settings.inc
save v(vout) v(xdut.xcore.vlo) v(xdut.xcore.xea.vcz) v(xdut.xcore.vreff) v(xdut.below) v(xdut.above) v(xdut.parked) [join $en { }]
tran 0.1n $step_stop 0 1n
let code = ([join $code_sum { + }]) / $vdd
set wr_singlescale
set wr_vecnames
option numdgt = 7
wrdata transistor_step.dat v(vout) v(xdut.xcore.vlo) v(xdut.xcore.xea.vcz) v(xdut.xcore.vreff) v(xdut.below) v(xdut.above) v(xdut.parked) code
echo \"transistor_done = 1\"
.endc
.end
"
    set figures [run_deck transistor_step $text]
    figure $figures transistor_done
}

# BLOCK SIMULATIONS
# Bench constants shared by the transistor step and the parameter file.
set load_knee 0.8
set load_cap_pf 5
set model_step_ns 0.05

proc column_index {names name} {
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        error "no column $name"
    }
    return $index
}

# Unit current and drivers' leakage over VLO and VOUT, all 32 units enabled.
proc extract_array {header netlist vdd} {
    set vlo_step 0.005
    set vout_first 0.6
    set vout_step 0.05
    set text [deck_head "CODRA model bench: array DC sweep" $header $netlist $vdd]
    append text "
.param vdd=$vdd
xarray [lrepeat 32 en] on vlo vin vout 0 codra_array
vvin vin 0 {vdd}
ven en 0 {vdd}
von on 0 {vdd}
vvlo vlo 0 0
vvout vout 0 1.0
.control
set num_threads=1
dc vvlo 0 $vdd $vlo_step vvout $vout_first $vdd $vout_step
let unit_ua = i(vvout) * 1e6 / 32
let leak_na = i(vvlo) * 1e9 / 32
set wr_singlescale
set wr_vecnames
option numdgt = 7
wrdata array_sweep.dat unit_ua leak_na
echo \"array_done = 1\"
.endc
.end
"
    figure [run_deck array_sweep $text] array_done
    lassign [read_columns array_sweep.dat] names rows
    set unit [column_index $names unit_ua]
    set leak [column_index $names leak_na]
    set vlo_count [expr {int(floor($vdd / $vlo_step + 1e-6)) + 1}]
    set vout_count [expr {int(floor(($vdd - $vout_first) / $vout_step + 1e-6)) + 1}]
    if {[llength $rows] != $vlo_count * $vout_count} {
        error "array sweep gave [llength $rows] points, not $vlo_count x $vout_count"
    }
    set units {}
    set leaks {}
    foreach row $rows {
        lappend units [format %.6g [lindex $row $unit]]
    }
    # leakage at VOUT = 1.0 V, where the loop holds it
    set j [expr {int(round((1.0 - $vout_first) / $vout_step))}]
    foreach row [lrange $rows [expr {$j * $vlo_count}] [expr {($j + 1) * $vlo_count - 1}]] {
        lappend leaks [format %.6g [lindex $row $leak]]
    }
    return [list unit_vlo_first_v 0 unit_vlo_step_v $vlo_step unit_vlo_count $vlo_count \
        unit_vout_first_v $vout_first unit_vout_step_v $vout_step unit_vout_count $vout_count \
        unit_ua $units leak_na $leaks]
}

# Amplifier, boost, clamps and flags with VLO held by a source, the array on VLO.
proc ea_deck {title header netlist vdd body control} {
    set text [deck_head $title $header $netlist $vdd]
    append text "
.param vdd=$vdd
xea fbin vreff vlo at_floor at_ceiling below above aen 0 0 0 0 nbias pbias vfloor vin 0 codra_ea
xbias ibias vref aen vreff nbias pbias vfloor vin 0 codra_bias
xarray en0 [lrepeat 31 en] on vlo vin vout 0 codra_array
vvin vin 0 {vdd}
vaen aen 0 {vdd}
von on 0 {vdd}
vvout vout 0 1.0
vvref vref_source 0 {vref}
rvref vref_source vref 500
iibias 0 ibias {ibias}
ribias ibias 0 10meg
cfloor at_floor 0 3f
cceiling at_ceiling 0 3f
$body
.control
set num_threads=1
$control
.endc
.end
"
    return $text
}

proc extract_ea {header netlist vdd} {
    # linear path and flags against VLO, boost off and on
    set body "
vfb fbin 0 {vref}
vvlo vlo 0 0.45
ven0 en0 0 0
ven en 0 0
vbelow below 0 0
vabove above 0 0
"
    set control "
set wr_singlescale
set wr_vecnames
option numdgt = 7
dc vvlo 0.02 $vdd 0.01
let ilin = i(vvlo)
let floor = v(at_floor)
let ceiling = v(at_ceiling)
wrdata ea_vlo.dat ilin floor ceiling
alter vbelow dc = $vdd
dc vvlo 0.02 $vdd 0.01
let isink = -i(vvlo)
wrdata ea_sink.dat isink
alter vbelow dc = 0
alter vabove dc = $vdd
dc vvlo 0.02 $vdd 0.01
let isource = i(vvlo)
wrdata ea_source.dat isource
alter vabove dc = 0
alter vvlo dc = 0.45
dc vfb FB_FROM FB_TO 0.001
let iout = i(vvlo)
wrdata ea_gm.dat iout
echo \"ea_done = 1\"
"
    set vref [environment SIGNOFF_VREF]
    set control [string map [list FB_FROM [expr {$vref - 0.1}] FB_TO [expr {$vref + 0.1}]] $control]
    figure [run_deck ea_dc [ea_deck "CODRA model bench: amplifier DC" $header $netlist $vdd $body $control]] ea_done

    lassign [read_columns ea_vlo.dat] names rows
    set vlo_i [column_index $names v-sweep]
    set ilin_i [column_index $names ilin]
    set floor_i [column_index $names floor]
    set ceiling_i [column_index $names ceiling]
    lassign [read_columns ea_sink.dat] names sink_rows
    set sink_i [column_index $names isink]
    lassign [read_columns ea_source.dat] names source_rows
    set source_i [column_index $names isource]
    if {[llength $sink_rows] != [llength $rows] || [llength $source_rows] != [llength $rows]} {
        error "the boost sweeps and the amplifier sweep differ in length"
    }
    set half [expr {$vdd / 2}]
    set floor_flag ""
    set ceiling_flag ""
    set balance ""
    set previous {}
    set sinks {}
    set sources {}
    set vlos {}
    set ilins {}
    # boost currents net of the linear path
    foreach row $rows sink_row $sink_rows source_row $source_rows {
        set vlo [lindex $row $vlo_i]
        set ilin [lindex $row $ilin_i]
        lappend vlos $vlo
        lappend ilins $ilin
        lappend sinks [format %.5g [expr {1e6 * ([lindex $sink_row $sink_i] + $ilin)}]]
        lappend sources [format %.5g [expr {1e6 * ([lindex $source_row $source_i] - $ilin)}]]
        if {$previous ne ""} {
            lassign $previous v0 f0 c0 i0
            set f1 [lindex $row $floor_i]
            set c1 [lindex $row $ceiling_i]
            set i1 [lindex $row $ilin_i]
            if {$floor_flag eq "" && $f0 > $half && $f1 <= $half} {
                set floor_flag [expr {$v0 + ($vlo - $v0) * ($f0 - $half) / ($f0 - $f1)}]
            }
            if {$ceiling_flag eq "" && $c0 < $half && $c1 >= $half} {
                set ceiling_flag [expr {$v0 + ($vlo - $v0) * ($half - $c0) / ($c1 - $c0)}]
            }
            if {$balance eq "" && $i0 > 0 && $i1 <= 0} {
                set balance [expr {$v0 + ($vlo - $v0) * $i0 / ($i0 - $i1)}]
            }
        }
        set previous [list $vlo [lindex $row $floor_i] [lindex $row $ceiling_i] [lindex $row $ilin_i]]
    }
    foreach {name value} [list floor_flag $floor_flag ceiling_flag $ceiling_flag balance $balance] {
        if {$value eq ""} {
            error "the amplifier sweep shows no $name crossing"
        }
    }
    # output conductance around the balance, over 50 mV to either side
    set g_out [expr {-([interpolate $vlos $ilins [expr {$balance + 0.05}]] - [interpolate $vlos $ilins [expr {$balance - 0.05}]]) / 0.1}]
    # the clamps: where the linear path stops moving VLO, taken where its current falls to a tenth

    lassign [read_columns ea_gm.dat] names rows
    set vfb_i [column_index $names v-sweep]
    set iout_i [column_index $names iout]
    set vfbs {}
    set iouts {}
    foreach row $rows {
        lappend vfbs [lindex $row $vfb_i]
        lappend iouts [lindex $row $iout_i]
    }
    set vref [environment SIGNOFF_VREF]
    set gm [expr {([interpolate $vfbs $iouts [expr {$vref + 0.001}]] - [interpolate $vfbs $iouts [expr {$vref - 0.001}]]) / 0.002}]
    if {$gm <= 0} {
        error "amplifier transconductance $gm S: the sign or the sweep is wrong"
    }
    # The tanh limit that meets the mean current 100 mV to either side.
    set swing [expr {([lindex $iouts end] - [lindex $iouts 0]) / 2}]
    set low $swing
    set high [expr {$gm * 0.1}]
    if {$swing >= 0.999 * $high} {
        set limit [expr {10 * $high}]
    } else {
        for {set k 0} {$k < 60} {incr k} {
            set limit [expr {($low + $high) / 2}]
            if {$limit * tanh($gm * 0.1 / $limit) > $swing} {
                set high $limit
            } else {
                set low $limit
            }
        }
    }
    return [list ea_gm_us [format %.5g [expr {$gm * 1e6}]] ea_limit_ua [format %.5g [expr {$limit * 1e6}]] \
        ea_gout_us [format %.5g [expr {$g_out * 1e6}]] ea_vlo_balance_v [format %.5g $balance] \
        floor_flag_v [format %.5g $floor_flag] ceiling_flag_v [format %.5g $ceiling_flag] \
        boost_vlo_first_v [lindex $vlos 0] boost_vlo_step_v 0.01 boost_count [llength $vlos] \
        boost_source_ua $sources boost_sink_ua $sinks]
}

proc interpolate {xs ys x} {
    set n [llength $xs]
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    for {set k 1} {$k < $n} {incr k} {
        set x1 [lindex $xs $k]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$k - 1}]]
            set y0 [lindex $ys [expr {$k - 1}]]
            set y1 [lindex $ys $k]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# Clamps with VLO free, and the VLO network, enable charge and boost start-up in transients.
proc extract_ea_dynamic {header netlist vdd} {
    set vref [environment SIGNOFF_VREF]
    set dv 0.01
    # VLO steps by dv at 100 ns (code 32) and again at 700 ns (code 0); unit 0 is enabled at 1300 ns
    # with VOUT held at 1.0 V; the sink boost starts at 1500 ns. Each step decays for over five time
    # constants before the next.
    set body "
vfb fbin 0 {vref}
vvlo vlo_drive 0 pwl(0 0.45 100n 0.45 100.1n [expr {0.45 + $dv}] 700n [expr {0.45 + $dv}]
+ 700.1n [expr {0.45 + 2 * $dv}])
rvlo vlo_drive vlo 1m
ven en 0 pwl(0 {vdd} 650n {vdd} 650.1n 0)
ven0 en0 0 pwl(0 {vdd} 650n {vdd} 650.1n 0 1300n 0 1300.1n {vdd})
vbelow below 0 pwl(0 0 1500n 0 1500.1n {vdd})
vabove above 0 0
"
    set control "
set wr_singlescale
set wr_vecnames
option numdgt = 7
tran 0.02n 1800n 0 0.5n
let ivlo = i(vvlo)
let iout = i(vvout)
wrdata ea_tran.dat ivlo iout
alter rvlo = 1e12
alter vbelow dc = $vdd
alter vfb dc = [expr {$vref - 0.1}]
op
let vlo_min = v(vlo)
echo \"vlo_min = \$&vlo_min\"
alter vbelow dc = 0
alter vabove dc = $vdd
alter vfb dc = [expr {$vref + 0.1}]
op
let vlo_max = v(vlo)
echo \"vlo_max = \$&vlo_max\"
echo \"ea_tran_done = 1\"
"
    set figures [run_deck ea_tran [ea_deck "CODRA model bench: amplifier transients" $header $netlist $vdd $body $control]]
    figure $figures ea_tran_done
    set vlo_min [figure $figures vlo_min]
    set vlo_max [figure $figures vlo_max]

    lassign [read_columns ea_tran.dat] names rows
    set t_i [column_index $names time]
    set ivlo_i [column_index $names ivlo]
    set iout_i [column_index $names iout]
    set times {}
    set ivlos {}
    set iouts {}
    foreach row $rows {
        lappend times [lindex $row $t_i]
        lappend ivlos [lindex $row $ivlo_i]
        lappend iouts [lindex $row $iout_i]
    }

    # resistor and compensation capacitors from the decay, VLO's own capacitance from the fast charge
    foreach {edge name} {100e-9 full 700e-9 empty} {
        set rest [interpolate $times $ivlos [expr {$edge - 2e-9}]]
        set i5 [expr {[interpolate $times $ivlos [expr {$edge + 5e-9}]] - $rest}]
        set i25 [expr {[interpolate $times $ivlos [expr {$edge + 25e-9}]] - $rest}]
        if {$i5 >= 0 || $i25 >= 0 || $i25 <= $i5} {
            error "the VLO step at $edge s gives no decaying current ($i5, $i25 A)"
        }
        set tau [expr {20e-9 / log($i5 / $i25)}]
        set r [expr {-$dv / ($i5 * exp(5e-9 / $tau))}]
        set charge [expr {-[integrate $times $ivlos $edge [expr {$edge + 2e-9}] $rest]}]
        set c_fast [expr {($charge - $dv / $r * $tau * (1 - exp(-2e-9 / $tau))) / $dv}]
        set c($name) $c_fast
        set r_damp($name) $r
        set c_comp($name) [expr {$tau / $r}]
    }
    set c_gate [expr {($c(full) - $c(empty)) / 32}]

    # unit 0 enabled at 1300 ns: charge into VLO and the delay to half its current
    set rest [interpolate $times $ivlos 1298e-9]
    set charge [integrate $times $ivlos 1300e-9 1310e-9 $rest]
    set before [interpolate $times $iouts 1298e-9]
    set after [interpolate $times $iouts 1380e-9]
    set half [expr {($before + $after) / 2}]
    set delay [expr {[crossing $times $iouts $half 1300e-9] - 1300.05e-9}]

    # sink boost start-up: time to 63% of its final current
    set rest [interpolate $times $ivlos 1498e-9]
    set final [expr {[interpolate $times $ivlos 1790e-9] - $rest}]
    set boost_tau [expr {[crossing $times $ivlos [expr {$rest + 0.632 * $final}] 1500e-9] - 1500.05e-9}]

    return [list vlo_min_v [format %.5g $vlo_min] vlo_max_v [format %.5g $vlo_max] \
        damping_kohm [format %.5g [expr {$r_damp(empty) / 1e3}]] compensation_pf [format %.5g [expr {$c_comp(empty) * 1e12}]] \
        vlo_pf [format %.5g [expr {$c(empty) * 1e12}]] gate_ff [format %.5g [expr {$c_gate * 1e15}]] \
        enable_charge_fc [format %.5g [expr {$charge * 1e15}]] enable_delay_ns [format %.4g [expr {$delay * 1e9}]] \
        boost_tau_ns [format %.4g [expr {$boost_tau * 1e9}]]]
}

# Integral of (y - rest) from t0 to t1, by trapezoids.
proc integrate {times values t0 t1 rest} {
    set sum 0.0
    set previous_t $t0
    set previous_y [expr {[interpolate $times $values $t0] - $rest}]
    foreach t $times y $values {
        if {$t <= $t0} continue
        if {$t >= $t1} break
        set y [expr {$y - $rest}]
        set sum [expr {$sum + ($t - $previous_t) * ($y + $previous_y) / 2}]
        set previous_t $t
        set previous_y $y
    }
    set y [expr {[interpolate $times $values $t1] - $rest}]
    return [expr {$sum + ($t1 - $previous_t) * ($y + $previous_y) / 2}]
}

# First time after t0 that values pass level, in either direction.
proc crossing {times values level t0} {
    set previous_t ""
    foreach t $times y $values {
        if {$t < $t0} continue
        if {$previous_t ne "" && ($previous_y - $level) * ($y - $level) <= 0 && $y != $previous_y} {
            return [expr {$previous_t + ($t - $previous_t) * ($level - $previous_y) / ($y - $previous_y)}]
        }
        set previous_t $t
        set previous_y $y
    }
    error "no crossing of $level after $t0 s"
}

# COMPARATOR
# One codra_cmp behind the clock gate and buffer, its inputs from sources through 1 kOhm: a
# 0.6 mV/ns ramp, a 4 mV step and a step back from a 150 mV excursion. The preamplifier's output
# (prep - pren) gives the delays, which fix the poles and the clipping of the model's preamplifier.
proc extract_cmp {header netlist vdd} {
    set vref [environment SIGNOFF_VREF]
    set text [deck_head "CODRA model bench: comparator" $header $netlist $vdd]
    append text "
.param vdd=$vdd
vvin vin 0 {vdd}
vclk_src clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vpd pd 0 0
xpdinv run pd vin 0 sg13g2_inv_1
xgate ckg clk run vin 0 sg13g2_lgcp_1
cgate ckg 0 3f
xclk ckg ck vin 0 codra_clkbuf
vinp inp_src 0 $vref
rinp inp_src inp 1k
* inn: +8 mV, ramp to -8 mV at 0.6 mV/ns from 150 ns, -2 mV from 300 ns, +2 mV from 500 ns,
* +150 mV from 700 ns, -2 mV from 900 ns
vinn inn_src 0 pwl(0 [expr {$vref + 0.008}] 150n [expr {$vref + 0.008}] [expr {150 + 16 / 0.6}]n [expr {$vref - 0.008}]
+ 300n [expr {$vref - 0.008}] 300.1n [expr {$vref - 0.002}] 500n [expr {$vref - 0.002}] 500.1n [expr {$vref + 0.002}]
+ 700n [expr {$vref + 0.002}] 700.1n [expr {$vref + 0.15}] 900n [expr {$vref + 0.15}] 900.1n [expr {$vref - 0.002}])
rinn inn_src inn 1k
xcmp inp inn ck out vin 0 codra_cmp
cout out 0 3f
.ic v(xcmp.run)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt = 7
save clk ckg out xcmp.prep xcmp.pren
tran 0.02n 1100n 0 0.2n
let vp = v(xcmp.prep) - v(xcmp.pren)
wrdata cmp.dat vp v(clk) v(ckg) v(out)
echo \"cmp_done = 1\"
.endc
.end
"
    figure [run_deck cmp $text] cmp_done
    lassign [read_columns cmp.dat] names rows
    foreach {name column} {times time vps vp clks v(clk) ckgs v(ckg) outs v(out)} {
        set index [column_index $names $column]
        set $name {}
        foreach row $rows {
            lappend $name [lindex $row $index]
        }
    }
    set half [expr {$vdd / 2}]

    # gain and offset from the held inputs, whose mean over a clock cycle removes the kickback
    set low [window_average $times $vps 139e-9 149e-9]
    set high [window_average $times $vps 289e-9 299e-9]
    set gain [expr {($high - $low) / 0.016}]
    if {$gain <= 0} {
        error "comparator preamplifier gain $gain: the inputs or the sign are wrong"
    }
    set offset [expr {-($high + $low) / 2 / $gain}]

    # ramp: delay from the input passing the offset to the output passing its midpoint
    set zero [expr {($high + $low) / 2}]
    set t_input [expr {150e-9 + (0.008 + $offset) / 0.6e6}]
    set delay [expr {[crossing $times $vps $zero 150e-9] - $t_input}]
    set t_step [expr {[crossing $times $vps $zero 500e-9] - 500.05e-9}]
    set t_excursion [expr {[crossing $times $vps $zero 900e-9] - 900.05e-9}]
    lassign [fit_preamp $delay $t_step $t_excursion $offset] tau1 tau2 clip

    # latch: from the bench clock's rising edge to the decision after the ramp
    set t_out [crossing $times $outs $half 150e-9]
    set edge [expr {5.05e-9 + floor(($t_out - 5.05e-9) / 10e-9) * 10e-9}]
    set latch [expr {$t_out - $edge}]
    # clock gate: from the bench clock's falling edge to that of the controller's clock
    set t_fall [crossing $times $ckgs $half [expr {$edge + 1e-9}]]
    set gate [expr {$t_fall - ($edge + 5e-9)}]
    return [list preamp_tau1_ns [format %.4g [expr {$tau1 * 1e9}]] preamp_tau2_ns [format %.4g [expr {$tau2 * 1e9}]] \
        preamp_clip_mv [format %.4g [expr {$clip * 1e3}]] offset_lo_mv [format %.4g [expr {$offset * 1e3}]] \
        offset_hi_mv [format %.4g [expr {$offset * 1e3}]] latch_delay_ns [format %.4g [expr {$latch * 1e9}]] \
        clock_gate_ns $gate ramp_delay_ns [expr {$delay * 1e9}] step_delay_ns [expr {$t_step * 1e9}] \
        excursion_delay_ns [expr {$t_excursion * 1e9}]]
}

proc window_average {times values t0 t1} {
    return [expr {[integrate $times $values $t0 $t1 0.0] / ($t1 - $t0)}]
}

# The model's preamplifier, two clipped first-order stages, by the same Euler rule as the model.
# Returns the time that the second stage takes to pass zero after the input steps from v0 to v1.
proc preamp_crossing {tau1 tau2 clip v0 v1} {
    set h 0.02e-9
    set s1 [expr {max(-$clip, min($clip, $v0))}]
    set s2 [expr {max(-$clip, min($clip, $s1))}]
    set x [expr {max(-$clip, min($clip, $v1))}]
    for {set k 1} {$k < 100000} {incr k} {
        set s1 [expr {$s1 + $h * ($x - $s1) / $tau1}]
        set s2 [expr {$s2 + $h * (max(-$clip, min($clip, $s1)) - $s2) / $tau2}]
        if {($s2 > 0) == ($v1 > 0)} {
            return [expr {$k * $h}]
        }
    }
    error "the preamplifier fit does not cross within 2 us"
}

# The ramp gives tau1 + tau2, the 4 mV step their split and the excursion the clipping.
proc fit_preamp {delay t_step t_excursion offset} {
    if {$delay <= 0 || $t_step <= 0 || $t_excursion <= $t_step} {
        error "comparator delays out of order: ramp $delay, step $t_step, excursion $t_excursion s"
    }
    set low 0.5
    set high 0.999
    for {set k 0} {$k < 30} {incr k} {
        set share [expr {($low + $high) / 2}]
        set t [preamp_crossing [expr {$share * $delay}] [expr {(1 - $share) * $delay}] 1.0 [expr {-0.002 - $offset}] [expr {0.002 - $offset}]]
        # a more even split crosses later
        if {$t > $t_step} {
            set low $share
        } else {
            set high $share
        }
    }
    set tau1 [expr {$share * $delay}]
    set tau2 [expr {(1 - $share) * $delay}]
    set low 0.002
    set high 0.15
    for {set k 0} {$k < 30} {incr k} {
        set clip [expr {($low + $high) / 2}]
        set t [preamp_crossing $tau1 $tau2 $clip [expr {-0.15 - $offset}] [expr {0.002 - $offset}]]
        if {$t > $t_excursion} {
            set high $clip
        } else {
            set low $clip
        }
    }
    return [list $tau1 $tau2 $clip]
}

# TAPS, REFERENCE FILTER AND DIVIDER
# The divider with its real loads: both comparators clocked through the gate and buffer, and the
# amplifier's input pair on fb. The bias block starts at 20 ns, so VREFF charges from its discharged
# state, and VOUT steps by 50 mV in 1 ns at 703 ns, 2 ns before a rising clock edge.
proc extract_taps {header netlist vdd} {
    set vref [environment SIGNOFF_VREF]
    set text [deck_head "CODRA model bench: divider taps and reference filter" $header $netlist $vdd]
    append text "
.param vdd=$vdd
vvin vin 0 {vdd}
vclk_src clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vpd pd 0 0
xpdinv run pd vin 0 sg13g2_inv_1
xgate ckg clk run vin 0 sg13g2_lgcp_1
xclk ckg ck vin 0 codra_clkbuf
vaen aen 0 pwl(0 0 20n 0 20.1n {vdd})
vvref vref_source 0 {vref}
rvref vref_source vref 500
iibias 0 ibias {ibias}
ribias ibias 0 10meg
xbias ibias vref aen vreff nbias pbias vfloor vin 0 codra_bias
vvout vout 0 pwl(0 1.0 703n 1.0 704n 1.05)
xdiv vout fb fb_lo fb_hi aen 0 codra_divider
xbelow vreff fb_lo ck below vin 0 codra_cmp
xabove fb_hi vreff ck above vin 0 codra_cmp
cbelow below 0 3f
cabove above 0 3f
xea fb vreff vlo at_floor at_ceiling below above aen 0 0 0 0 nbias pbias vfloor vin 0 codra_ea
cvlo vlo 0 1p
cfloor at_floor 0 3f
cceiling at_ceiling 0 3f
.ic v(xbelow.run)=0 v(xabove.run)=0
* Without 1 TOhm on every node the operating point failed at slow_cold at the clock node.
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt = 7
save vout fb fb_lo fb_hi vreff aen vvout#branch
tran 0.05n 1000n 0 0.5n
let idiv = i(vvout)
wrdata taps.dat v(vout) v(fb) v(fb_lo) v(fb_hi) v(vreff) v(aen) idiv
echo \"taps_done = 1\"
.endc
.end
"
    figure [run_deck taps $text] taps_done
    lassign [read_columns taps.dat] names rows
    foreach {name column} {times time vouts v(vout) fbs v(fb) los v(fb_lo) his v(fb_hi) vreffs v(vreff) idivs idiv} {
        set index [column_index $names $column]
        set $name {}
        foreach row $rows {
            lappend $name [lindex $row $index]
        }
    }

    # reference filter: 63% of the settled VREFF
    set settled [window_average $times $vreffs 680e-9 700e-9]
    set tau_reference [expr {[crossing $times $vreffs [expr {0.632 * $settled}] 20e-9] - 20.05e-9}]

    # ratios and current over the two cycles before the step
    set vout0 [window_average $times $vouts 680e-9 700e-9]
    set ratio_fb [expr {[window_average $times $fbs 680e-9 700e-9] / $vout0}]
    set ratio_lo [expr {[window_average $times $los 680e-9 700e-9] / $vout0}]
    set ratio_hi [expr {[window_average $times $his 680e-9 700e-9] / $vout0}]
    set current [expr {-[window_average $times $idivs 680e-9 700e-9]}]

    # tap step on fb_lo: its share at the end of the edge and the time constant of the rest
    set before [interpolate $times $los 702e-9]
    set at_edge [interpolate $times $los 704.5e-9]
    set final [window_average $times $los 980e-9 1000e-9]
    set fraction [expr {($at_edge - $before) / ($final - $before)}]
    if {$fraction <= 0 || $fraction >= 1} {
        error "tap share $fraction after the VOUT step is out of range"
    }
    # the first time that the rest is within 36.8% of its size, which also covers a tap that
    # overshoots its final value through the feed-forward capacitor
    set band [expr {0.368 * abs($final - $at_edge)}]
    set tau_tap ""
    foreach t $times tap $los {
        if {$t > 704.5e-9 && abs($tap - $final) <= $band} {
            set tau_tap [expr {$t - 704e-9}]
            break
        }
    }
    if {$tau_tap eq ""} {
        error "fb_lo does not settle after the VOUT step"
    }
    return [list vref_v $vref reference_tau_ns [format %.4g [expr {$tau_reference * 1e9}]] \
        ratio_fb [format %.6f $ratio_fb] ratio_lo [format %.6f $ratio_lo] ratio_hi [format %.6f $ratio_hi] \
        divider_kohm [format %.5g [expr {$vout0 / $current / 1e3}]] tap_fraction [format %.4f $fraction] \
        tap_tau_ns [format %.4g [expr {$tau_tap * 1e9}]]]
}

# OUTPUT CAPACITOR
# The top level's cap_cmim units, as many and as large as spice/codra_core.spice has them.
proc extract_cout {root header netlist vdd} {
    set channel [open $root/spice/codra_core.spice]
    set units {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^(xcout\d+)\s+vout\s+vss\s+cap_cmim\s+(w=\S+)\s+(l=\S+)} $line -> name w l]} {
            lappend units "$name vout 0 cap_cmim $w $l"
        }
    }
    close $channel
    if {[llength $units] == 0} {
        error "no output capacitor units in spice/codra_core.spice"
    }
    set text [deck_head "CODRA model bench: output capacitor" $header $netlist $vdd]
    append text "
vvout vout 0 pwl(0 0.9 1u 1.1)
[join $units \n]
.control
set num_threads=1
tran 1n 1u
meas tran icap avg i(vvout) from=0.2u to=0.8u
let cout_pf = -icap / 0.2e6 * 1e12
echo \"cout_pf = \$&cout_pf\"
.endc
.end
"
    set cout [figure [run_deck cout $text] cout_pf]
    return [list cout_pf [format %.5g $cout]]
}

# PARAMETER FILE
proc cosim_delay {root} {
    set channel [open $root/spice/codra_ctrl.spice]
    set text [read $channel]
    close $channel
    if {![regexp {d_cosim[^\n]*delay=([0-9.]+)p} $text -> picoseconds]} {
        error "no d_cosim delay in spice/codra_ctrl.spice"
    }
    return [expr {$picoseconds * 1e-12}]
}

proc extract_parameters {root header netlist vdd path origin} {
    global load_knee load_cap_pf model_step_ns
    set parameters [dict create step_ns $model_step_ns vin_v $vdd load_knee_v $load_knee cload_pf $load_cap_pf]
    set parameters [dict merge $parameters [extract_cout $root $header $netlist $vdd]]
    set parameters [dict merge $parameters [extract_taps $header $netlist $vdd]]
    set parameters [dict merge $parameters [extract_cmp $header $netlist $vdd]]
    set parameters [dict merge $parameters [extract_ea $header $netlist $vdd]]
    set parameters [dict merge $parameters [extract_ea_dynamic $header $netlist $vdd]]
    set parameters [dict merge $parameters [extract_array $header $netlist $vdd]]

    # The model's controller clocks on the bench clock, the transistors' on the gated clock through
    # d_cosim, so the gate and the cosimulation delay join the unit's own.
    set unit_delay [expr {[dict get $parameters enable_delay_ns] * 1e-9}]
    set delay [expr {$unit_delay + [dict get $parameters clock_gate_ns] + [cosim_delay $root]}]
    dict set parameters enable_delay_ns [format %.4g [expr {$delay * 1e9}]]
    dict unset parameters clock_gate_ns

    set channel [open $path w]
    puts $channel "# Generated by model/model_bench.tcl ($origin); do not edit."
    # the comparator's measured delays, for reading beside the fitted poles
    foreach key {ramp_delay_ns step_delay_ns excursion_delay_ns} {
        puts $channel "# $key [format %.4g [dict get $parameters $key]]"
        dict unset parameters $key
    }
    dict for {key value} $parameters {
        if {[llength $value] > 1} {
            puts $channel "$key = [join $value { }]"
        } else {
            puts $channel "$key = $value"
        }
    }
    close $channel
    return $parameters
}

# COMPARISON
proc model_sources {root} {
    return [list $root/model/codra_model_tb.sv $root/model/codra_model.sv $root/rtl/codra_ctrl.sv]
}

proc transistor_state {} {
    global step_start step_quiet
    lassign [read_columns transistor_step.dat] names rows
    foreach {name column} {times time vouts v(vout) vlos v(xdut.xcore.vlo) vczs v(xdut.xcore.xea.vcz)
                           vreffs v(xdut.xcore.vreff) belows v(xdut.below) aboves v(xdut.above) parks v(xdut.parked) codes code} {
        set index [column_index $names $column]
        set $name {}
        foreach row $rows {
            lappend $name [lindex $row $index]
        }
    }
    set vdd [environment SIGNOFF_VDD]
    set half [expr {$vdd / 2}]

    # A run that steps, leaves PARK or decides "below" or "above" in the quiet window before the step
    # is refused, because its undershoot would depend on the phase of its cycle.
    set code0 [expr {round([interpolate $times $codes $step_start])}]
    set low Inf
    set high -Inf
    set decisions 0
    set moved 0
    foreach t $times code $codes parked $parks below $belows above $aboves vout $vouts {
        if {$t < $step_start - $step_quiet} continue
        if {$t > $step_start} break
        set low [expr {min($low, $vout)}]
        set high [expr {max($high, $vout)}]
        if {$below > $half || $above > $half} {
            set decisions 1
        }
        if {abs($code - $code0) > 0.5 || $parked < $half} {
            set moved 1
        }
    }
    if {$decisions || $moved} {
        error "the transistor run cycles in the [expr {round($step_quiet * 1e9)}] ns before the step (VOUT\
[format %.1f [expr {$low * 1e3}]] to [format %.1f [expr {$high * 1e3}]] mV, code $code0, decisions $decisions,\
code or state changed $moved); no comparison"
    }

    set vout0 [interpolate $times $vouts $step_start]
    set lowest $vout0
    set first_below -1
    set first_step -1
    foreach t $times vout $vouts below $belows code $codes {
        if {$t < $step_start} continue
        set lowest [expr {min($lowest, $vout)}]
        if {$first_below < 0 && $below > $half} {
            set first_below [expr {($t - $step_start) * 1e9}]
        }
        if {$first_step < 0 && abs($code - $code0) > 0.5} {
            set first_step [expr {($t - $step_start) * 1e9}]
        }
    }
    return [dict create vout $vout0 vlo [interpolate $times $vlos $step_start] \
        vcz [interpolate $times $vczs $step_start] vreff [interpolate $times $vreffs $step_start] code $code0 \
        undershoot_mv [expr {($vout0 - $lowest) * 1e3}] first_below_ns $first_below first_step_ns $first_step]
}

proc run_model_step {root params state} {
    global step_start step_stop
    set channel [open model_load.txt w]
    puts $channel "0 1\n1000 5"
    close $channel
    exec iverilog -g2012 -Wno-timescale -o model_step.vvp {*}[model_sources $root] 2>@1
    set output [exec vvp -n model_step.vvp +model_params=$params +load=model_load.txt \
        +vin=[environment SIGNOFF_VDD] +stop_ns=[expr {($step_stop - $step_start) * 1e9}] +event_ns=0 \
        +start_vout=[dict get $state vout] +start_vlo=[dict get $state vlo] +start_vcz=[dict get $state vcz] \
        +start_vreff=[dict get $state vreff] +start_code=[dict get $state code] +start_parked=1 \
        +trace=model_step_trace.txt +trace_ns=1 2>@1]
    set channel [open model_step.log w]
    puts $channel $output
    close $channel
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    foreach key {undershoot_mv first_below_ns first_step_ns} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "the model run gave no $key (see model_step.log)"
        }
    }
    return $figures
}

proc compare_steps {root params} {
    set transistor [transistor_state]
    set model [run_model_step $root $params $transistor]
    set measured [dict get $transistor undershoot_mv]
    set predicted [dict get $model undershoot_mv]
    if {$measured <= 0} {
        error "the transistor run shows no undershoot"
    }
    puts "undershoot_error_pct = [format %.3f [expr {abs($predicted - $measured) / $measured * 100}]]"
    puts "undershoot_model_mv = [format %.3f $predicted]"
    puts "undershoot_transistor_mv = [format %.3f $measured]"
    puts "first_below_model_ns = [format %.2f [dict get $model first_below_ns]]"
    puts "first_below_transistor_ns = [format %.2f [dict get $transistor first_below_ns]]"
    puts "first_step_model_ns = [format %.2f [dict get $model first_step_ns]]"
    puts "first_step_transistor_ns = [format %.2f [dict get $transistor first_step_ns]]"
    puts "start_code = [dict get $transistor code]"
    puts "start_vlo_mv = [format %.2f [expr {[dict get $transistor vlo] * 1e3}]]"
}
