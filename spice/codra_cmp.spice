.subckt codra_cmp inp inn clk out vin vss

* CLOCK DETECTOR
* The preamplifier runs only while the clock does, because the clock stops low in power-down and the
* comparator has no enable. A clock-high phase pulls run low at once, and a stopped clock lets it rise
* past the inverter threshold within a few microseconds, which turns the preamplifier off.
xdet_pd run clk vss vss sg13_lv_nmos w=0.3u l=0.13u   ; W: discharges run within one clock-high phase
xdet_pu run vss vin vin sg13_lv_pmos w=0.15u l=40u    ; L: 0.05 to 0.2 uA, so run drifts under 10 mV in a clock-low phase
xdet_c run vss cap_cmim w=10u l=10u                   ; W, L: 0.15 pF, and no gate leakage in power-down
xen_p en run vin vin sg13_lv_pmos w=0.3u l=0.13u
xen_n en run vss vss sg13_lv_nmos w=0.15u l=0.13u

* PREAMPLIFIER
* It isolates the divider taps from the latch, whose input charge would kick them by tens of millivolts.
xpre_inp casp inp tail vss sg13_lv_nmos w=8u l=5u      ; W, L: 40 um2 for 0.9 mV pair offset at 1 sigma
xpre_inn casn inn tail vss sg13_lv_nmos w=8u l=5u      ; same as xpre_inp
xpre_cp pren en casp vss sg13_lv_nmos w=0.3u l=3u      ; L: holds casp near 0.65 V so that the cascode stays saturated under the latch kick
xpre_cn prep en casn vss sg13_lv_nmos w=0.3u l=3u      ; same as xpre_cp
xpre_lp pren vss vin vin sg13_lv_pmos w=0.3u l=6.8u    ; L: triode load, 0.3 V drop at 1 uA, gain near 9
xpre_ln prep vss vin vin sg13_lv_pmos w=0.3u l=6.8u    ; same as xpre_lp
xpre_tail tail en vss vss sg13_lv_nmos w=0.15u l=9u   ; L: about 2 uA at typical with the inputs at 0.7 V

* STRONGARM LATCH
xsa_tail x clk vss vss sg13_lv_nmos w=2u l=0.13u       ; W: pulls x down in under 100 ps
xsa_inp dp prep x vss sg13_lv_nmos w=1u l=0.5u         ; W, L: 7.8 mV pair offset, divided by the preamplifier gain
xsa_inn dn pren x vss sg13_lv_nmos w=1u l=0.5u         ; same as xsa_inp
xsa_np sp sn dp vss sg13_lv_nmos w=1u l=0.2u
xsa_nn sn sp dn vss sg13_lv_nmos w=1u l=0.2u
xsa_pp sp sn vin vin sg13_lv_pmos w=0.6u l=0.2u
xsa_pn sn sp vin vin sg13_lv_pmos w=0.6u l=0.2u

* reset
xrs_sp sp clk vin vin sg13_lv_pmos w=0.3u l=0.13u
xrs_sn sn clk vin vin sg13_lv_pmos w=0.3u l=0.13u
xrs_dp dp clk vin vin sg13_lv_pmos w=0.3u l=0.13u
xrs_dn dn clk vin vin sg13_lv_pmos w=0.3u l=0.13u

* SR LATCH
* Inverters give both latch outputs the same load whatever the held state, because the gate
* capacitance of a NAND input depends on it and acts as hysteresis.
xbuf_pp setp sp vin vin sg13_lv_pmos w=0.3u l=0.13u
xbuf_pn setp sp vss vss sg13_lv_nmos w=0.15u l=0.13u
xbuf_np setn sn vin vin sg13_lv_pmos w=0.3u l=0.13u
xbuf_nn setn sn vss vss sg13_lv_nmos w=0.15u l=0.13u

xsr_qp1 qm setn vin vin sg13_lv_pmos w=0.6u l=0.13u
xsr_qp2 q qb qm vin sg13_lv_pmos w=0.6u l=0.13u
xsr_qn1 q setn vss vss sg13_lv_nmos w=0.15u l=0.13u
xsr_qn2 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u
xsr_bp1 bm setp vin vin sg13_lv_pmos w=0.6u l=0.13u
xsr_bp2 qb q bm vin sg13_lv_pmos w=0.6u l=0.13u
xsr_bn1 qb setp vss vss sg13_lv_nmos w=0.15u l=0.13u
xsr_bn2 qb q vss vss sg13_lv_nmos w=0.15u l=0.13u

* output
xout_p out qb vin vin sg13_lv_pmos w=1u l=0.13u       ; W: 18 fF bridge and wire
xout_n out qb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends codra_cmp
