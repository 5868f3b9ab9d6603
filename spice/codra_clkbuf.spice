.subckt codra_clkbuf ckg ck vin vss
xinv1_p ckb ckg vin vin sg13_lv_pmos w=0.6u l=0.13u   ; W: small load on the clock-gate cell
xinv1_n ckb ckg vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv2_p ck ckb vin vin sg13_lv_pmos w=2u l=0.13u      ; W: 40 fF of wire and comparator clock gates in about 100 ps
xinv2_n ck ckb vss vss sg13_lv_nmos w=1u l=0.13u
.ends codra_clkbuf
