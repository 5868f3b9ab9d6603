* The divider tap fb and the amplifier input fbin are separate ports so that a bench can break the
* analog loop there; the top level joins them.

.include $ROOT/spice/wire_loads.spice

.subckt codra_core en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ on aen ckg below above at_floor at_ceiling fb fbin vref ibias vout vin vss

* POWER STAGE
xarray en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ on vlo vin vout vss codra_array

* ANALOG LOOP
xea fbin vreff vlo at_floor at_ceiling below above aen en3 en4 en8 en16 nbias pbias vfloor vin vss codra_ea
xbias ibias vref aen vreff nbias pbias vfloor vin vss codra_bias
xdiv vout fb fb_lo fb_hi aen vss codra_divider

* DIGITAL LOOP
xclk ckg ck vin vss codra_clkbuf
xbelow vreff fb_lo ck below vin vss codra_cmp
xabove fb_hi vreff ck above vin vss codra_cmp

* OUTPUT CAPACITOR
xcout0 vout vss cap_cmim w=70u l=70u ; 34 x 7.35 pF gives 250 pF
xcout1 vout vss cap_cmim w=70u l=70u
xcout2 vout vss cap_cmim w=70u l=70u
xcout3 vout vss cap_cmim w=70u l=70u
xcout4 vout vss cap_cmim w=70u l=70u
xcout5 vout vss cap_cmim w=70u l=70u
xcout6 vout vss cap_cmim w=70u l=70u
xcout7 vout vss cap_cmim w=70u l=70u
xcout8 vout vss cap_cmim w=70u l=70u
xcout9 vout vss cap_cmim w=70u l=70u
xcout10 vout vss cap_cmim w=70u l=70u
xcout11 vout vss cap_cmim w=70u l=70u
xcout12 vout vss cap_cmim w=70u l=70u
xcout13 vout vss cap_cmim w=70u l=70u
xcout14 vout vss cap_cmim w=70u l=70u
xcout15 vout vss cap_cmim w=70u l=70u
xcout16 vout vss cap_cmim w=70u l=70u
xcout17 vout vss cap_cmim w=70u l=70u
xcout18 vout vss cap_cmim w=70u l=70u
xcout19 vout vss cap_cmim w=70u l=70u
xcout20 vout vss cap_cmim w=70u l=70u
xcout21 vout vss cap_cmim w=70u l=70u
xcout22 vout vss cap_cmim w=70u l=70u
xcout23 vout vss cap_cmim w=70u l=70u
xcout24 vout vss cap_cmim w=70u l=70u
xcout25 vout vss cap_cmim w=70u l=70u
xcout26 vout vss cap_cmim w=70u l=70u
xcout27 vout vss cap_cmim w=70u l=70u
xcout28 vout vss cap_cmim w=70u l=70u
xcout29 vout vss cap_cmim w=70u l=70u
xcout30 vout vss cap_cmim w=70u l=70u
xcout31 vout vss cap_cmim w=70u l=70u
xcout32 vout vss cap_cmim w=70u l=70u
xcout33 vout vss cap_cmim w=70u l=70u

* WIRING
xwires en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ on aen ckg ck below above at_floor at_ceiling vlo fb fb_lo fb_hi vreff nbias pbias vfloor vss codra_wires
.ends codra_core
