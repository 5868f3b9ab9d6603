CODRA closed loop: 1 to 5 mA load step with a 1 us edge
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
* 1 mA until parked, then 1 to 5 mA over 1 us from 2.5 us
vprofile profile 0 pwl(0 1m 2.5u 1m 3.5u 5m)
* The VCO draws its current only while it has a supply: the load falls linearly with VOUT
* below 0.8 V, so VOUT has a DC path in power-down and is never pulled below 0 V.
bload vout 0 i = v(profile) * min(1, max(v(vout), 0) / 0.8)
cvco vout 0 5p

* OPERATING POINT
.include $ROOT/benches/shunt.inc

.control
.include $ROOT/benches/closed_loop_settings.inc
save v(vin_source) v(vout) v(xdut.parked)
tran 0.1n 4u 0 1n
* VOUT at the release, where PD falls through half the supply
meas tran vout_release find v(vout) at = 100.5n
let vout_release_mv = vout_release * 1000
echo "vout_release_mv = $&vout_release_mv"
let supply = v(vin_source)[0]
set wr_singlescale
set wr_vecnames
option numdgt = 7
wrdata load_step.dat v(vout)
echo "before 2e-6 2.5e-6" > load_step.par
echo "after 2.5e-6 4e-6" >> load_step.par
.endc
.end
