CODRA current of one enabled unit with the amplifier on its ceiling
.param vtest=0.72

* SUPPLIES AND BIAS
vvin vin 0 {vdd}
vaen aen 0 {vdd}
iibias 0 ibias {ibias}
ribias ibias 0 10meg
vvref vref_pin 0 {vref}
rvref vref_pin vref 500

* AMPLIFIER ON ITS CEILING
* The divider tap is held 20 mV over the reference, and both decisions are low.
vfb fbin 0 {vtest}
vbelow below 0 0
vabove above 0 0
xbias ibias vref aen vreff nbias pbias vfloor vin 0 codra_bias
xea fbin vreff vlo at_floor at_ceiling below above aen 0 0 0 0 nbias pbias vfloor vin 0 codra_ea

* ONE UNIT ENABLED
xarray on off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ on vlo vin vout 0 codra_array
von on 0 {vdd}
voff off 0 0
vout vout 0 1.0

.control
op
let unit_ua = i(vout) * 1e6
let vlo_v = v(vlo)
let flag = v(at_ceiling) / v(vin)
echo "unit_ua = $&unit_ua"
echo "vlo_v = $&vlo_v"
echo "ceiling_flag = $&flag"
.endc
.end
