CODRA woken into 5 mA and read once settled, with the bias input's capacitance
* The floor timer's last step, and so the code that the wake-up leaves, moves with the capacitance on
* IBIAS and with the phase of the release against the clock; this deck takes the datasheet's 1 pF and
* a release 200 ns into the run, and reads a microsecond from 3 us after the release.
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
vpd pd_source 0 pwl(0 {vdd} 200n {vdd} 201n 0)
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
save v(vout) v(xdut.xcore.vlo) v(xdut.parked) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3)
+ v(xdut.en4) v(xdut.en5) v(xdut.en6) v(xdut.en7) v(xdut.en8) v(xdut.en9) v(xdut.en10)
+ v(xdut.en11) v(xdut.en12) v(xdut.en13) v(xdut.en14) v(xdut.en15)
tran 0.1n 4.2u 0 1n
* PD falls through half the supply 200.5 ns into the run; the window starts 3 us later
meas tran vout_min min v(vout) from = 3.2005u to = 4.2u
meas tran vout_max max v(vout) from = 3.2005u to = 4.2u
* the larger of the two excursions from 1.0 V
let swing_mv = (vout_max - vout_min) * 1000
let error_mv = (swing_mv + abs(vout_max + vout_min - 2.0) * 1000) / 2
echo "error_mv = $&error_mv"
echo "swing_mv = $&swing_mv"
* the code over the run, for reading the waveform
let code = 0 * time
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = code + (v(xdut.en$k) gt 0.6)
end
meas tran code_end find code at = 4.2u
echo "code_end = $&code_end"
set wr_singlescale
set wr_vecnames
option numdgt = 7
let vlo = v(xdut.xcore.vlo)
let parked = v(xdut.parked)
wrdata wakeup_hold.dat v(vout) vlo code parked
.endc
.end
