CODRA closed loop for a CPU measurement: 1 us after the release at 5 mA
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

.control
save v(vout)
tran 0.1n 1.1u 0 1n
meas tran vout_end find v(vout) at = 1.05u
echo "vout_end_v = $&vout_end"
set wr_singlescale
set wr_vecnames
option numdgt = 7
wrdata cpu_wave.dat v(vout)
.endc
.end
