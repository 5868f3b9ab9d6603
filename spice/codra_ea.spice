.subckt codra_ea fbin vreff vlo at_floor at_ceiling below above aen en3 en4 en8 en16 nbias pbias vfloor vin vss

* POWER-DOWN
xpd_ip aenb aen vin vin sg13_lv_pmos w=0.3u l=0.13u
xpd_in aenb aen vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd_vlo vlo aenb vss vss sg13_lv_nmos w=1u l=0.13u    ; W: empties the 30 pF within 50 ns

* INPUT PAIR
xin_tail tail nbias vss vss sg13_lv_nmos w=4u l=2u    ; W: 10 uA, a copy of the bias diode
xin_p dp fbin tail vss sg13_lv_nmos w=32u l=2u        ; W, L: 64 um2 for 0.7 mV pair offset at 1 sigma
xin_n dn vreff tail vss sg13_lv_nmos w=32u l=2u       ; same as xin_p
xld_p0 dp dp vin vin sg13_lv_pmos w=2u l=6u           ; eight units of xout_p, 0.55 V at 5 uA keeps the pair saturated at 1.14 V
xld_p1 dp dp vin vin sg13_lv_pmos w=2u l=6u
xld_p2 dp dp vin vin sg13_lv_pmos w=2u l=6u
xld_p3 dp dp vin vin sg13_lv_pmos w=2u l=6u
xld_p4 dp dp vin vin sg13_lv_pmos w=2u l=6u
xld_p5 dp dp vin vin sg13_lv_pmos w=2u l=6u
xld_p6 dp dp vin vin sg13_lv_pmos w=2u l=6u
xld_p7 dp dp vin vin sg13_lv_pmos w=2u l=6u
xld_n0 dn dn vin vin sg13_lv_pmos w=2u l=6u           ; same as xld_p
xld_n1 dn dn vin vin sg13_lv_pmos w=2u l=6u
xld_n2 dn dn vin vin sg13_lv_pmos w=2u l=6u
xld_n3 dn dn vin vin sg13_lv_pmos w=2u l=6u
xld_n4 dn dn vin vin sg13_lv_pmos w=2u l=6u
xld_n5 dn dn vin vin sg13_lv_pmos w=2u l=6u
xld_n6 dn dn vin vin sg13_lv_pmos w=2u l=6u
xld_n7 dn dn vin vin sg13_lv_pmos w=2u l=6u

* OUTPUT STAGE
* Both output devices run at an eighth of a pair branch, so the small-signal transconductance into VLO
* is about 12 uS. The VLO pole then sets a 60 kHz gain-bandwidth, which the output pole of the
* regulator at 0.5 mA needs for phase margin. The ratios are made of repeated units, because a narrow
* NMOS of this kit carries far less than its W/L share.
xout_p up dp vin vin sg13_lv_pmos w=2u l=6u           ; W, L: 12 um2, 0.4 mV of offset
xout_m0 nm dn vin vin sg13_lv_pmos w=2u l=6u          ; copy of xld_n
xout_m1 nm dn vin vin sg13_lv_pmos w=2u l=6u
xout_m2 nm dn vin vin sg13_lv_pmos w=2u l=6u
xout_m3 nm dn vin vin sg13_lv_pmos w=2u l=6u
xout_m4 nm dn vin vin sg13_lv_pmos w=2u l=6u
xout_m5 nm dn vin vin sg13_lv_pmos w=2u l=6u
xout_m6 nm dn vin vin sg13_lv_pmos w=2u l=6u
xout_m7 nm dn vin vin sg13_lv_pmos w=2u l=6u
xout_nd0 nd nm rail vss sg13_lv_nmos w=2u l=16u       ; W, L: 256 um2 in all keeps xout_n matched, pole near 6 MHz
xout_nd1 nd nm rail vss sg13_lv_nmos w=2u l=16u
xout_nd2 nd nm rail vss sg13_lv_nmos w=2u l=16u
xout_nd3 nd nm rail vss sg13_lv_nmos w=2u l=16u
xout_nd4 nd nm rail vss sg13_lv_nmos w=2u l=16u
xout_nd5 nd nm rail vss sg13_lv_nmos w=2u l=16u
xout_nd6 nd nm rail vss sg13_lv_nmos w=2u l=16u
xout_nd7 nd nm rail vss sg13_lv_nmos w=2u l=16u
xout_ndc0 nm vcas nd vss sg13_lv_nmos w=4u l=2u       ; gives xout_nd the drain voltage of xout_n
xout_ndc1 nm vcas nd vss sg13_lv_nmos w=4u l=2u
xout_ndc2 nm vcas nd vss sg13_lv_nmos w=4u l=2u
xout_ndc3 nm vcas nd vss sg13_lv_nmos w=4u l=2u
xout_ndc4 nm vcas nd vss sg13_lv_nmos w=4u l=2u
xout_ndc5 nm vcas nd vss sg13_lv_nmos w=4u l=2u
xout_ndc6 nm vcas nd vss sg13_lv_nmos w=4u l=2u
xout_ndc7 nm vcas nd vss sg13_lv_nmos w=4u l=2u
xout_n sn nm rail vss sg13_lv_nmos w=2u l=16u        ; one unit of xout_nd
xout_c vlo vcas sn vss sg13_lv_nmos w=4u l=2u         ; cascode, the NMOS alone gives only 10 MOhm at 0.6 uA
xcb_src vcas pbias vin vin sg13_lv_pmos w=0.5u l=2u   ; W: 0.5 uA
xcb_d vcas vcas rail vss sg13_lv_nmos w=0.5u l=8u     ; W, L: leaves about 0.2 V across xout_n

* CLAMPS
* The clamps are compliance limits in series with the output, so they draw no current from VLO while
* it is inside its range. The sink returns to a rail near 0.1 V and runs out of drain voltage there.
* The source passes through a copy of the NAND pull-down transistor, which stops at the same VLO as
* the drivers do.
xcl_rail rail vss vss rppd w=0.5u l=29u               ; L: 15 kOhm, 0.09 V at 6 uA and 0.16 V with the pair fully switched
xcl_pass up vin vlo vss sg13_lv_nmos w=1u l=0.13u     ; W, L: same as the driver pull-down

* SLEW BOOST
* While a comparator reports VOUT outside the window, a current about sixteen times that of the
* output stage carries VLO across its range in about 1 us. With 60 uA the loops hunted at 0.2 V. Each half is off, its gates pulled to the rails, while its
* flag or aen is low. The source half also stops once VLO nears the ceiling (cfb low).
* The current halves above codes 4, 8 and 16 (10, 5, 2.5 and 1.25 uA), so that one decision moves
* the array current by about as much at every code, through the damping resistor at once. The source
* half halves from code 4 already: with 10 uA there, four fast units at 5 mA (fast_hot) cycled by
* 82 mV. The sink half keeps 10 uA at code 4, where the wake-up's floor-timer climb needs it.

* enable gates, minimum size
xbo_up_pa raiseb above vin vin sg13_lv_pmos w=0.3u l=0.13u
xbo_up_pb raiseb aen vin vin sg13_lv_pmos w=0.3u l=0.13u
xbo_up_pc raiseb cfb vin vin sg13_lv_pmos w=0.3u l=0.13u
xbo_up_na raiseb above raisem1 vss sg13_lv_nmos w=0.45u l=0.13u
xbo_up_nb raisem1 aen raisem2 vss sg13_lv_nmos w=0.45u l=0.13u
xbo_up_nc raisem2 cfb vss vss sg13_lv_nmos w=0.45u l=0.13u
xbo_up_ip raise raiseb vin vin sg13_lv_pmos w=0.3u l=0.13u
xbo_up_in raise raiseb vss vss sg13_lv_nmos w=0.15u l=0.13u
xbo_dn_pa lowerb below vin vin sg13_lv_pmos w=0.3u l=0.13u
xbo_dn_pb lowerb aen vin vin sg13_lv_pmos w=0.3u l=0.13u
xbo_dn_na lowerb below lowerm vss sg13_lv_nmos w=0.3u l=0.13u
xbo_dn_nb lowerm aen vss vss sg13_lv_nmos w=0.3u l=0.13u
xbo_dn_ip lower lowerb vin vin sg13_lv_pmos w=0.3u l=0.13u
xbo_dn_in lower lowerb vss vss sg13_lv_nmos w=0.15u l=0.13u

* source into VLO through copies of the pull-down
* xcl_pass alone throttles the boost current from VLO near 0.5 V, so the boost has its own pass
* device of sixteen pull-down widths. It carries 16 uA at the flag threshold and fades out at the ceiling.
xbs_ref bsg nbias bss vss sg13_lv_nmos w=4u l=2u      ; W: 10 uA, same as xin_tail
xbs_en bss raise vss vss sg13_lv_nmos w=1u l=0.13u
xbs_off bsg raise vin vin sg13_lv_pmos w=0.3u l=0.13u
xbs_d bsg bsg vin vin sg13_lv_pmos w=2u l=1u
xbs_o0 bsd bsg vin vin sg13_lv_pmos w=0.25u l=1u      ; W: 1.25 uA, the part kept at every code
xbs_o1 bsd bsg bsl1 vin sg13_lv_pmos w=0.25u l=1u     ; W: 1.25 uA up to code 16
xbs_o2 bsd bsg bsl2 vin sg13_lv_pmos w=0.5u l=1u      ; W: 2.5 uA up to code 8
xbs_o3 bsd bsg bsl3 vin sg13_lv_pmos w=1u l=1u        ; W: 5 uA up to code 3
xbs_s1 bsl1 en16 vin vin sg13_lv_pmos w=0.5u l=0.13u
xbs_s2 bsl2 en8 vin vin sg13_lv_pmos w=0.5u l=0.13u
xbs_s3 bsl3 en3 vin vin sg13_lv_pmos w=1u l=0.13u
xbs_pass0 bsd vin vlo vss sg13_lv_nmos w=4u l=0.13u   ; four xbs_pass give sixteen times xcl_pass
xbs_pass1 bsd vin vlo vss sg13_lv_nmos w=4u l=0.13u
xbs_pass2 bsd vin vlo vss sg13_lv_nmos w=4u l=0.13u
xbs_pass3 bsd vin vlo vss sg13_lv_nmos w=4u l=0.13u

* sink from VLO, a buffer that settles on the floor rail
* The pair follows rail rather than vfloor, so that VLO stops on the floor of the linear path, where
* at_floor is asserted. xbk_mo sits on a switch, because alone it leaks 12 nA from VLO at rest
* (typical) and the stack leaks far less. xbk_dsw repeats the switch under xbk_md to keep the
* mirror ratio.
xbk_ref bkg nbias bks vss sg13_lv_nmos w=4u l=2u      ; W: 10 uA, same as xin_tail
xbk_en bks lower vss vss sg13_lv_nmos w=1u l=0.13u
xbk_off bkg lower vin vin sg13_lv_pmos w=0.3u l=0.13u
xbk_d bkg bkg vin vin sg13_lv_pmos w=2u l=1u
xbk_t0 bkt bkg vin vin sg13_lv_pmos w=0.25u l=1u      ; same legs as xbs_o, xbk_t3 up to code 4
xbk_t1 bkt bkg bkl1 vin sg13_lv_pmos w=0.25u l=1u
xbk_t2 bkt bkg bkl2 vin sg13_lv_pmos w=0.5u l=1u
xbk_t3 bkt bkg bkl3 vin sg13_lv_pmos w=1u l=1u
xbk_s1 bkl1 en16 vin vin sg13_lv_pmos w=0.5u l=0.13u
xbk_s2 bkl2 en8 vin vin sg13_lv_pmos w=0.5u l=0.13u
xbk_s3 bkl3 en4 vin vin sg13_lv_pmos w=1u l=0.13u
xbk_a vlo vlo bkt vin sg13_lv_pmos w=32u l=0.5u       ; W: weak inversion at 5 uA for a sharp stop
xbk_b bkm rail bkt vin sg13_lv_pmos w=32u l=0.5u      ; same as xbk_a
xbk_md bkm bkm bkds vss sg13_lv_nmos w=20u l=0.5u     ; W: saturated with 0.1 V across xbk_mo
xbk_dsw bkds lower vss vss sg13_lv_nmos w=4u l=0.13u  ; W: under 5 mV at 10 uA
xbk_mo vlo bkm bkn vss sg13_lv_nmos w=20u l=0.5u      ; same as xbk_md
xbk_sw bkn lower vss vss sg13_lv_nmos w=4u l=0.13u    ; same as xbk_dsw
xbk_moff bkm lowerb vss vss sg13_lv_nmos w=0.3u l=0.13u

* COMPENSATION
* The capacitors return to VIN, so the switch gates follow supply ripple above the amplifier's
* bandwidth and the switches see no gate drive from it.
* The boost is a relay into two integrators (the capacitors and Cout), and at light load it held the
* loops in a cycle of about 90 mV. The series resistor gives the boost a proportional part, which damps it.
xcc0 vcz vin cap_cmim w=70u l=70u                     ; 2 x 7.35 pF puts the crossover near 110 kHz at 5 mA, for 30 dB of rejection at 1 kHz
xcc1 vcz vin cap_cmim w=70u l=70u
xcz vlo vcz vss rppd w=1u l=30u                       ; L: 8.2 kOhm, zero near 1.3 MHz; 3.1 kOhm still cycled at fast_hot

* FLOOR FLAG
* The comparators sense VLO on a gate. A branch that takes more than half of its tail outruns the
* reference and flips the flag.
xff_tail fs pbias vin vin sg13_lv_pmos w=1u l=2u      ; W: 1 uA
xff_ref vss vfloor fs vin sg13_lv_pmos w=2u l=1u
xff_sense fm vlo fs vin sg13_lv_pmos w=2u l=1u        ; same as xff_ref
xff_md fm fm vss vss sg13_lv_nmos w=1u l=2u
xff_mo ff fm vss vss sg13_lv_nmos w=1u l=2u
xff_bias ff pbias vin vin sg13_lv_pmos w=0.5u l=2u    ; W: half the tail, so the flag turns at VLO = vfloor
xff_off ff aen vin vin sg13_lv_pmos w=0.3u l=0.13u
xff_ip at_floor ff vin vin sg13_lv_pmos w=0.3u l=1u   ; L: limits the crowbar current while ff sits near the threshold
xff_in at_floor ff vss vss sg13_lv_nmos w=0.3u l=1u   ; same as xff_ip

* CEILING FLAG
* at_ceiling marks the upper edge of the park band, where one unit carries about 0.37 of its current
* at the floor flag, so that PARK sheds units after the load falls. The reference lies 0.47 of the
* way from a copy of vfloor to the gate voltage of a switch-length replica carrying 1.0 to 1.9 uA,
* so it follows the switch threshold over the corners.

* band reference
* xpr_bot and xpr_src are a copy of vfloor whose own resistor is the lower leg of the divider.
xpr_src band pbias vin vin sg13_lv_pmos w=2u l=2u     ; W: 2 uA, same as xfl_src
xpr_bot band bandsw vss rppd w=0.5u l=320u            ; L: 165 kOhm, same as xfl_res
xpr_sw bandsw aen vss vss sg13_lv_nmos w=2u l=0.13u   ; W: opens the reference in power-down, under 1 mV of error
xpr_rep prep prep vin vin sg13_lv_pmos w=1u l=0.13u   ; L: same as the unit switch; W: sets the band edge near 0.37 of the floor current
xpr_top prep band vss rppd w=0.5u l=360u              ; L: 186 kOhm, puts band 0.47 of the way up

* band comparator
* The reference branch feeds the mirror, so pk falls and at_ceiling rises as VLO climbs past band.
xpk_tail ps pbias vin vin sg13_lv_pmos w=1u l=2u      ; W: 1 uA
xpk_sense vss vlo ps vin sg13_lv_pmos w=2u l=1u
xpk_ref pm band ps vin sg13_lv_pmos w=2u l=1u         ; same as xpk_sense
xpk_md pm pm vss vss sg13_lv_nmos w=1u l=2u
xpk_mo pk pm vss vss sg13_lv_nmos w=1u l=2u
xpk_bias pk pbias vin vin sg13_lv_pmos w=0.5u l=2u    ; W: half the tail, so the flag turns at VLO = band
xpk_off pk aen vin vin sg13_lv_pmos w=0.3u l=0.13u
xpk_ip at_ceiling pk vin vin sg13_lv_pmos w=0.3u l=1u ; L: limits the crowbar current near the threshold
xpk_in at_ceiling pk vss vss sg13_lv_nmos w=0.3u l=1u ; same as xpk_ip

* boost stop
* This comparator turns just under the ceiling and stops the source half of the boost (cfb low).
xcr_rep vin vin vceil vss sg13_lv_nmos w=1u l=0.13u   ; copy of the driver pull-down, gate at VIN
xcr_sink vceil nbias vss vss sg13_lv_nmos w=0.4u l=2u ; W: 1 uA, puts vceil just under the ceiling
xcf_tail cs nbias vss vss sg13_lv_nmos w=0.4u l=2u    ; W: 1 uA
xcf_ref vin vceil cs vss sg13_lv_nmos w=2u l=1u
xcf_sense cm vlo cs vss sg13_lv_nmos w=2u l=1u        ; same as xcf_ref
xcf_md cm cm vin vin sg13_lv_pmos w=1u l=2u
xcf_mo cf cm vin vin sg13_lv_pmos w=1u l=2u
xcf_bias cf nbias vss vss sg13_lv_nmos w=0.2u l=2u    ; W: half the tail
xcf_off cf aenb vss vss sg13_lv_nmos w=0.15u l=0.13u
xcf_ip cfb cf vin vin sg13_lv_pmos w=0.3u l=1u        ; L: limits the crowbar current near the threshold
xcf_in cfb cf vss vss sg13_lv_nmos w=0.3u l=1u        ; same as xcf_ip
.ends codra_ea
