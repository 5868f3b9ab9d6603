.subckt codra_unit en on vlo vin vout vss
* NAND2 driver, pull-down stack to VLO
xpu_en gate en vin vin sg13_lv_pmos w=0.5u l=0.64u ; L: 11 times less off-current into VLO than 0.13 um at fast_hot, contacts on every second switch column; W: 40 fF gate pulled to VIN in about 1 ns
xpu_on gate on vin vin sg13_lv_pmos w=0.5u l=0.64u ; W, L: same as xpu_en
xpd_on gate on mid vss sg13_lv_nmos w=1u l=0.13u   ; W: stack under 5 kOhm at VLO = 0.6 V, slow_cold
xpd_en mid en vlo vss sg13_lv_nmos w=1u l=0.13u    ; W: same as xpd_on

* switch
xsw vout gate vin vin sg13_lv_pmos w=16u l=0.13u ng=8 ; W: 0.53 mA at ss, 1.14 V, VLO = 0.2 V, so 32 units give 15 mA
.ends codra_unit

.subckt codra_array en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ on vlo vin vout vss
xu0 en0 on vlo vin vout vss codra_unit
xu1 en1 on vlo vin vout vss codra_unit
xu2 en2 on vlo vin vout vss codra_unit
xu3 en3 on vlo vin vout vss codra_unit
xu4 en4 on vlo vin vout vss codra_unit
xu5 en5 on vlo vin vout vss codra_unit
xu6 en6 on vlo vin vout vss codra_unit
xu7 en7 on vlo vin vout vss codra_unit
xu8 en8 on vlo vin vout vss codra_unit
xu9 en9 on vlo vin vout vss codra_unit
xu10 en10 on vlo vin vout vss codra_unit
xu11 en11 on vlo vin vout vss codra_unit
xu12 en12 on vlo vin vout vss codra_unit
xu13 en13 on vlo vin vout vss codra_unit
xu14 en14 on vlo vin vout vss codra_unit
xu15 en15 on vlo vin vout vss codra_unit
xu16 en16 on vlo vin vout vss codra_unit
xu17 en17 on vlo vin vout vss codra_unit
xu18 en18 on vlo vin vout vss codra_unit
xu19 en19 on vlo vin vout vss codra_unit
xu20 en20 on vlo vin vout vss codra_unit
xu21 en21 on vlo vin vout vss codra_unit
xu22 en22 on vlo vin vout vss codra_unit
xu23 en23 on vlo vin vout vss codra_unit
xu24 en24 on vlo vin vout vss codra_unit
xu25 en25 on vlo vin vout vss codra_unit
xu26 en26 on vlo vin vout vss codra_unit
xu27 en27 on vlo vin vout vss codra_unit
xu28 en28 on vlo vin vout vss codra_unit
xu29 en29 on vlo vin vout vss codra_unit
xu30 en30 on vlo vin vout vss codra_unit
xu31 en31 on vlo vin vout vss codra_unit
.ends codra_array
