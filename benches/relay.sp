CODRA at a fixed code with the comparators and the slew boost live, read from its operating point
* No kick: a load pulse can knock a code out of a relay cycle into a quiet state, so the window is
* read before anything moves the core from where its operating point left it.
.include $ROOT/spice/codra_core.spice
.param code = 4
.param iload = 5m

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
cibias ibias 0 1p
vck ckg 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
von on 0 {vdd}
vaen aen 0 {vdd}

* CODE
.include $ROOT/benches/code.inc

* VCO LOAD
bload vout 0 i = {iload} * min(1, max(v(vout), 0) / 0.8)
cvco vout 0 5p

.control
save v(vout) v(xdut.vlo)
tran 0.1n 1u 0 1n
* the second half microsecond
meas tran vout_min min v(vout) from = 0.5u to = 1u
meas tran vout_max max v(vout) from = 0.5u to = 1u
meas tran vlo_min min v(xdut.vlo) from = 0.5u to = 1u
meas tran vlo_max max v(xdut.vlo) from = 0.5u to = 1u
* the larger of the two excursions from 1.0 V
let swing_mv = (vout_max - vout_min) * 1000
let error_mv = (swing_mv + abs(vout_max + vout_min - 2.0) * 1000) / 2
echo "error_mv = $&error_mv"
echo "swing_mv = $&swing_mv"
.endc
.end
