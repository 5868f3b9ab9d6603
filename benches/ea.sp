CODRA error amplifier with its bias, loaded by the array
.param swing=0.1 slew=1
.csparam slew={slew}

* SUPPLIES
vin_ea vin_ea 0 {vdd}
vin_bias vin_bias 0 {vdd}
vin_array vin 0 {vdd}
vaen aen 0 {vdd}

* BIAS AND REFERENCE
iibias 0 ibias {ibias}
ribias ibias 0 10meg
vref vref_pin 0 {vref}
rref vref_pin vref 500

* INPUT
* The source resistance is the divider seen from tap 56. The transient steps the input up at 1 us
* and down at 4 us, and the comparator flag of the same sense is asserted with each step.
vfb fb_src 0 dc {vref} ac 1 pwl(0 {vref-swing} 1u {vref-swing} 1.01u {vref+swing} 4u {vref+swing}
+ 4.01u {vref-swing})
rfb fb_src fbin 21k
vabove above_src 0 pwl(0 0 1u 0 1.0001u {vdd} 4u {vdd} 4.0001u 0)
rabove above_src above 1k
vbelow below_src 0 pwl(0 0 4u 0 4.0001u {vdd} 7u {vdd} 7.0001u 0)
rbelow below_src below 1k

* BLOCKS
xbias ibias vref aen vreff nbias pbias vfloor vin_bias 0 codra_bias
xea fbin vreff vlo at_floor at_ceiling below above aen 0 0 0 0 nbias pbias vfloor vin_ea 0 codra_ea

* LOAD
* Every unit is enabled so that VLO carries the largest gate load, and VOUT is held at 1.0 V.
xarray on on on on on on on on on on on on on on on on
+ on on on on on on on on on on on on on on on on
+ on vlo vin vout 0 codra_array
von on 0 {vdd}
vout vout 0 1.0

* WIRING
cw_vlo vlo 0 65f
cw_fbin fbin 0 15f
cw_vreff vreff 0 30f
cw_at_floor at_floor 0 15f
cw_at_ceiling at_ceiling 0 15f
cw_below below 0 15f
cw_above above 0 15f
cw_nbias nbias 0 15f
cw_pbias pbias 0 15f
cw_vfloor vfloor 0 15f

.control
save vlo fbin vreff at_floor at_ceiling vin_ea vin_ea#branch
let mid = 0.45

* OFFSET
* One sweep gives the input where VLO sits at mid range, so the figure holds for one mismatch sample.
dc vfb 0.66 0.74 0.0002
meas dc fb_mid find v(fbin) when v(vlo) = 0.45
let offset_mv = (fb_mid - @vref[dc]) * 1000
echo "offset_mv = $&offset_mv"

* OPERATING POINT AND GAIN
alter vfb dc = fb_mid
op
let half = v(vin_ea) / 2
let iq_ua = -i(vin_ea) * 1e6
let vlo_mid_v = v(vlo)
let mid_floor_flag = v(at_floor) gt half
let mid_ceiling_flag = v(at_ceiling) gt half
echo "iq_ua = $&iq_ua"
echo "vlo_mid_v = $&vlo_mid_v"
echo "mid_floor_flag = $&mid_floor_flag"
echo "mid_ceiling_flag = $&mid_ceiling_flag"
ac dec 10 0.1 10meg
let gain = db(v(vlo) / v(fbin))
meas ac gain_db find gain at = 0.1
meas ac gbw_hz when gain = 0
echo "gain_db = $&gain_db"
echo "gbw_hz = $&gbw_hz"

* CLAMPS
alter vfb dc = @vref[dc] - 0.1
op
let half = v(vin_ea) / 2
let floor_v = v(vlo)
let floor_flag = v(at_floor) gt half
let floor_ceiling_flag = v(at_ceiling) gt half
echo "floor_v = $&floor_v"
echo "floor_flag = $&floor_flag"
echo "floor_ceiling_flag = $&floor_ceiling_flag"
set floor_level = "$&floor_v"
alter vfb dc = @vref[dc] + 0.1
op
let half = v(vin_ea) / 2
let ceiling_v = v(vlo)
let ceiling_flag = v(at_ceiling) gt half
let ceiling_floor_flag = v(at_floor) gt half
echo "ceiling_v = $&ceiling_v"
echo "ceiling_flag = $&ceiling_flag"
echo "ceiling_floor_flag = $&ceiling_floor_flag"
let low = $floor_level + 0.1 * (ceiling_v - $floor_level)
let high = $floor_level + 0.9 * (ceiling_v - $floor_level)

* SLEW
* The offset row skips it, because only the offset takes mismatch samples.
if slew = 1
  * With its flag asserted the boost carries VLO from 10% to 90% of the range between the clamps.
  set low = "$&low"
  set high = "$&high"
  tran 2n 7.5u 0 5n
  meas tran t_up_start when v(vlo) = $low rise = 1
  meas tran t_up_end when v(vlo) = $high rise = 1
  meas tran t_down_start when v(vlo) = $high fall = 1
  meas tran t_down_end when v(vlo) = $low fall = 1
  let slew_up_us = (t_up_end - t_up_start) * 1e6
  let slew_down_us = (t_down_end - t_down_start) * 1e6
  echo "slew_up_us = $&slew_up_us"
  echo "slew_down_us = $&slew_down_us"

  * BOOST
  let supply = -i(vin_ea) * 1e6
  meas tran rest_ua avg supply from = 0.5u to = 0.9u
  meas tran up_ua avg supply from = t_up_start to = t_up_end
  meas tran down_ua avg supply from = t_down_start to = t_down_end
  let boost_ua = max(up_ua, down_ua) - rest_ua
  echo "boost_ua = $&boost_ua"
  let half = v(vin_ea) / 2
  meas tran top_v find v(vlo) at = 3.9u
  meas tran top_flag_v find v(at_ceiling) at = 3.9u
  meas tran bottom_v find v(vlo) at = 6.9u
  meas tran bottom_flag_v find v(at_floor) at = 6.9u
  let top_flag = top_flag_v gt half[0]
  let bottom_flag = bottom_flag_v gt half[0]
  echo "top_v = $&top_v"
  echo "top_flag = $&top_flag"
  echo "bottom_v = $&bottom_v"
  echo "bottom_flag = $&bottom_flag"
end
.endc
.end
