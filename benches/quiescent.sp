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

.control
save v(vin_source) i(vvin) v(vout) v(xdut.parked)
tran 0.1n 6u
let supply = v(vin_source)[0]
set wr_singlescale
set wr_vecnames
option numdgt = 7
let current = -i(vvin)
wrdata quiescent.dat current v(vout)
echo "window 5e-6 6e-6" > quiescent.par
.endc
.end
