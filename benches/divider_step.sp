CODRA divider taps after a VOUT step, loaded by the comparators and the amplifier
.include $ROOT/spice/wire_loads.spice
.param vlow=0.99 vhigh=1.01 rise_at=62n fall_at=362n edge=1n
.csparam rise_at={rise_at}
.csparam fall_at={fall_at}

* SUPPLIES
vcmp vin_cmp 0 {vdd}
vblock vin 0 {vdd}

* CLOCK
vclk_src clk_src 0 pulse(0 {vdd} 20n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vpd pd_src 0 0
rpd pd_src pd 1k
xpdinv run pd vin 0 sg13g2_inv_1
xgate ckg clk run vin 0 sg13g2_lgcp_1
xclk ckg ck vin 0 codra_clkbuf

* REFERENCE AND BIAS
vref vref_src 0 {vref}
rref vref_src vref 500
iibias 0 ibias {ibias}
ribias ibias 0 10meg
vaen aen 0 {vdd}
xbias ibias vref aen vreff nbias pbias vfloor vin 0 codra_bias

* OUTPUT
* VOUT stays inside the window in both directions (0.99 to 1.01 V), so neither decision changes and
* the comparators' kicks repeat from cycle to cycle. Each tap is read at the step and one clock period
* later, at the same phase, so the kick drops out of the difference.
vout_src vout_src 0 pwl(0 {vlow} {rise_at} {vlow} {rise_at+edge} {vhigh} {fall_at} {vhigh} {fall_at+edge} {vlow})
rout vout_src vout 10
xdiv vout fb fb_lo fb_hi aen 0 codra_divider

* LOADS ON THE TAPS
xbelow vreff fb_lo ck below vin_cmp 0 codra_cmp
xabove fb_hi vreff ck above vin_cmp 0 codra_cmp
xea fb vreff vlo at_floor at_ceiling below above aen 0 0 0 0 nbias pbias vfloor vin 0 codra_ea
.ic v(xbelow.run)=0 v(xabove.run)=0

* controller flip-flops
cbelow below 0 3f
cabove above 0 3f

* WIRING
* The top level's wire loads, with the array's nets grounded. VLO sits on a clamp here, because the
* amplifier runs open, and its load does not reach the input pair.
xwires 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 aen ckg ck below above at_floor at_ceiling vlo fb fb_lo fb_hi vreff nbias pbias vfloor 0 codra_wires

.control
save vout fb fb_lo fb_hi below above
let period = 10n
let tstop = fall_at + period + 5n
tran 10p $&tstop 0 0.5n

* TAP ERROR
* The resistive share of each tap is its voltage over VOUT just before each step, switch included.
let errors = vector(6)
let k = 0
foreach step rise_at fall_at
  let step_at = $step
  let read_at = step_at + period
  meas tran vout_0 find v(vout) at=$&step_at
  meas tran vout_1 find v(vout) at=$&read_at
  let dvout = vout_1 - vout_0
  foreach tap fb_lo fb fb_hi
    meas tran tap_0 find v($tap) at=$&step_at
    meas tran tap_1 find v($tap) at=$&read_at
    let share = tap_0 / vout_0
    let errors[k] = ((tap_1 - tap_0) / (share * dvout) - 1) * 100
    let k = k + 1
  end
end
let worst = vecmax(abs(errors))
let settled = rise_at - 20n
meas tran below_max max v(below) from=$&settled
meas tran above_max max v(above) from=$&settled
let moved = below_max + above_max
if moved gt 0.1
  echo "error: a comparator decided during the run, so the kick did not repeat"
end
echo "tap errors (%), rising then falling, fb_lo fb fb_hi: $&errors"
echo "tap_error_pct = $&worst"
.endc
.end
