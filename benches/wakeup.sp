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
iload vout 0 5m
cvco vout 0 5p

.control
save v(vin_source) v(vout)
tran 0.1n 4u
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
