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
* Two stages make the latch's own offset of about 15 mV small. The first stage's loads carry three
* times the first cut's current at a third of its resistance, so that its pole follows a falling tap
* within about 15 ns. With the first cut's 44 ns pole, each decision came 60 to 70 ns after VOUT left
* the window, and the slew boost held the loops in a relay cycle at 0.5 mA.
xpre_inp casp inp tail vss sg13_lv_nmos w=20u l=4u      ; W, L: 80 um2 for 0.62 mV at 1 sigma; 160 um2 on the taps cost 6 degrees of loop phase margin
xpre_inn casn inn tail vss sg13_lv_nmos w=20u l=4u      ; same as xpre_inp
xpre_cp o1n en casp vss sg13_lv_nmos w=0.5u l=1u        ; W, L: 0.19 V across the pair at slow_cold, 0.1 V across the cascode at fast_hot
xpre_cn o1p en casn vss sg13_lv_nmos w=0.5u l=1u        ; same as xpre_cp
xpre_lp o1n vin vss rppd w=0.5u l=153u                  ; L: 77 kOhm, 0.35 V at 4.5 uA
xpre_ln o1p vin vss rppd w=0.5u l=153u                  ; same as xpre_lp
xpre_tail tail en vss vss sg13_lv_nmos w=0.22u l=9u    ; W, L: about 3 uA each at typical with the inputs at 0.7 V
xpre_tail1 tail en vss vss sg13_lv_nmos w=0.22u l=9u
xpre_tail2 tail en vss vss sg13_lv_nmos w=0.22u l=9u

* second stage
* The first stage's loads are poly, because a 0.3 um PMOS load varies by 1.3% in width alone and
* moved the offset by 1.1 mV at 1 sigma. Here that error is divided by the first stage's gain.
xamp_p pren o1p tail2 vss sg13_lv_nmos w=4u l=1u        ; W, L: 4 um2, a quarter of the first cut's gate load on the first stage
xamp_n prep o1n tail2 vss sg13_lv_nmos w=4u l=1u        ; same as xamp_p
xamp_lp pren vss vin vin sg13_lv_pmos w=0.3u l=7u      ; L: triode load, two in parallel for twice the current, so the latch inputs sit near 0.85 V
xamp_lp1 pren vss vin vin sg13_lv_pmos w=0.3u l=7u
xamp_ln prep vss vin vin sg13_lv_pmos w=0.3u l=7u      ; same as xamp_lp
xamp_ln1 prep vss vin vin sg13_lv_pmos w=0.3u l=7u
xamp_tail tail2 en vss vss sg13_lv_nmos w=0.15u l=9u   ; L: about 2 uA each at typical
xamp_tail1 tail2 en vss vss sg13_lv_nmos w=0.15u l=9u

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
