CODRA wake-up at 5 mA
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
vprofile profile 0 5m
* The VCO draws its current only while it has a supply: the load falls linearly with VOUT
* below 0.8 V, so VOUT has a DC path in power-down and is never pulled below 0 V.
bload vout 0 i = v(profile) * min(1, max(v(vout), 0) / 0.8)
cvco vout 0 5p

* OPERATING POINT
.include $ROOT/benches/shunt.inc

.control
.include $ROOT/benches/closed_loop_settings.inc
save v(vin_source) v(vout)
tran 0.1n 2.6u 0 1n
* VOUT at the release, where PD falls through half the supply
meas tran vout_release find v(vout) at = 100.5n
let vout_release_mv = vout_release * 1000
echo "vout_release_mv = $&vout_release_mv"
let supply = v(vin_source)[0]
set wr_singlescale
set wr_vecnames
option numdgt = 7
wrdata wakeup.dat v(vout)
* release: PD falls through half the supply 100.5 ns into the run
echo "release 100.5e-9" > wakeup.par
echo "target 1.0" >> wakeup.par
.endc
.end
