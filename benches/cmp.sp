CODRA comparators and clock buffer on the divider taps and the reference filter
.include $ROOT/spice/wire_loads.spice
.param ramp=1 step=0 trip_lo=0 trip_hi=0 resolve=1
.param latency=0 phase=0 lead=100n slope={0.6m/0.7/1n} excursion=150m beyond=40m hold=50n
.param settle=100n half=240n gap=400n span=8m overdrive=1m test_latency=0
.param lo_ratio={57/80} hi_ratio={55/80}
.csparam settle={settle}
.csparam half={half}
.csparam gap={gap}
.csparam resolve={resolve}
.csparam test_latency={test_latency}
.csparam lead={lead}
.csparam slope={slope}
.csparam excursion={excursion}
.csparam beyond={beyond}
.csparam hold={hold}
.csparam lo_ratio={lo_ratio}
.csparam hi_ratio={hi_ratio}

* SUPPLIES
vcmp vin_cmp 0 {vdd}
vcmp_hi vin_cmp_hi 0 {vdd}
vclk vin_clk 0 {vdd}
vblock vin 0 {vdd}

* CLOCK
* The kit's clock gate drives the buffer, as at the top level. In the resolve run the gate stops the
* clock four times, so that the taps settle exactly 1 mV past the trip point before the next edge.
vclk_src clk_src 0 pulse(0 {vdd} 20n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0
+ {settle+22n} 0 {settle+22.1n} {vdd*step} {settle+112n} {vdd*step} {settle+112.1n} 0
+ {settle+152n} 0 {settle+152.1n} {vdd*step} {settle+242n} {vdd*step} {settle+242.1n} 0
+ {settle+552n} 0 {settle+552.1n} {vdd*step} {settle+642n} {vdd*step} {settle+642.1n} 0
+ {settle+682n} 0 {settle+682.1n} {vdd*step} {settle+772n} {vdd*step} {settle+772.1n} 0)
rpd pd_src pd 1k
xpdinv run pd vin 0 sg13g2_inv_1
xgate ckg clk run vin 0 sg13g2_lgcp_1
xclk ckg ck vin_clk 0 codra_clkbuf

* REFERENCE AND BIAS
vref vref_src 0 {vref}
rref vref_src vref 500
iibias 0 ibias {ibias}
ribias ibias 0 10meg
vaen aen 0 {vdd}
xbias ibias vref aen vreff nbias pbias vfloor vin 0 codra_bias

* DIVIDER
* The ramp run sweeps the input of the lower comparator from -8 to +8 mV and back, then that of the
* upper one. The resolve run holds VOUT 1 mV to either side of each trip point found by the ramp.
* Each jump of VOUT between the two trip points reaches VREFF through the gates of the preamplifiers
* and settles for 250 to 400 ns, so the upper ramp and the upper tests wait that long.
vout_ramp vout_1 0 pwl(0 {ramp*(vref/lo_ratio+span/lo_ratio)} {settle} {ramp*(vref/lo_ratio+span/lo_ratio)}
+ {settle+half} {ramp*(vref/lo_ratio-span/lo_ratio)} {settle+2*half} {ramp*(vref/lo_ratio+span/lo_ratio)}
+ {settle+2*half+1n} {ramp*(vref/hi_ratio-span/hi_ratio)} {settle+2*half+gap} {ramp*(vref/hi_ratio-span/hi_ratio)}
+ {settle+3*half+gap} {ramp*(vref/hi_ratio+span/hi_ratio)} {settle+4*half+gap} {ramp*(vref/hi_ratio-span/hi_ratio)})
vout_step vout_2 vout_1 pwl(0 {step*(trip_lo+overdrive/lo_ratio)}
+ {settle+25n} {step*(trip_lo+overdrive/lo_ratio)} {settle+25.1n} {step*(trip_lo-overdrive/lo_ratio)}
+ {settle+155n} {step*(trip_lo-overdrive/lo_ratio)} {settle+155.1n} {step*(trip_lo+overdrive/lo_ratio)}
+ {settle+285n} {step*(trip_lo+overdrive/lo_ratio)} {settle+285.1n} {step*(trip_hi-overdrive/hi_ratio)}
+ {settle+555n} {step*(trip_hi-overdrive/hi_ratio)} {settle+555.1n} {step*(trip_hi+overdrive/hi_ratio)}
+ {settle+685n} {step*(trip_hi+overdrive/hi_ratio)} {settle+685.1n} {step*(trip_hi-overdrive/hi_ratio)})

* The latency run ramps VOUT down from 150 mV (at the comparator inputs) over the upper trip point to
* 40 mV under the lower one, jumps to 150 mV under the lower one, and ramps back up past the upper one.
vout_late vout vout_2 pwl(0 {latency*(trip_hi+excursion/hi_ratio)}
+ {lead+phase} {latency*(trip_hi+excursion/hi_ratio)}
+ {lead+phase+(trip_hi-trip_lo+excursion/hi_ratio+beyond/lo_ratio)/slope} {latency*(trip_lo-beyond/lo_ratio)}
+ {lead+phase+(trip_hi-trip_lo+excursion/hi_ratio+beyond/lo_ratio)/slope+1n} {latency*(trip_lo-excursion/lo_ratio)}
+ {lead+phase+(trip_hi-trip_lo+excursion/hi_ratio+beyond/lo_ratio)/slope+hold} {latency*(trip_lo-excursion/lo_ratio)}
+ {lead+phase+(trip_hi-trip_lo+excursion/hi_ratio+beyond/lo_ratio)/slope+hold+(trip_hi-trip_lo+excursion/lo_ratio+beyond/hi_ratio)/slope}
+ {latency*(trip_hi+beyond/hi_ratio)})
xdiv vout fb fb_lo fb_hi aen 0 codra_divider

* COMPARATORS
xbelow vreff fb_lo ck below vin_cmp 0 codra_cmp
xabove fb_hi vreff ck above vin_cmp_hi 0 codra_cmp

* The clock detectors start discharged, as after a running clock. Started idle, the preamplifiers
* turn on with the first edge and kick VREFF and the taps by 6 to 9 mV, which takes 300 ns to decay.
.ic v(xbelow.run)=0 v(xabove.run)=0

* NEXT STAGE
* controller flip-flop and slew-boost gates
cbelow below 0 3f
cabove above 0 3f

* WIRING
* The top level's wire loads, with the nets of the other blocks grounded.
xwires 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 aen ckg ck below above 0 0 0 fb fb_lo fb_hi vreff nbias pbias vfloor 0 codra_wires

.control
save ckg below above vreff fb_lo fb_hi vout vcmp#branch vcmp_hi#branch vclk#branch
let period = 10n
let half_vdd = @vcmp[dc] / 2

* OFFSET RAMP
* A run is one mismatch sample. Each trip point is the input midway between the last sample that
* kept the output and the one that flipped it, on the way up and on the way down, and the offset is
* their mean.
let t_lo = settle
let t_hi = settle + 2 * half + gap

* The offset row reads the lower comparator, so a mismatch sample (resolve = 0) stops after its ramp.
if resolve = 1
  let tstop = t_hi + 2 * half + 10n
  set ramped = ( below above )
else
  let tstop = t_lo + 2 * half + 10n
  set ramped = ( below )
end
tran 10p $&tstop 0 0.5n
let first_edge = 0
meas tran first_edge when v(ckg)=$&half_vdd rise=1
let trips = vector(4)
let ramp_ok = vector(2)
let ramp_ok[0] = 1
let ramp_ok[1] = 1
let in_time = vector(2)
let in_time[0] = 1
let in_time[1] = 1
if resolve = 0
  let ramp_ok[1] = 0
end
let k = 0
foreach cmp $ramped
  if k = 0
    set pos = vreff
    set neg = fb_lo
    let ramp_from = t_lo
  else
    set pos = fb_hi
    set neg = vreff
    let ramp_from = t_hi
  end
  let ramp_top = ramp_from + half
  let ramp_to = ramp_from + 2 * half
  let probe_start = ramp_from - 2n
  let probe_top = ramp_top - 2n
  let probe_end = ramp_to - 2n
  meas tran before find v($cmp) at=$&probe_start
  meas tran at_top find v($cmp) at=$&probe_top
  meas tran after find v($cmp) at=$&probe_end
  if before gt half_vdd or at_top lt half_vdd or after gt half_vdd
    echo "error: $cmp does not flip inside its ramp"
    let ramp_ok[k] = 0
  end

  * flips to either side of the top of the ramp, each within 4 ns of its edge
  let flip_up = 0
  let flip_down = 0
  meas tran flip_up when v($cmp)=$&half_vdd rise=1 td=$&ramp_from
  meas tran flip_down when v($cmp)=$&half_vdd fall=1 td=$&ramp_top
  let edge_up = first_edge + floor((flip_up - first_edge) / period) * period
  let edge_down = first_edge + floor((flip_down - first_edge) / period) * period
  if flip_up lt ramp_from or flip_up gt ramp_top or flip_down lt ramp_top or flip_down gt ramp_to
    echo "error: $cmp flips outside its ramp"
    let ramp_ok[k] = 0
  end
  if flip_up - edge_up gt 4n or flip_down - edge_down gt 4n
    echo "late: $cmp flips more than 4 ns after an edge"
    let in_time[k] = 0
  end

  * inputs just ahead of the deciding edge and the one before it
  let sample_up = edge_up - 0.2n
  let sample_down = edge_down - 0.2n
  let before_up = sample_up - period
  let before_down = sample_down - period
  meas tran pos_up find v($pos) at=$&sample_up
  meas tran neg_up find v($neg) at=$&sample_up
  meas tran pos_up0 find v($pos) at=$&before_up
  meas tran neg_up0 find v($neg) at=$&before_up
  meas tran pos_down find v($pos) at=$&sample_down
  meas tran neg_down find v($neg) at=$&sample_down
  meas tran pos_down0 find v($pos) at=$&before_down
  meas tran neg_down0 find v($neg) at=$&before_down
  let trips[2 * k] = (pos_up - neg_up + pos_up0 - neg_up0) / 2
  let trips[2 * k + 1] = (pos_down - neg_down + pos_down0 - neg_down0) / 2
  let k = k + 1
end
let offset_below = (trips[0] + trips[1]) / 2
let offset_above = (trips[2] + trips[3]) / 2
let offset_mv = offset_below * 1000
let offset_above_mv = offset_above * 1000
let hysteresis = vector(2)
let hysteresis[0] = abs(trips[0] - trips[1])
let hysteresis[1] = abs(trips[2] - trips[3])
let hysteresis_mv = vecmax(hysteresis) * 1000

* VOUT at each trip point, from the taps and VREFF while VOUT is still held. The ramp itself moves
* VREFF and the taps through the input capacitance of the preamplifiers, so its own VOUT is no guide.
let static_at = settle - 2n
meas tran ref_static find v(vreff) at=$&static_at
meas tran lo_static find v(fb_lo) at=$&static_at
meas tran hi_static find v(fb_hi) at=$&static_at
meas tran vout_static find v(vout) at=$&static_at
let vout_lo = (ref_static - offset_below) * vout_static / lo_static
let vout_hi = (ref_static + offset_above) * vout_static / hi_static
let good = ramp_ok * in_time
if good[0] = 1
  echo "offset_mv = $&offset_mv"
end
if good[1] = 1
  echo "offset_above_mv = $&offset_above_mv"
end
if good[0] + good[1] = 2
  echo "hysteresis_mv = $&hysteresis_mv"
end

* RESOLVE, KICKBACK AND CURRENT
* The offset row runs the ramp alone, because it alone takes mismatch samples. A late decision in
* the ramp still gives usable trip points, and the resolve run measures its delay. The latency
* row has a run of its own (test_latency = 1), so that the resolve rows' run stays short.
set timed = 0
if resolve = 1 and ramp_ok[0] + ramp_ok[1] = 2
  set timed = 1
  alterparam ramp = 0
  alterparam step = 1
  set trip_below = "$&offset_below"
  set trip_above = "$&offset_above"
  set vout_below = "$&vout_lo"
  set vout_above = "$&vout_hi"
  alterparam trip_lo = $vout_below
  alterparam trip_hi = $vout_above
end
if $timed = 1 and test_latency = 0
  reset
  let tstop = settle + 800n
  tran 10p $&tstop 0 0.5n

  * current over six cycles before the first pause
  let run_from = settle - 60n
  let run_to = settle
  meas tran i_cmp avg vcmp#branch from=$&run_from to=$&run_to
  meas tran i_cmp_hi avg vcmp_hi#branch from=$&run_from to=$&run_to
  meas tran i_clk avg vclk#branch from=$&run_from to=$&run_to
  let iq_ua = -(i_cmp + i_cmp_hi + i_clk) * 1e6
  let cmp_iq_ua = -(i_cmp + i_cmp_hi) / 2 * 1e6
  let below_iq_ua = -i_cmp * 1e6
  let above_iq_ua = -i_cmp_hi * 1e6
  let clkbuf_iq_ua = -i_clk * 1e6

  * disturbance over the last cycle before the first pause
  let kick_from = settle - 10n
  meas tran lo_max max v(fb_lo) from=$&kick_from to=$&run_to
  meas tran lo_min min v(fb_lo) from=$&kick_from to=$&run_to
  meas tran hi_max max v(fb_hi) from=$&kick_from to=$&run_to
  meas tran hi_min min v(fb_hi) from=$&kick_from to=$&run_to
  meas tran ref_max max v(vreff) from=$&kick_from to=$&run_to
  meas tran ref_min min v(vreff) from=$&kick_from to=$&run_to
  let kick = vector(2)
  let kick[0] = lo_max - lo_min
  let kick[1] = hi_max - hi_min
  let kickback_mv = vecmax(kick) * 1000
  let kickback_vreff_mv = (ref_max - ref_min) * 1000

  * DECISIONS AT 1 mV
  * Each test edge follows a pause. The lower comparator is tested first, up and then down, and then
  * the upper one. The delay runs from the gated clock at the buffer
  * input, which the controller also takes, to the output crossing half the supply.
  let edges = vector(4)
  let edges[0] = settle + 120n
  let edges[1] = settle + 250n
  let edges[2] = settle + 650n
  let edges[3] = settle + 780n
  let senses = vector(4)
  let senses[1] = -1
  let senses[3] = -1
  let senses[0] = 1
  let senses[2] = 1
  let delay = vector(4)
  let overdrive = vector(4)
  let resolve_ok = 1
  let k = 0
  foreach cmp below below above above
    if k lt 2
      set pos = vreff
      set neg = fb_lo
      set trip = $trip_below
    else
      set pos = fb_hi
      set neg = vreff
      set trip = $trip_above
    end
    let sense = senses[k]
    let window_from = edges[k] - 5n
    let probe = edges[k] - 1n
    let sample = edges[k] - 0.2n
    meas tran ahead find v($cmp) at=$&probe
    if (sense gt 0 and ahead gt half_vdd) or (sense lt 0 and ahead lt half_vdd)
      echo "error: $cmp is already at its new level before test edge $&k"
      let resolve_ok = 0
    end
    let clock_at = 0
    let out_at = 0
    meas tran clock_at when v(ckg)=$&half_vdd rise=1 td=$&window_from
    if sense gt 0
      meas tran out_at when v($cmp)=$&half_vdd rise=1 td=$&window_from
    else
      meas tran out_at when v($cmp)=$&half_vdd fall=1 td=$&window_from
    end
    if clock_at lt window_from or out_at lt clock_at
      echo "error: no clock edge or no decision at test edge $&k"
      let resolve_ok = 0
    end
    let delay[k] = out_at - clock_at
    meas tran pos_at find v($pos) at=$&sample
    meas tran neg_at find v($neg) at=$&sample
    let overdrive[k] = sense * (pos_at - neg_at - ($trip))
    let k = k + 1
  end
  let resolve_ns = vecmax(delay) * 1e9
  let overdrive_mv = vecmax(overdrive) * 1000
  let least_overdrive_mv = vecmin(overdrive) * 1000
  if overdrive_mv gt 1.05
    echo "error: a test edge saw more than 1 mV past the trip point"
    let resolve_ok = 0
  end

  if resolve_ok = 1
    echo "resolve_ns = $&resolve_ns"
    echo "overdrive_mv = $&overdrive_mv"
    echo "least_overdrive_mv = $&least_overdrive_mv"
  end
  echo "kickback_mv = $&kickback_mv"
  echo "kickback_vreff_mv = $&kickback_vreff_mv"
  echo "iq_ua = $&iq_ua"
  echo "cmp_iq_ua = $&cmp_iq_ua"
  echo "below_iq_ua = $&below_iq_ua"
  echo "above_iq_ua = $&above_iq_ua"
  echo "clkbuf_iq_ua = $&clkbuf_iq_ua"
end

* LATENCY
if $timed = 1 and test_latency = 1
  * Time from the input passing 2 mV beyond the trip point found by the ramp to the decision, on a
  * 0.6 mV/ns ramp that starts 150 mV away. The ramps move by a quarter of a clock period from run to
  * run, so that the crossing falls early and late in the cycle.
  alterparam step = 0
  alterparam latency = 1
  let down_for = ($vout_above - $vout_below + excursion / hi_ratio + beyond / lo_ratio) / slope
  let up_at = lead + down_for + hold
  let up_for = ($vout_above - $vout_below + excursion / lo_ratio + beyond / hi_ratio) / slope
  let tstop = up_at + up_for + period + 10n
  set up_at = "$&up_at"
  set tstop = "$&tstop"
  set latency_ok = 1
  set worst_below = -1
  set worst_above = -1
  set best_1 = 1e9
  set best_2 = 1e9
  set best_3 = 1e9
  set best_4 = 1e9
  foreach phase 0 2.5n 5n 7.5n
    alterparam phase = $phase
    reset
    tran 10p $tstop 0 0.5n
    let down_from = lead + $phase
    let up_from = $up_at + $phase
    let down_probe = down_from - 2n
    let up_probe = up_from - 2n
    meas tran below_0 find v(below) at=$&down_probe
    meas tran above_0 find v(above) at=$&down_probe
    meas tran below_1 find v(below) at=$&up_probe
    meas tran above_1 find v(above) at=$&up_probe
    if below_0 gt half_vdd or above_0 lt half_vdd or below_1 lt half_vdd or above_1 gt half_vdd
      echo "latency: a decision is not where the ramp should leave it at phase $phase"
      set latency_ok = 0
    end

    * tests 1 to 4: above falling, below rising, below falling, above rising
    foreach test 1 2 3 4
      if $test lt 3
        let from = down_from
      else
        let from = up_from
      end
      if $test = 1 or $test = 4
        set cmp = above
        set pos = fb_hi
        set neg = vreff
        set trip = $trip_above
      else
        set cmp = below
        set pos = vreff
        set neg = fb_lo
        set trip = $trip_below
      end
      let crossing = -1
      let decision = -1
      let input = v($pos) - v($neg)
      if $test = 2 or $test = 4
        let level = $trip + 2m
        meas tran crossing when input=$&level rise=1 td=$&from
        meas tran decision when v($cmp)=$&half_vdd rise=1 td=$&from
      else
        let level = $trip - 2m
        meas tran crossing when input=$&level fall=1 td=$&from
        meas tran decision when v($cmp)=$&half_vdd fall=1 td=$&from
      end
      if crossing lt from or decision lt from
        echo "latency: no crossing or no decision in $test at phase $phase"
        set latency_ok = 0
      end
      let delay_ns = (decision - crossing) * 1e9
      echo "latency of test $test at phase $phase: $&delay_ns ns"
      if $test = 1 and delay_ns lt $best_1
        set best_1 = "$&delay_ns"
      end
      if $test = 2 and delay_ns lt $best_2
        set best_2 = "$&delay_ns"
      end
      if $test = 3 and delay_ns lt $best_3
        set best_3 = "$&delay_ns"
      end
      if $test = 4 and delay_ns lt $best_4
        set best_4 = "$&delay_ns"
      end
      if $test = 2 or $test = 3
        if delay_ns gt $worst_below
          set worst_below = "$&delay_ns"
        end
      else
        if delay_ns gt $worst_above
          set worst_above = "$&delay_ns"
        end
      end
    end
  end
  if $latency_ok = 1
    echo "below_latency_ns = $worst_below"
    echo "above_latency_ns = $worst_above"
    if $worst_below gt $worst_above
      echo "latency_ns = $worst_below"
    else
      echo "latency_ns = $worst_above"
    end

    * The latency of a test falls by the phase step from run to run and jumps by a period where the
    * crossing just misses an edge, so its quickest decision plus one period bounds the phases between runs.
    let quickest = vector(4)
    let quickest[0] = $best_1
    let quickest[1] = $best_2
    let quickest[2] = $best_3
    let quickest[3] = $best_4
    let latency_bound_ns = vecmax(quickest) + period * 1e9
    echo "latency_bound_ns = $&latency_bound_ns"
  end
end
.endc
.end
