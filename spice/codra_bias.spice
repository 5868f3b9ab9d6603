.subckt codra_bias ibias vref aen vreff nbias pbias vfloor vin vss

* POWER-DOWN
xpd_ip aenb aen vin vin sg13_lv_pmos w=0.3u l=0.13u
xpd_in aenb aen vss vss sg13_lv_nmos w=0.15u l=0.13u

* CURRENT MIRROR
* The diode keeps sinking IBIAS in power-down, because that current comes from the bench. A pass
* switch isolates nbias instead, so that every copy turns off.
xbi_diode ibias ibias vss vss sg13_lv_nmos w=4u l=2u  ; W, L: 10 uA near 0.39 V, matches the amplifier tails
xbi_pass nbias aen ibias vss sg13_lv_nmos w=1u l=0.13u
xbi_noff nbias aenb vss vss sg13_lv_nmos w=0.3u l=0.13u
xbi_pn pbias nbias vss vss sg13_lv_nmos w=0.8u l=2u   ; W: 2 uA
xbi_pd pbias pbias vin vin sg13_lv_pmos w=2u l=2u
xbi_poff pbias aen vin vin sg13_lv_pmos w=0.3u l=0.13u

* FLOOR
xfl_src vfloor pbias vin vin sg13_lv_pmos w=2u l=2u   ; W: 2 uA, same as xbi_pd
xfl_res vfloor vss vss rppd w=0.5u l=320u             ; L: 165 kOhm for 0.3 V, just above where the output cascode leaves saturation

* REFERENCE FILTER
xrf_res vref vreff vss rppd w=0.5u l=60u              ; L: 31 kOhm, about 75 ns with 2 pF, the amplifier gates and the 500 Ohm source
xrf_cap vreff vss cap_cmim w=36.5u l=36.5u
xrf_dis vreff aenb vss vss sg13_lv_nmos w=1u l=0.13u
.ends codra_bias
