CODRA closed loop: a load that drifts down through the park band, so that PARK sheds units one at a time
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
cibias ibias 0 1p
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vpd pd_source 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_source pd 1k

* VCO LOAD
* 3 mA from the release, then a linear fall to 0.5 mA from 3 to 5.5 us, held for 1 us. At 1 mA/us the
* fall is 45 times slower than the 100 ns edge of the load-step row, and it carries each code through
* the band edge where at_ceiling turns (unit_band: 287, 146 and 648 uA a unit at typical, slow_cold and
* fast_hot). While the load falls, VOUT rides near the upper edge of the comparator window, so most
* steps are taken on "above"; at slow_cold the last ones fall in the hold, with VOUT inside the window.
vprofile profile 0 pwl(0 3m 3u 3m 5.5u 0.5m)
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
tran 0.1n 6.5u 0 1n

* CODE
let code = 0 * time
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let code = code + (v(xdut.en$k) gt 0.6)
end
let parked = v(xdut.parked)

* WAVEFORMS FOR THE MEASUREMENT
* every step down that PARK takes after the release is read over the 0.5 us that follows it
let supply = v(vin_source)[0]
set wr_singlescale
set wr_vecnames
option numdgt = 7
let vlo = v(xdut.xcore.vlo)
wrdata shed.dat v(vout) vlo code parked
echo "vdd $&supply" > shed.par
echo "release 100e-9" >> shed.par
echo "read 0.5e-6" >> shed.par
.endc
.end
