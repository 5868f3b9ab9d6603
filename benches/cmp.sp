CODRA comparators and clock buffer
.param ramp=1 step=0 offset_below=0 offset_above=0
.param settle=500n
.csparam settle={settle}

* SUPPLIES
vcmp vin_cmp 0 {vdd}
vclk vin_clk 0 {vdd}

* CLOCK
* The gate stops the clock low twice in the resolve run, so that the taps settle to exactly 1 mV
* past the trip point before the next edge, and then stops it for good to show the idle current.
* Nothing is measured in the first 500 ns, because turning on the preamplifiers kicks VREFF by
* about 10 mV and its filter takes 100 ns per decade.
vckfree ckfree 0 pulse(0 {vdd} 20n 100p 100p 4.9n 10n)
vckgate ckgate 0 pwl(0 1 {settle+117n} 1 {settle+117.1n} {ramp} {settle+207n} {ramp} {settle+207.1n} 1
+ {settle+267n} 1 {settle+267.1n} {ramp} {settle+357n} {ramp} {settle+357.1n} 1 {settle+417n} 1 {settle+417.1n} {ramp})
bck cksrc 0 v = v(ckfree) * v(ckgate)
rck cksrc ckg 50
xclk ckg ck vin_clk 0 codra_clkbuf
cw_ckg ckg 0 30f
cw_ck ck 0 25f

* REFERENCE
vref vref_pin 0 {vref}
rref vref_pin vref_src 500
xrf vref_src vreff 0 rppd w=0.5u l=98u
xcf vreff 0 cap_cmim w=36.5u l=36.5u
cw_vreff vreff 0 15f

* DIVIDER TAPS
* Each tap is its Thevenin equivalent at tap 57 (20.5 kOhm) with the 0.3 pF of the divider.
* The ramp sweeps each comparator input from -6 mV to +6 mV and back over 80 cycles.
vlo_dc lo_1 0 {vref}
vlo_ramp lo_2 lo_1 pwl(0 {6m*ramp} {settle} {6m*ramp} {settle+400n} {-6m*ramp} {settle+800n} {6m*ramp})
vlo_step lo_src lo_2 pwl(0 {-offset_below+1m*step} {settle+121n} {-offset_below+1m*step}
+ {settle+121.1n} {-offset_below-1m*step} {settle+271n} {-offset_below-1m*step}
+ {settle+271.1n} {-offset_below+1m*step})
xrlo lo_src fb_lo 0 rppd w=0.5u l=40u
xclo fb_lo 0 cap_cmim w=14.1u l=14.1u
cw_fb_lo fb_lo 0 15f

vhi_dc hi_1 0 {vref}
vhi_ramp hi_2 hi_1 pwl(0 {-6m*ramp} {settle} {-6m*ramp} {settle+400n} {6m*ramp} {settle+800n} {-6m*ramp})
vhi_step hi_src hi_2 pwl(0 {offset_above-1m*step} {settle+121n} {offset_above-1m*step}
+ {settle+121.1n} {offset_above+1m*step} {settle+271n} {offset_above+1m*step}
+ {settle+271.1n} {offset_above-1m*step})
xrhi hi_src fb_hi 0 rppd w=0.5u l=40u
xchi fb_hi 0 cap_cmim w=14.1u l=14.1u
cw_fb_hi fb_hi 0 15f

* COMPARATORS
xbelow vreff fb_lo ck below vin_cmp 0 codra_cmp
xabove fb_hi vreff ck above vin_cmp 0 codra_cmp
cbelow below 0 18f
cabove above 0 18f

.control
save ck below above vreff fb_lo fb_hi vcmp#branch vclk#branch
let period = 10n
let half = @vcmp[dc] / 2

* OFFSET RAMP
* A run is one mismatch sample. The trip point is the input at the sampling edge where the output
* flips, on the way up and on the way down, and the offset is their mean.
let ramp_start = settle
let ramp_top = settle + 400n
let ramp_end = settle + 800n
let tstop = settle + 810n
tran 10p $&tstop 0 0.5n
meas tran first_edge when v(ck)=$&half rise=1
let trips = vector(4)
let ramp_ok = 1
let k = 0
foreach cmp below above
  if k = 0
    set pos = vreff
    set neg = fb_lo
  else
    set pos = fb_hi
    set neg = vreff
  end
  let probe_start = ramp_start - 2n
  let probe_top = ramp_top - 2n
  let probe_end = ramp_end - 2n
  meas tran before find v($cmp) at=$&probe_start
  meas tran top find v($cmp) at=$&probe_top
  meas tran after find v($cmp) at=$&probe_end
  if before > half or top < half or after > half
    echo "error: $cmp does not flip inside the ramp"
    let ramp_ok = 0
  end

  * flips to either side of the top of the ramp, each within 4 ns of its edge
  let flip_up = 0
  let flip_down = 0
  meas tran flip_up when v($cmp)=$&half rise=1 td=$&ramp_start
  meas tran flip_down when v($cmp)=$&half fall=1 td=$&ramp_top
  let edge_up = first_edge + floor((flip_up - first_edge) / period) * period
  let edge_down = first_edge + floor((flip_down - first_edge) / period) * period
  if flip_up < ramp_start or flip_up > ramp_top or flip_down < ramp_top or flip_down > ramp_end
    echo "error: $cmp flips outside the ramp"
    let ramp_ok = 0
  end
  if flip_up - edge_up > 4n or flip_down - edge_down > 4n
    echo "error: $cmp flips more than 4 ns after an edge"
    let ramp_ok = 0
  end

  * inputs just ahead of the edge, before the latch kicks them
  let sample_up = edge_up - 0.2n
  let sample_down = edge_down - 0.2n
  meas tran pos_up find v($pos) at=$&sample_up
  meas tran neg_up find v($neg) at=$&sample_up
  meas tran pos_down find v($pos) at=$&sample_down
  meas tran neg_down find v($neg) at=$&sample_down
  let trips[2 * k] = pos_up - neg_up
  let trips[2 * k + 1] = pos_down - neg_down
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
if ramp_ok = 1
  echo "offset_mv = $&offset_mv"
  echo "offset_above_mv = $&offset_above_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
end

* RESOLVE, KICKBACK AND CURRENT
alterparam ramp = 0
alterparam step = 1
set trip_below = $&offset_below
set trip_above = $&offset_above
alterparam offset_below = $trip_below
alterparam offset_above = $trip_above
reset
let tstop = settle + 4.4u
tran 10p $&tstop 0 0.5n

* current over six cycles, and with the clock stopped
let run_from = settle + 39.8n
let run_to = settle + 99.8n
let off_from = settle + 4.2u
meas tran i_cmp avg vcmp#branch from=$&run_from to=$&run_to
meas tran i_clk avg vclk#branch from=$&run_from to=$&run_to
meas tran i_off avg vcmp#branch from=$&off_from to=$&tstop
meas tran i_off_clk avg vclk#branch from=$&off_from to=$&tstop
let iq_ua = -(i_cmp + i_clk) * 1e6
let cmp_iq_ua = -i_cmp / 2 * 1e6
let clkbuf_iq_ua = -i_clk * 1e6
let pd_ua = -(i_off + i_off_clk) * 1e6

* disturbance over one settled cycle
let kick_from = settle + 99.8n
let kick_to = settle + 109.8n
meas tran lo_max max v(fb_lo) from=$&kick_from to=$&kick_to
meas tran lo_min min v(fb_lo) from=$&kick_from to=$&kick_to
meas tran hi_max max v(fb_hi) from=$&kick_from to=$&kick_to
meas tran hi_min min v(fb_hi) from=$&kick_from to=$&kick_to
meas tran ref_max max v(vreff) from=$&kick_from to=$&kick_to
meas tran ref_min min v(vreff) from=$&kick_from to=$&kick_to
let kick = vector(2)
let kick[0] = lo_max - lo_min
let kick[1] = hi_max - hi_min
let kickback_mv = vecmax(kick) * 1000
let kickback_vreff_mv = (ref_max - ref_min) * 1000

* delay at +1 mV after the first pause, and at -1 mV after the second
let rise_from = settle + 205n
let fall_from = settle + 355n
meas tran below_low find v(below) at=$&rise_from
meas tran above_low find v(above) at=$&rise_from
meas tran below_high find v(below) at=$&fall_from
meas tran above_high find v(above) at=$&fall_from
let resolve_ok = 1
if below_low > half or above_low > half or below_high < half or above_high < half
  echo "error: an output is wrong before the resolve edge"
  let resolve_ok = 0
end
let edge_rise = 0
let edge_fall = 0
let below_rise = 1
let above_rise = 1
let below_fall = 1
let above_fall = 1
meas tran edge_rise when v(ck)=$&half rise=1 td=$&rise_from
meas tran edge_fall when v(ck)=$&half rise=1 td=$&fall_from
meas tran below_rise when v(below)=$&half rise=1 td=$&rise_from
meas tran above_rise when v(above)=$&half rise=1 td=$&rise_from
meas tran below_fall when v(below)=$&half fall=1 td=$&fall_from
meas tran above_fall when v(above)=$&half fall=1 td=$&fall_from
let delay = vector(4)
let delay[0] = below_rise - edge_rise
let delay[1] = above_rise - edge_rise
let delay[2] = below_fall - edge_fall
let delay[3] = above_fall - edge_fall
let resolve_ns = vecmax(delay) * 1e9
if vecmin(delay) < 0 or vecmax(delay) > 9.5n
  echo "error: no decision in the cycle after the resolve edge"
  let resolve_ok = 0
end

* inputs at the resolve edges, against the trip points of the ramp
let sample_rise = edge_rise - 0.2n
let sample_fall = edge_fall - 0.2n
meas tran ref_rise find v(vreff) at=$&sample_rise
meas tran ref_fall find v(vreff) at=$&sample_fall
meas tran lo_rise find v(fb_lo) at=$&sample_rise
meas tran lo_fall find v(fb_lo) at=$&sample_fall
meas tran hi_rise find v(fb_hi) at=$&sample_rise
meas tran hi_fall find v(fb_hi) at=$&sample_fall
let overdrive = vector(4)
let overdrive[0] = ref_rise - lo_rise - ($trip_below)
let overdrive[1] = ($trip_below) - ref_fall + lo_fall
let overdrive[2] = hi_rise - ref_rise - ($trip_above)
let overdrive[3] = ($trip_above) - hi_fall + ref_fall
let overdrive_mv = vecmin(overdrive) * 1000

if resolve_ok = 1
  echo "resolve_ns = $&resolve_ns"
  echo "overdrive_mv = $&overdrive_mv"
end
echo "kickback_mv = $&kickback_mv"
echo "kickback_vreff_mv = $&kickback_vreff_mv"
echo "iq_ua = $&iq_ua"
echo "cmp_iq_ua = $&cmp_iq_ua"
echo "clkbuf_iq_ua = $&clkbuf_iq_ua"
echo "pd_ua = $&pd_ua"
.endc
.end
