.include $ROOT/spice/codra_core.spice

.subckt codra vin vss vout vref ibias clk pd

* CLOCK GATE
xpdinv run pd vin vss sg13g2_inv_1
xgate ckg clk run vin vss sg13g2_lgcp_1

* CONTROLLER
xctrl ckg pd below above at_floor at_ceiling en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ on aen parked vin vss codra_ctrl

* CORE
xcore en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ on aen ckg below above at_floor at_ceiling fb fb vref ibias vout vin vss codra_core
.ends codra
