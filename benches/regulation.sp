CODRA closed loop: wake into 0.5 mA, then 5 and 10 mA, and fall back to 5 mA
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
* 0.5 mA from release, 5 mA from 3 us and 10 mA from 8 us, each edge 100 ns, then 5 mA again from
* 12.1 to 13.1 us
* After each edge PARK adds the last units on the floor timer, one every 32 cycles or more, which
* took until 4.6 us at slow_cold and 5 mA. VOUT then settles on the linear loop with a time
* constant near 2 us, so the 5 mA plateau is held 3.9 us after the edge before its window. The
* plateau after the fall is read from 3 us after the edge, where the lighter load's code and VLO
* have had time to settle.
vprofile profile 0 pwl(0 0.5m 3u 0.5m 3.1u 5m 8u 5m 8.1u 10m 12.1u 10m 13.1u 5m)
* The VCO draws its current only while it has a supply: the load falls linearly with VOUT
* below 0.8 V, so VOUT has a DC path in power-down and is never pulled below 0 V.
bload vout 0 i = v(profile) * min(1, max(v(vout), 0) / 0.8)
cvco vout 0 5p

* OPERATING POINT
.include $ROOT/benches/shunt.inc

.control
.include $ROOT/benches/closed_loop_settings.inc
save v(vin_source) v(vout) v(xdut.xcore.vlo) v(xdut.parked) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3)
+ v(xdut.en4) v(xdut.en5) v(xdut.en6) v(xdut.en7) v(xdut.en8) v(xdut.en9) v(xdut.en10)
+ v(xdut.en11) v(xdut.en12) v(xdut.en13) v(xdut.en14) v(xdut.en15) v(xdut.en16) v(xdut.en17)
+ v(xdut.en18) v(xdut.en19) v(xdut.en20) v(xdut.en21) v(xdut.en22) v(xdut.en23) v(xdut.en24)
+ v(xdut.en25) v(xdut.en26) v(xdut.en27) v(xdut.en28) v(xdut.en29) v(xdut.en30) v(xdut.en31)
tran 0.1n 17.1u 0 1n
* VOUT at the release, where PD falls through half the supply
meas tran vout_release find v(vout) at = 100.5n
let vout_release_mv = vout_release * 1000
echo "vout_release_mv = $&vout_release_mv"

* CODE
let code = 0 * time
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let code = code + (v(xdut.en$k) gt 0.6)
end
let parked = v(xdut.parked)

* WAVEFORMS FOR THE MEASUREMENT
* settled windows: the last microsecond of each rising plateau, and the one after the fall
let supply = v(vin_source)[0]
set wr_singlescale
set wr_vecnames
option numdgt = 7
let vlo = v(xdut.xcore.vlo)
wrdata regulation.dat v(vout) vlo code parked
echo "vdd $&supply" > regulation.par
echo "windows 2e-6 3e-6 7e-6 8e-6 11.1e-6 12.1e-6" >> regulation.par
echo "ripple_window 7e-6 8e-6" >> regulation.par
echo "fall 16.1e-6 17.1e-6" >> regulation.par
.endc
.end
