.subckt codra_ctrl clk pd below above at_floor at_ceiling en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28
+ en29 en30 en31 on aen parked vin vss

* INPUT LOADS
c_clk clk vss 3f
c_pd pd vss 3f
c_below below vss 3f
c_above above vss 3f
c_at_floor at_floor vss 3f
c_at_ceiling at_ceiling vss 3f

* INPUT BRIDGES
a_inputs [clk pd below above at_floor at_ceiling] [d_clk d_pd d_below d_above d_at_floor
+ d_at_ceiling] codra_ctrl_in
* One threshold: a band between in_low and in_high passes through the unknown state, and
* Icarus counts 1 to X and X to 0 as two falling edges of the clock.
.model codra_ctrl_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=30p fall_delay=30p

* CONTROLLER
* Vectors map MSB first: d_clk is din[5], d_en31 is en[31] and d_parked is status[2].
a_ctrl [d_clk d_pd d_below d_above d_at_floor d_at_ceiling] [d_en31 d_en30 d_en29 d_en28 d_en27
+ d_en26 d_en25 d_en24 d_en23 d_en22 d_en21 d_en20 d_en19 d_en18 d_en17 d_en16 d_en15 d_en14 d_en13
+ d_en12 d_en11 d_en10 d_en9 d_en8 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0 d_parked d_aen
+ d_on] codra_ctrl_rtl
* delay: clock to Q of sg13g2_dfrbp_1 at 25 fF, typical Liberty
.model codra_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/codra_ctrl.vvp"] delay=250p

* OUTPUT BRIDGES
a_outputs [d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8 d_en9 d_en10 d_en11 d_en12 d_en13
+ d_en14 d_en15 d_en16 d_en17 d_en18 d_en19 d_en20 d_en21 d_en22 d_en23 d_en24 d_en25 d_en26 d_en27
+ d_en28 d_en29 d_en30 d_en31 d_on d_aen d_parked] [en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10
+ en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29
+ en30 en31 on aen parked] codra_ctrl_out
.model codra_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

.ends codra_ctrl
