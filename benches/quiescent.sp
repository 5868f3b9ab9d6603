CODRA quiescent current at no load
.include $ROOT/spice/codra.spice
.include $ROOT/spice/codra_ctrl.spice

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
* no load but the divider; the VCO capacitance stays
cvco vout 0 5p

* Nothing drives VOUT in power-down and no load pulls it down, so the start is set as at power-up.
.ic v(vout)=0

* OPERATING POINT
.include $ROOT/benches/shunt.inc

.control
.include $ROOT/benches/closed_loop_settings.inc
save v(vin_source) i(vvin) v(vout) v(xdut.parked)
tran 0.1n 3u 0 1n
* VOUT at the release, where PD falls through half the supply
meas tran vout_release find v(vout) at = 100.5n
let vout_release_mv = vout_release * 1000
echo "vout_release_mv = $&vout_release_mv"
let supply = v(vin_source)[0]
set wr_singlescale
set wr_vecnames
option numdgt = 7
let current = -i(vvin)
wrdata quiescent.dat current v(vout)
echo "window 2e-6 3e-6" > quiescent.par

* VOUT over the same window, because at 0 mA one unit at the ceiling must not lift it out
meas tran vout_max max v(vout) from = 2u to = 3u
meas tran vout_min min v(vout) from = 2u to = 3u
let vout_error_mv = abs(vout_max - 1) * 1000
let low_error_mv = abs(vout_min - 1) * 1000
if low_error_mv > vout_error_mv
  let vout_error_mv = low_error_mv
end
echo "vout_error_mv = $&vout_error_mv"
.endc
.end
