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
ven0 en0 0 {code > 0 ? vdd : 0}
ven1 en1 0 {code > 1 ? vdd : 0}
ven2 en2 0 {code > 2 ? vdd : 0}
ven3 en3 0 {code > 3 ? vdd : 0}
ven4 en4 0 {code > 4 ? vdd : 0}
ven5 en5 0 {code > 5 ? vdd : 0}
ven6 en6 0 {code > 6 ? vdd : 0}
ven7 en7 0 {code > 7 ? vdd : 0}
ven8 en8 0 {code > 8 ? vdd : 0}
ven9 en9 0 {code > 9 ? vdd : 0}
ven10 en10 0 {code > 10 ? vdd : 0}
ven11 en11 0 {code > 11 ? vdd : 0}
ven12 en12 0 {code > 12 ? vdd : 0}
ven13 en13 0 {code > 13 ? vdd : 0}
ven14 en14 0 {code > 14 ? vdd : 0}
ven15 en15 0 {code > 15 ? vdd : 0}
ven16 en16 0 {code > 16 ? vdd : 0}
ven17 en17 0 {code > 17 ? vdd : 0}
ven18 en18 0 {code > 18 ? vdd : 0}
ven19 en19 0 {code > 19 ? vdd : 0}
ven20 en20 0 {code > 20 ? vdd : 0}
ven21 en21 0 {code > 21 ? vdd : 0}
ven22 en22 0 {code > 22 ? vdd : 0}
ven23 en23 0 {code > 23 ? vdd : 0}
ven24 en24 0 {code > 24 ? vdd : 0}
ven25 en25 0 {code > 25 ? vdd : 0}
ven26 en26 0 {code > 26 ? vdd : 0}
ven27 en27 0 {code > 27 ? vdd : 0}
ven28 en28 0 {code > 28 ? vdd : 0}
ven29 en29 0 {code > 29 ? vdd : 0}
ven30 en30 0 {code > 30 ? vdd : 0}
ven31 en31 0 {code > 31 ? vdd : 0}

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
