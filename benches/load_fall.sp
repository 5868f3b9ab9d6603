CODRA closed loop: wake into 10 mA, then fall to a lighter load over 1 us
.include $ROOT/spice/codra.spice
.include $ROOT/spice/codra_ctrl.spice
.param ilight = 5m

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
* 10 mA from release, falling to ilight from 5 to 6 us. The plateau is read from 9 to 10 us, 3 us
* after the edge, where the lighter load's code and VLO have had time to settle.
vprofile profile 0 pwl(0 10m 5u 10m 6u {ilight})
bload vout 0 i = v(profile) * min(1, max(v(vout), 0) / 0.8)
cvco vout 0 5p

* OPERATING POINT
.include $ROOT/benches/shunt.inc

.control
.include $ROOT/benches/closed_loop_settings.inc
* xtrtol 4 for this deck: with 5 the slow_cold run stopped on a timestep too small at 2.43 us in the
* wake-up into 10 mA, after a change that does not act on that path (design failures, Relay cycle at
* code 4 and fast_hot)
set xtrtol=4

save v(vin_source) v(vout) v(xdut.xcore.vlo) v(xdut.parked) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3)
+ v(xdut.en4) v(xdut.en5) v(xdut.en6) v(xdut.en7) v(xdut.en8) v(xdut.en9) v(xdut.en10)
+ v(xdut.en11) v(xdut.en12) v(xdut.en13) v(xdut.en14) v(xdut.en15) v(xdut.en16) v(xdut.en17)
+ v(xdut.en18) v(xdut.en19) v(xdut.en20) v(xdut.en21) v(xdut.en22) v(xdut.en23) v(xdut.en24)
+ v(xdut.en25) v(xdut.en26) v(xdut.en27) v(xdut.en28) v(xdut.en29) v(xdut.en30) v(xdut.en31)
tran 0.1n 10u 0 1n

* CODE
let code = 0 * time
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let code = code + (v(xdut.en$k) gt 0.6)
end
let parked = v(xdut.parked)

* WAVEFORMS FOR THE MEASUREMENT
* the heavy plateau's last microsecond before the fall, and the light plateau
let supply = v(vin_source)[0]
set wr_singlescale
set wr_vecnames
option numdgt = 7
let vlo = v(xdut.xcore.vlo)
wrdata load_fall.dat v(vout) vlo code parked
echo "vdd $&supply" > load_fall.par
echo "heavy 4e-6 5e-6" >> load_fall.par
echo "light 9e-6 10e-6" >> load_fall.par
.endc
.end
