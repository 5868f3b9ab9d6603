CODRA controller through d_cosim

.include $ROOT/spice/codra_ctrl.spice

* SUPPLY
vvin vin 0 {vdd}

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_source clk 200

* POWER-DOWN
* Released at 23 ns, between clock edges, and asserted again at 760 ns.
vpd pd_source 0 pwl(0 {vdd} 23n {vdd} 23.1n 0 760n 0 760.1n {vdd})
rpd pd_source pd 1k

* COMPARATORS
* Changes follow a rising edge, as from the SR latches: below until 400 ns,
* one below sample at 505 ns, above from 601 to 700 ns.
vbelow below_source 0 pwl(0 {vdd} 401n {vdd} 401.1n 0 501n 0 501.1n {vdd} 511n {vdd} 511.1n 0)
rbelow below_source below 1k
vabove above_source 0 pwl(0 0 601n 0 601.1n {vdd} 701n {vdd} 701.1n 0)
rabove above_source above 1k

* CLAMP FLAGS
vfloor floor_source 0 0
rfloor floor_source at_floor 1k
vceiling ceiling_source 0 pwl(0 0 603n 0 603.1n {vdd} 703n {vdd} 703.1n 0)
rceiling ceiling_source at_ceiling 1k

* CONTROLLER
xctrl clk pd below above at_floor at_ceiling en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12
+ en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 on
+ aen parked vin 0 codra_ctrl

* OUTPUT LOADS
* Estimates of the NAND2 inputs of the array (en, on) and of the enables in
* the analog blocks (aen).
cen0 en0 0 5f
cen1 en1 0 5f
cen2 en2 0 5f
cen3 en3 0 5f
cen4 en4 0 5f
cen5 en5 0 5f
cen6 en6 0 5f
cen7 en7 0 5f
cen8 en8 0 5f
cen9 en9 0 5f
cen10 en10 0 5f
cen11 en11 0 5f
cen12 en12 0 5f
cen13 en13 0 5f
cen14 en14 0 5f
cen15 en15 0 5f
cen16 en16 0 5f
cen17 en17 0 5f
cen18 en18 0 5f
cen19 en19 0 5f
cen20 en20 0 5f
cen21 en21 0 5f
cen22 en22 0 5f
cen23 en23 0 5f
cen24 en24 0 5f
cen25 en25 0 5f
cen26 en26 0 5f
cen27 en27 0 5f
cen28 en28 0 5f
cen29 en29 0 5f
cen30 en30 0 5f
cen31 en31 0 5f
con on 0 100f
caen aen 0 20f
cparked parked 0 5f

* CODE
bcode code 0 v = ( v(en0) + v(en1) + v(en2) + v(en3) + v(en4) + v(en5) + v(en6) + v(en7) + v(en8) +
+ v(en9) + v(en10) + v(en11) + v(en12) + v(en13) + v(en14) + v(en15) + v(en16) + v(en17) + v(en18) +
+ v(en19) + v(en20) + v(en21) + v(en22) + v(en23) + v(en24) + v(en25) + v(en26) + v(en27) + v(en28)
+ + v(en29) + v(en30) + v(en31)) / {vdd}

.control
save vin clk pd aen on parked en0 en1 code
tran 10p 800n
let supply = v(vin)[0]
let half = supply / 2

meas tran t_release when v(pd) = $&half fall = 1
meas tran t_aen when v(aen) = $&half rise = 1
meas tran t_on when v(on) = $&half rise = 1
meas tran t_en0 when v(en0) = $&half rise = 1
meas tran t_en1 when v(en1) = $&half rise = 1
meas tran t_clock when v(clk) = $&half fall = 14
meas tran code_track find v(code) at = 400n
meas tran parked_track find v(parked) at = 450n
meas tran code_exit find v(code) at = 560n
meas tran code_down find v(code) at = 750n
meas tran parked_down find v(parked) at = 750n
meas tran code_pd find v(code) at = 790n
meas tran aen_pd find v(aen) at = 790n

let aen_delay_ns = (t_aen - t_release) * 1e9
let on_delay_ns = (t_on - t_release) * 1e9
let step_ns = (t_en1 - t_en0) * 1e9
let clk_to_en_ps = (t_en0 - t_clock) * 1e12
let parked_after_track = parked_track / supply
let parked_after_down = parked_down / supply
let aen_after_pd = aen_pd / supply
echo "aen_delay_ns = $&aen_delay_ns"
echo "on_delay_ns = $&on_delay_ns"
echo "step_ns = $&step_ns"
echo "clk_to_en_ps = $&clk_to_en_ps"
echo "code_track = $&code_track"
echo "parked_track = $&parked_after_track"
echo "code_exit = $&code_exit"
echo "code_down = $&code_down"
echo "parked_down = $&parked_after_down"
echo "code_pd = $&code_pd"
echo "aen_pd = $&aen_after_pd"
.endc

.end
