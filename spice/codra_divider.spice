.subckt codra_divider vout fb fb_lo fb_hi aen vss
* string, counted from the switch
xr1 t1 t0 vss rppd w=1u l=4.59u ; W, L: 1.25 kOhm, and 4.6 um2 keeps the ratio mismatch under 0.05% at 1 sigma
xr2 t2 t1 vss rppd w=1u l=4.59u
xr3 t3 t2 vss rppd w=1u l=4.59u
xr4 t4 t3 vss rppd w=1u l=4.59u
xr5 t5 t4 vss rppd w=1u l=4.59u
xr6 t6 t5 vss rppd w=1u l=4.59u
xr7 t7 t6 vss rppd w=1u l=4.59u
xr8 t8 t7 vss rppd w=1u l=4.59u
xr9 t9 t8 vss rppd w=1u l=4.59u
xr10 t10 t9 vss rppd w=1u l=4.59u
xr11 t11 t10 vss rppd w=1u l=4.59u
xr12 t12 t11 vss rppd w=1u l=4.59u
xr13 t13 t12 vss rppd w=1u l=4.59u
xr14 t14 t13 vss rppd w=1u l=4.59u
xr15 t15 t14 vss rppd w=1u l=4.59u
xr16 t16 t15 vss rppd w=1u l=4.59u
xr17 t17 t16 vss rppd w=1u l=4.59u
xr18 t18 t17 vss rppd w=1u l=4.59u
xr19 t19 t18 vss rppd w=1u l=4.59u
xr20 t20 t19 vss rppd w=1u l=4.59u
xr21 t21 t20 vss rppd w=1u l=4.59u
xr22 t22 t21 vss rppd w=1u l=4.59u
xr23 t23 t22 vss rppd w=1u l=4.59u
xr24 t24 t23 vss rppd w=1u l=4.59u
xr25 t25 t24 vss rppd w=1u l=4.59u
xr26 t26 t25 vss rppd w=1u l=4.59u
xr27 t27 t26 vss rppd w=1u l=4.59u
xr28 t28 t27 vss rppd w=1u l=4.59u
xr29 t29 t28 vss rppd w=1u l=4.59u
xr30 t30 t29 vss rppd w=1u l=4.59u
xr31 t31 t30 vss rppd w=1u l=4.59u
xr32 t32 t31 vss rppd w=1u l=4.59u
xr33 t33 t32 vss rppd w=1u l=4.59u
xr34 t34 t33 vss rppd w=1u l=4.59u
xr35 t35 t34 vss rppd w=1u l=4.59u
xr36 t36 t35 vss rppd w=1u l=4.59u
xr37 t37 t36 vss rppd w=1u l=4.59u
xr38 t38 t37 vss rppd w=1u l=4.59u
xr39 t39 t38 vss rppd w=1u l=4.59u
xr40 t40 t39 vss rppd w=1u l=4.59u
xr41 t41 t40 vss rppd w=1u l=4.59u
xr42 t42 t41 vss rppd w=1u l=4.59u
xr43 t43 t42 vss rppd w=1u l=4.59u
xr44 t44 t43 vss rppd w=1u l=4.59u
xr45 t45 t44 vss rppd w=1u l=4.59u
xr46 t46 t45 vss rppd w=1u l=4.59u
xr47 t47 t46 vss rppd w=1u l=4.59u
xr48 t48 t47 vss rppd w=1u l=4.59u
xr49 t49 t48 vss rppd w=1u l=4.59u
xr50 t50 t49 vss rppd w=1u l=4.59u
xr51 t51 t50 vss rppd w=1u l=4.59u
xr52 t52 t51 vss rppd w=1u l=4.59u
xr53 t53 t52 vss rppd w=1u l=4.59u
xr54 t54 t53 vss rppd w=1u l=4.59u
xr55 fb_hi t54 vss rppd w=1u l=4.59u
xr56 fb fb_hi vss rppd w=1u l=4.59u
xr57 fb_lo fb vss rppd w=1u l=4.59u
xr58 t58 fb_lo vss rppd w=1u l=4.59u
xr59 t59 t58 vss rppd w=1u l=4.59u
xr60 t60 t59 vss rppd w=1u l=4.59u
xr61 t61 t60 vss rppd w=1u l=4.59u
xr62 t62 t61 vss rppd w=1u l=4.59u
xr63 t63 t62 vss rppd w=1u l=4.59u
xr64 t64 t63 vss rppd w=1u l=4.59u
xr65 t65 t64 vss rppd w=1u l=4.59u
xr66 t66 t65 vss rppd w=1u l=4.59u
xr67 t67 t66 vss rppd w=1u l=4.59u
xr68 t68 t67 vss rppd w=1u l=4.59u
xr69 t69 t68 vss rppd w=1u l=4.59u
xr70 t70 t69 vss rppd w=1u l=4.59u
xr71 t71 t70 vss rppd w=1u l=4.59u
xr72 t72 t71 vss rppd w=1u l=4.59u
xr73 t73 t72 vss rppd w=1u l=4.59u
xr74 t74 t73 vss rppd w=1u l=4.59u
xr75 t75 t74 vss rppd w=1u l=4.59u
xr76 t76 t75 vss rppd w=1u l=4.59u
xr77 t77 t76 vss rppd w=1u l=4.59u
xr78 t78 t77 vss rppd w=1u l=4.59u
xr79 t79 t78 vss rppd w=1u l=4.59u
xr80 vout t79 vss rppd w=1u l=4.59u

* power-down switch
xsw t0 aen vss vss sg13_lv_nmos w=4u l=0.13u ; W: under 200 Ohm at slow_cold, 0.09% ratio error

* minimum load
* The amplifier approaches its ceiling slowly, and one unit still carries 30 uA (typical) to 60 uA
* (fast_hot) with the tap 20 mV over VREFF. The bleeder and the string together must sink more than
* that, or one unit lifts VOUT out of the window at 0 mA.
xbleed vout bleed vss rppd w=0.5u l=22u ; L: about 12.5 kOhm, 80 uA at 1.0 V
xbleed_sw bleed aen vss vss sg13_lv_nmos w=2u l=0.13u ; W: its own switch, so the string's ratio does not see the bleeder current

* kickback and ratio at high frequency
xcfb_lo fb_lo vss cap_cmim w=14.1u l=14.1u ; 0.3 pF holds a comparator kick under 1 mV
xcfb fb vss cap_cmim w=14.1u l=14.1u      ; same as xcfb_lo
xcfb_hi fb_hi vss cap_cmim w=14.1u l=14.1u ; same as xcfb_lo
* The comparator and amplifier gates add to the 0.9 pF of tap capacitors. The gates do not follow
* the MIM corners, so the taps lead at slow_cold and lag at fast_hot by about 1.3% at 10 ns.
xcff vout fb cap_cmim w=50.8u l=50.8u      ; 3.87 pF: centres the tap error of the divider step bench between slow_cold (taps lead) and fast_hot (taps lag) with the two-stage comparators' gates
.ends codra_divider
