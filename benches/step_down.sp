CODRA closed loop: 10 to 0.5 to 0 mA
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
* 10 mA from release, 0.5 mA from 5 us and 0 mA from 10 us, each edge 100 ns
vprofile profile 0 pwl(0 10m 5u 10m 5.1u 0.5m 10u 0.5m 10.1u 0)
bload vout 0 i = v(profile) * min(1, max(v(vout), 0) / 0.8)
cvco vout 0 5p

* OPERATING POINT
.include $ROOT/benches/shunt.inc

.control
save v(vout) v(xdut.xcore.vlo) v(xdut.parked) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3)
tran 0.1n 16u 0 1n

* FIGURES
* overshoot after the step down to 0.5 mA, the settled error before 0 mA, and the ripple
* over the last 2 us at 0 mA
meas tran high_half max v(vout) from = 5u to = 10u
meas tran settled_half avg v(vout) from = 9u to = 10u
meas tran high_zero max v(vout) from = 14u to = 16u
meas tran low_zero min v(vout) from = 14u to = 16u
let overshoot_mv = (high_half - 1) * 1000
let error_half_mv = (settled_half - 1) * 1000
let ripple_zero_mv = (high_zero - low_zero) * 1000
let high_zero_mv = (high_zero - 1) * 1000
echo "overshoot_mv = $&overshoot_mv"
echo "error_half_mv = $&error_half_mv"
echo "ripple_zero_mv = $&ripple_zero_mv"
echo "high_zero_mv = $&high_zero_mv"
.endc
.end
