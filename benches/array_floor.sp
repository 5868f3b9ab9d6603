CODRA array current at the VLO floor
xarray en en en en en en en en en en en en en en en en
+ en en en en en en en en en en en en en en en en
+ on vlo vin vout 0 codra_array

vin vin 0 {vdd}
ven en 0 {vdd}
von on 0 {vdd}
vlo vlo 0 0.2
vout vout 0 1.0

.control
op
let iout = i(vout) * 1000
echo "iout_ma = $&iout"
.endc
.end
