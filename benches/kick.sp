CODRA at a fixed code with the comparators and the slew boost live, kicked by a load pulse
.include $ROOT/spice/codra_core.spice
.param code = 3
.param iload = 0.5m
.param kick = 1m

xdut en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ on aen ckg below above at_floor at_ceiling fb fb vref ibias vout vin 0 codra_core

* SUPPLY AND INPUTS
vvin vin_source 0 {vdd}
rvin vin_source vin 0.1
vvref vref_source 0 {vref}
rvref vref_source vref 500
iibias 0 ibias {ibias}
ribias ibias 0 10meg
vck ckg 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
von on 0 {vdd}
vaen aen 0 {vdd}

* CODE
.include $ROOT/benches/code.inc

* VCO LOAD
* iload, and kick more for 100 ns from 300 ns
vkick pulse 0 pwl(0 0 300n 0 310n {kick} 400n {kick} 410n 0)
bload vout 0 i = ({iload} + v(pulse)) * min(1, max(v(vout), 0) / 0.8)
cvco vout 0 5p

.control
save v(vout) v(xdut.vlo)
tran 0.1n 3u 0 1n
* the last microsecond, long after the kick
meas tran vout_min min v(vout) from = 2u to = 3u
meas tran vout_max max v(vout) from = 2u to = 3u
meas tran vlo_min min v(xdut.vlo) from = 2u to = 3u
meas tran vlo_max max v(xdut.vlo) from = 2u to = 3u
let swing_mv = (vout_max - vout_min) * 1000
echo "swing_mv = $&swing_mv"
.endc
.end
