CODRA supply current in power-down, output held at 0 V
.include $ROOT/spice/codra.spice
.include $ROOT/build/rtl/codra_ctrl_cells.spice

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
vpd pd_source 0 {vdd}
rpd pd_source pd 1k

* OPERATING POINT
* At slow_cold the operating point failed through gmin stepping, source stepping and the transient
* fallback, at the clock gate's enable. Power-down holds these nodes low, so they start there.
.nodeset v(xdut.run)=0 v(vout)=0 v(xdut.xcore.vlo)=0
.include $ROOT/benches/shunt.inc

* OUTPUT HELD AT 0 V
vforce vout_force 0 0
rforce vout_force vout 1

.control
save v(vin_source) i(vvin)
* The supply current is flat from 50 ns on (within 0.2% at every corner in the CI run of commit
* a61c802), so the window starts at 100 ns. Without a maximum step ngspice would hold every step
* to 0.1 ns, which only the clock edges need.
tran 0.1n 200n 0 1n
let supply = v(vin_source)[0]
set wr_singlescale
set wr_vecnames
option numdgt = 7
let current = -i(vvin)
wrdata powerdown.dat current
echo "window 100e-9 200e-9" > powerdown.par
.endc
.end
