CODRA bias, reference filter and power-down current

* SUPPLIES
vin_bias vin_bias 0 {vdd}
vin_ea vin_ea 0 {vdd}
vaen aen 0 {vdd}

* BIAS AND REFERENCE
iibias 0 ibias {ibias}
ribias ibias 0 10meg
vref vref_pin 0 dc {vref} pulse(0 {vref} 100n 1n 1n 2u 4u)
rref vref_pin vref 500

* BLOCKS
* The amplifier is present so that its tails load nbias and pbias, and for the power-down current.
xbias ibias vref aen vreff nbias pbias vfloor vin_bias 0 codra_bias
xea vreff vreff vlo at_floor at_ceiling 0 0 aen 0 0 0 0 nbias pbias vfloor vin_ea 0 codra_ea ; both decisions low, boost idle

* WIRING
cw_vlo vlo 0 165f
cw_vreff vreff 0 30f
cw_aen aen 0 15f
cw_nbias nbias 0 15f
cw_pbias pbias 0 15f
cw_vfloor vfloor 0 15f
cw_at_floor at_floor 0 15f
cw_at_ceiling at_ceiling 0 15f

.control
save ibias vfloor vreff vin_bias#branch vin_ea#branch

* OPERATING POINT
op
let ibias_in_v = v(ibias)
let vfloor_v = v(vfloor)
let i_vin_ua = -i(vin_bias) * 1e6
echo "ibias_in_v = $&ibias_in_v"
echo "vfloor_v = $&vfloor_v"
echo "i_vin_ua = $&i_vin_ua"

* REFERENCE FILTER
tran 0.5n 1u
meas tran t_cross when v(vreff) = 0.4425 rise = 1
let vreff_tau_ns = (t_cross - 101n) * 1e9
echo "vreff_tau_ns = $&vreff_tau_ns"

* POWER-DOWN
* Taken from a transient, because the idle state is reached through the discharge switches.
alter vaen dc = 0
tran 10n 5u
meas tran ipd_bias avg i(vin_bias) from = 4u to = 5u
meas tran ipd_ea avg i(vin_ea) from = 4u to = 5u
let pd_ua = -(ipd_bias + ipd_ea) * 1e6
echo "pd_ua = $&pd_ua"
.endc
.end
