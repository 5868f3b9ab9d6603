CODRA current of one unit where the amplifier flags turn, analog loop closed

* SUPPLIES AND BIAS
vvin vin 0 {vdd}
vaen aen 0 {vdd}
iibias 0 ibias {ibias}
ribias ibias 0 10meg
vvref vref_pin 0 {vref}
rvref vref_pin vref 500

* ANALOG LOOP
* Both decisions are held low, so the boost stays idle and only the amplifier moves VLO.
vbelow below 0 0
vabove above 0 0
xbias ibias vref aen vreff nbias pbias vfloor vin 0 codra_bias
xea fb vreff vlo at_floor at_ceiling below above aen 0 0 0 0 nbias pbias vfloor vin 0 codra_ea
xdiv vout fb fb_lo fb_hi aen 0 codra_divider

* ONE UNIT ENABLED
* The unit current is read in vunit, so it includes what the divider and the bleeder draw.
xarray on off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ on vlo vin vunit_out 0 codra_array
von on 0 {vdd}
voff off 0 0
vunit vunit_out vout 0

* LOAD
* From -85 uA, where VLO sits on its ceiling, to 3.3 mA, past the floor at every corner
iload vout 0 dc 0

.control
dc iload -85u 3.3m 1u
let half = v(vin)[0] / 2
set half = "$&half"
let unit_ua = i(vunit) * 1e6

* FLOOR FLAG
meas dc floor_vlo_v find v(vlo) when v(at_floor) = $half rise = 1
meas dc floor_unit_ua find unit_ua when v(at_floor) = $half rise = 1
meas dc floor_vout_v find v(vout) when v(at_floor) = $half rise = 1

* CEILING FLAG
meas dc ceiling_vlo_v find v(vlo) when v(at_ceiling) = $half fall = 1
meas dc ceiling_unit_ua find unit_ua when v(at_ceiling) = $half fall = 1
meas dc ceiling_vout_v find v(vout) when v(at_ceiling) = $half fall = 1

let ceiling_fraction = ceiling_unit_ua / floor_unit_ua
let top_vlo_v = v(vlo)[0]
echo "floor_vlo_v = $&floor_vlo_v"
echo "floor_unit_ua = $&floor_unit_ua"
echo "floor_vout_v = $&floor_vout_v"
echo "ceiling_vlo_v = $&ceiling_vlo_v"
echo "ceiling_unit_ua = $&ceiling_unit_ua"
echo "ceiling_vout_v = $&ceiling_vout_v"
echo "ceiling_fraction = $&ceiling_fraction"
echo "top_vlo_v = $&top_vlo_v"
.endc
.end
