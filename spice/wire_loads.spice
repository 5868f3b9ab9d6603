* Estimated wire loads at about 0.15 fF a micrometre of Metal2 and Metal3

.subckt codra_wires en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ on aen ckg ck below above at_floor at_ceiling vlo fb fb_lo fb_hi vreff nbias pbias vfloor vss

* controller to the drawn array, whose own wiring comes from its extraction
cw_array_en0 en0 vss 15f ; 100 um from the controller
cw_array_en1 en1 vss 15f
cw_array_en2 en2 vss 15f
cw_array_en3 en3 vss 15f
cw_array_en4 en4 vss 15f
cw_array_en5 en5 vss 15f
cw_array_en6 en6 vss 15f
cw_array_en7 en7 vss 15f
cw_array_en8 en8 vss 15f
cw_array_en9 en9 vss 15f
cw_array_en10 en10 vss 15f
cw_array_en11 en11 vss 15f
cw_array_en12 en12 vss 15f
cw_array_en13 en13 vss 15f
cw_array_en14 en14 vss 15f
cw_array_en15 en15 vss 15f
cw_array_en16 en16 vss 15f
cw_array_en17 en17 vss 15f
cw_array_en18 en18 vss 15f
cw_array_en19 en19 vss 15f
cw_array_en20 en20 vss 15f
cw_array_en21 en21 vss 15f
cw_array_en22 en22 vss 15f
cw_array_en23 en23 vss 15f
cw_array_en24 en24 vss 15f
cw_array_en25 en25 vss 15f
cw_array_en26 en26 vss 15f
cw_array_en27 en27 vss 15f
cw_array_en28 en28 vss 15f
cw_array_en29 en29 vss 15f
cw_array_en30 en30 vss 15f
cw_array_en31 en31 vss 15f

* codra_ea
cw_ea_vlo vlo vss 15f
cw_ea_fb fb vss 15f
cw_ea_vreff vreff vss 15f
cw_ea_at_floor at_floor vss 15f
cw_ea_at_ceiling at_ceiling vss 15f
cw_ea_nbias nbias vss 15f
cw_ea_pbias pbias vss 15f
cw_ea_vfloor vfloor vss 15f

* codra_bias
cw_bias_vreff vreff vss 15f
cw_bias_aen aen vss 15f

* codra_divider
cw_div_fb_lo fb_lo vss 15f
cw_div_fb_hi fb_hi vss 15f
cw_div_aen aen vss 30f       ; runs beside the output capacitor

* codra_cmp
cw_cmp_vreff vreff vss 15f
cw_cmp_below below vss 15f
cw_cmp_above above vss 15f

* codra_clkbuf
cw_clk_ckg ckg vss 30f       ; gate to the buffer and the controller
cw_clk_ck ck vss 25f
.ends codra_wires
