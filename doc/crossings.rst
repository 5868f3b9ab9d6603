Corner crossings
================

The three corners of the specification move supply, temperature and the passives together with the transistors: slow transistors at low supply and cold with slow passives, fast transistors at high supply and hot with fast passives. We ran the shortest bench of every block once at five crossings that these corners leave out. The runs use the nominal models (no mismatch, seed 1), VREF at 0.7 V and IBIAS at 10 uA. The array is simulated from its Magic extraction, as in sign-off, and the other blocks from their schematics with estimated wire loads. None of these runs is part of CI.

.. csv-table::
   :header: "crossing", "transistors", "VIN", "temperature", "rppd and cap_cmim"

   "slow_hot_low", "ss", "1.14 V", "85 C", "wcs"
   "fast_hot_low", "ff", "1.14 V", "85 C", "bcs"
   "fast_cold_high", "ff", "1.32 V", "-20 C", "bcs"
   "fast_rc_wcs", "ff", "1.20 V", "25 C", "wcs"
   "slow_rc_bcs", "ss", "1.20 V", "25 C", "bcs"

In the first three the passives stay with the transistors, as in the specification's corners. The last two set the passives against the transistors. CODRA has no HBT, so the kit's hbt corner reaches no device. It is set with the transistors (wcs with ss, bcs with ff), so that every active device of a run is at one corner.

Runs
----

``make crossings`` runs every block bench at every crossing from benches/crossings.toml, three runs at a time, each in its own folder under ``CROSSINGS_OUT`` (build/crossings by default). It writes the commit and any uncommitted change of spice/, benches/ and rtl/ to commit.txt, every printed figure to figures.txt, and fails at the end if any run failed. ``CROSSING_CORNERS`` and ``CROSSING_BENCHES`` narrow a rerun.

The figures below come from ``make crossings CROSSINGS_OUT=/work/runs/cross_final2`` on commit 962ae7f, with every block and bench as committed. The 30 runs finished, every one of them printed its figures, and they took 276 s of wall time beside a CI run on the other cores. The typical column is for comparison and comes from ``signoff sim signoff/codra.toml BENCH --corner typical`` on the same files (``--out /work/runs/cross_typical2_BENCH``). The comparator's typical run was made with ``--samples 0``, which leaves out the 20 mismatch samples of its offset row and keeps the nominal run.

Rerun after the comparator, divider, controller and pull-up changes
------------------------------------------------------------------

``make crossings CROSSING_JOBS=7`` on commit 6427711 reran all 30 runs with the two-stage comparator (three first-stage tails, 4/1 second pair), the divider of 3.87 pF, the controller with the hand-off repairs and the array's 0.64 um pull-ups. Every run finished and printed its figures, in 255 s of wall time and 1278 s of CPU. The sections after this one are from commit 962ae7f and are kept for the blocks' history.

.. csv-table::
   :header: "figure", "bears on", "slow_hot_low", "fast_hot_low", "fast_cold_high", "fast_rc_wcs", "slow_rc_bcs"

   "cmp resolve_ns", "1 mV within 4 ns", "0.994", "0.609", "0.414", "0.515", "0.839"
   "cmp latency_ns", "15 ns", "**17.75**", "**16.15**", "13.24", "**16.53**", "**15.89**"
   "cmp latency_bound_ns", "", "20.33", "18.63", "15.72", "19.14", "18.45"
   "cmp cmp_iq_ua", "plan's 20 uA each", "10.8", "13.9", "**21.9**", "16.9", "13.5"
   "cmp offset_mv", "3 mV at 3 sigma", "0.123", "0.000", "0.175", "0.192", "0.117"
   "cmp offset_above_mv", "3 mV at 3 sigma", "-0.106", "-0.013", "0.073", "-0.264", "-0.104"
   "cmp kickback_mv", "window edges", "0.149", "0.262", "0.487", "0.387", "0.196"
   "ea gain_db", "at least 50 dB", "**47.1**", "**46.9**", "52.2", "50.8", "52.6"
   "ea offset_mv", "4 mV", "-0.305", "-0.937", "-0.267", "-0.298", "-0.107"
   "ea slew_up_us", "plan's 0.3 us", "**0.656**", "**0.679**", "**0.774**", "**0.796**", "**0.628**"
   "ea slew_down_us", "plan's 0.3 us", "**0.666**", "**0.564**", "**0.640**", "**0.681**", "**0.648**"
   "ea iq_ua", "", "18.9", "20.7", "20.3", "20.6", "18.5"
   "bias vfloor_v", "", "0.314", "0.306", "0.301", "0.366", "0.245"
   "bias vreff_tau_ns", "", "85.2", "58.2", "57.1", "83.9", "57.8"
   "array_dc iout_ma", "at least 15 mA", "16.58", "27.30", "72.79", "41.06", "25.20"
   "array_dc leak_ua", "", "0.030", "1.678", "0.030", "0.182", "0.002"
   "divider ratio_error_pct", "", "0.077", "0.088", "0.062", "0.061", "0.077"
   "divider current_ua", "minimum load", "86.0", "104.4", "107.2", "87.5", "105.8"
   "ctrl_cosim step_ns", "one step every 3 cycles", "30.00", "30.00", "29.99", "30.00", "30.00"

The misses are in bold and on signoff/pending:

- The comparator latency exceeds 15 ns at four crossings (15.9 to 17.8 ns), as it does at slow_cold (16.0 ns in CI on commit f23135e).
- The comparator draws 21.9 uA at fast_cold_high, against the plan's 20 uA a comparator.
- The amplifier gives 47.1 and 46.9 dB at slow_hot_low and fast_hot_low (46.9 and 39.0 dB before the long pull-ups). At fast_hot_low the gate tunnelling of the enabled array loads VLO as at fast_hot, and at slow_hot_low the pair runs in triode at ss, 1.14 V and 85 C.
- The boost carries VLO across its range in 0.56 to 0.80 us against the plan's 0.3 us, as at every corner.

Comparator and clock buffer
---------------------------

The comparator has a two-stage preamplifier ahead of its StrongARM latch, and the bench drives it from the real divider taps and the VREF filter of the bias block. It resolves well inside 4 ns at every crossing, and both comparators have a systematic offset under 0.5 mV. The resolve test steps each input to 1 mV past the trip point that the ramp found. Its four test edges see 0.69 to 0.94 mV (``overdrive_mv`` is the largest and ``least_overdrive_mv`` the smallest), and the bench rejects an edge over 1.05 mV, so the resolve time is that of 1 mV or less. Each comparator draws 5.6 to 8.3 uA, except at fast_cold_high, where it takes 10.5 uA against its 10 uA (see Misses).

.. csv-table::
   :header: "figure", "bears on", "typical", "slow_hot_low", "fast_hot_low", "fast_cold_high", "fast_rc_wcs", "slow_rc_bcs"

   "resolve_ns", "1 mV within 4 ns", "0.655", "0.992", "0.624", "0.413", "0.534", "0.834"
   "overdrive_mv", "largest test overdrive, 1 mV", "0.910", "0.923", "0.924", "0.935", "0.911", "0.924"
   "least_overdrive_mv", "smallest test overdrive", "0.828", "0.810", "0.881", "0.797", "0.687", "0.882"
   "cmp_iq_ua", "at most 10 uA each", "7.54", "5.60", "7.12", "**10.5**", "8.30", "6.81"
   "offset_mv", "3 mV at 3 sigma", "0.153", "0.059", "0.026", "0.199", "0.452", "0.110"
   "offset_above_mv", "3 mV at 3 sigma", "0.121", "0.177", "0.007", "0.068", "0.021", "-0.114"
   "hysteresis_mv", "", "4.77", "5.03", "4.35", "4.39", "4.60", "4.48"
   "kickback_mv", "window edges", "0.057", "0.031", "0.084", "0.267", "0.210", "0.043"
   "kickback_vreff_mv", "", "0.075", "0.013", "0.114", "0.228", "0.180", "0.019"
   "clkbuf_iq_ua", "clock buffer 20 uA, quiescent", "5.92", "5.49", "5.72", "6.71", "6.06", "5.82"
   "iq_ua", "both and the buffer, 40 uA, quiescent", "21.0", "16.7", "20.0", "27.8", "22.7", "19.4"

The hysteresis figure is mostly the bench's own ramp, which crosses 16 mV in 240 ns. Each trip point is found about 36 ns late, which is 2.4 mV of ramp to either side. With the ramp twice as slow (``signoff sim signoff/codra.toml cmp --corner typical --samples 0 --at half=480n --at resolve=0``, into /work/runs/cross_hyst_slow) the typical figure falls from 4.77 to 2.30 mV, and the offsets stay under 0.07 mV, so the comparator itself holds almost no hysteresis.

The bench does not measure the current with the clock stopped, so the comparator's share of the 1 uA that the power-down budget gives the analog blocks is not checked at the crossings.

Amplifier
---------

The amplifier's bench loads VLO with all 32 units enabled and VOUT held at 1.0 V, which is the largest load that VLO sees. The offset is the input at which VLO sits at 0.45 V, so without mismatch it is the systematic part of the 4 mV budget. The flags are right at every crossing: both low at mid range, only at_floor at the floor, only at_ceiling at the ceiling, and each set again after its slew. Every figure equals that of the earlier record on commit 3b3090a, because the amplifier, the array and the measured part of the bench are unchanged. At typical the 20 mismatch samples of the offset row give a mean and 3 sigma of -2.15 to +2.20 mV.

.. csv-table::
   :header: "figure", "bears on", "typical", "slow_hot_low", "fast_hot_low", "fast_cold_high", "fast_rc_wcs", "slow_rc_bcs"

   "gain_db", "at least 50 dB", "52.7", "**46.9**", "**39.0**", "51.9", "**49.0**", "52.5"
   "offset_mv", "4 mV at 3 sigma", "-0.181", "-0.374", "**-8.96**", "-0.358", "-1.01", "-0.110"
   "iq_ua", "at most 150 uA", "19.4", "18.9", "21.0", "20.3", "20.7", "18.5"
   "gbw_hz", "", "148000", "79800", "127000", "199000", "140000", "157000"
   "floor_v", "floor about 0.2 V", "0.159", "0.176", "0.174", "0.147", "0.181", "0.139"
   "ceiling_v", "", "0.773", "0.665", "0.790", "0.928", "0.831", "0.714"
   "flags", "as listed above", "right", "right", "right", "right", "right", "right"
   "slew_up_us", "VLO across its range in 0.3 us", "**0.715**", "**0.655**", "**0.666**", "**0.774**", "**0.797**", "**0.628**"
   "slew_down_us", "VLO across its range in 0.3 us", "2.82 (see below)", "**0.665**", "**0.539**", "**0.639**", "**0.677**", "**0.648**"
   "boost_ua", "", "2.37 (see below)", "27.3", "30.9", "32.5", "30.9", "27.4"

At typical the falling slew and the boost current are not what they seem. at_ceiling rises at 1.84 us and stops the boost, and VLO then drops by 41 mV in 18 ns and is back above 0.74 V 4 ns later. The drop crosses the 90% level, long before the falling step at 4 us, and the bench times the falling slew from that crossing and averages the boost current over the wrong window. A run of the same bench with the schematic array, on commit ea3f7cf, gave 0.674 us falling and 29.1 uA of boost.

Bias
----

The bench ties the amplifier's ``below`` and ``above`` low, so the boost stays idle. The supply current, the filter's time constant and the power-down current meet their budgets everywhere. The floor reference is a PMOS mirror current into an rppd resistor, so it spreads most where the two are crossed, from 0.245 V (slow_rc_bcs) to 0.366 V (fast_rc_wcs).

.. csv-table::
   :header: "figure", "bears on", "typical", "slow_hot_low", "fast_hot_low", "fast_cold_high", "fast_rc_wcs", "slow_rc_bcs"

   "i_vin_ua", "at most 30 uA", "3.68", "3.45", "4.12", "4.10", "4.07", "3.33"
   "vreff_tau_ns", "at most 100 ns", "70.2", "85.2", "58.2", "57.1", "83.9", "57.8"
   "vfloor_v", "floor about 0.2 V", "0.301", "0.314", "0.306", "0.301", "0.366", "0.245"
   "pd_ua", "analog blocks 1 uA, power-down", "0.0024", "0.0069", "0.0753", "0.0054", "0.0112", "0.0001"
   "ibias_in_v", "", "0.387", "0.416", "0.334", "0.356", "0.347", "0.428"

Array
-----

The weakest case is slow_hot_low, the crossing that the design review pointed to, with 10% over the 15 mA row. The leakage with every unit off and VOUT at 0 V is highest at fast_hot_low, at a third of its 5 uA.

.. csv-table::
   :header: "figure", "bears on", "typical", "slow_hot_low", "fast_hot_low", "fast_cold_high", "fast_rc_wcs", "slow_rc_bcs"

   "iout_ma", "at least 15 mA (array_current row)", "31.7", "16.6", "27.3", "72.8", "41.1", "25.2"
   "leak_ua", "at most 5 uA, power-down", "0.019", "0.029", "1.67", "0.026", "0.179", "0.0014"

Divider
-------

The ratio error of the switch stays under half its budget. The edges are the VOUT error at which each tap crosses 0.7 V. The lower edge lies 0.6 to 0.9 mV outside the planned 17.5 mV, and the upper edge 0.7 to 1.0 mV inside the planned 18.2 mV, at every crossing as at typical. The current includes the minimum load (about 80 uA), which the divider now carries, so it exceeds the 10 uA line of the quiescent budget everywhere.

.. csv-table::
   :header: "figure", "bears on", "typical", "slow_hot_low", "fast_hot_low", "fast_cold_high", "fast_rc_wcs", "slow_rc_bcs"

   "ratio_error_pct", "at most 0.2%", "0.067", "0.077", "0.088", "0.062", "0.061", "0.077"
   "lo_edge_mv", "lower edge -17.5 mV", "-18.2", "-18.3", "-18.4", "-18.1", "-18.1", "-18.3"
   "hi_edge_mv", "upper edge +18.2 mV", "17.5", "17.3", "17.2", "17.5", "17.5", "17.3"
   "current_ua", "divider 10 uA, quiescent", "95.9", "86.0", "104", "107", "87.5", "106"

Controller
----------

The controller bench runs the RTL through d_cosim, so only its bridges see the corner. Every crossing gives the sequence of the typical run. The controller leaves ``below`` alone in PARK unless at_floor is also set, so the single ``below`` sample at 505 ns does not step the code, and ``code_exit`` stays at 9. The release reaches ``on`` 102 ns after PD falls, 2 ns of it waiting for the first falling edge, against the 0.1 us that the wake-up budget gives the synchroniser and BIAS.

.. csv-table::
   :header: "figure", "bears on", "typical", "slow_hot_low", "fast_hot_low", "fast_cold_high", "fast_rc_wcs", "slow_rc_bcs"

   "aen_delay_ns", "two-stage synchroniser", "22.3", "22.3", "22.3", "22.3", "22.3", "22.3"
   "on_delay_ns", "synchroniser and BIAS, 0.1 us", "102", "102", "102", "102", "102", "102"
   "step_ns", "one step in 3 cycles", "30.0", "30.0", "30.0", "30.0", "30.0", "30.0"
   "clk_to_en_ps", "", "331", "340", "340", "340", "331", "331"
   "code_track, parked_track", "9, 1", "9, 1", "9, 1", "9, 1", "9, 1", "9, 1", "9, 1"
   "code_exit, code_down, parked_down", "9, 7, 1", "9, 7, 1", "9, 7, 1", "9, 7, 1", "9, 7, 1", "9, 7, 1", "9, 7, 1"
   "code_pd, aen_pd", "0, 0", "0, 0", "0, 0", "0, 0", "0, 0", "0, 0", "0, 0"

Misses
------

Each miss was looked into with a short extra run. The amplifier's were made for the earlier record on commit 3b3090a and still apply, because the amplifier, the array and the gain and offset part of its bench have not changed. Their extra decks are copies of the project's benches kept outside the project, and each is described where it is used.

- **Comparator current at fast_cold_high, 10.5 uA.** Both preamplifier tails are long NMOS devices (L = 9 um) whose gates sit on ``en``, which is at VIN while the clock runs. Their current therefore follows the supply and the transistor corner, not IBIAS. The same bench at fast_cold_high with VIN at 1.2 V (``signoff sim benches/crossings.toml cmp --corner fast_cold_high --at vdd=1.2``, into /work/runs/cross_cmp_fch_1v2) gives 9.20 uA, and fast_rc_wcs (ff, 1.2 V, 25 C) gives 8.30 uA, so the high supply and the cold both take part. The two comparators and the buffer together stay at 27.8 uA, inside their 40 uA.
- **Amplifier gain at fast_hot_low, 39.0 dB, and offset, -8.96 mV.** With every unit enabled, the array drives 105 nA into VLO, nearly all of it through the 64 NAND pull-ups that are off (subthreshold at ff and 85 C). Its incremental conductance is 93 nS, about 11 MOhm across the output. The output stage must sink the current, which takes about 9 mV at its input (0.1 uA over its 12 uS). With the array's VLO pin moved to its own 0.45 V source, the same bench gives 51.4 dB and 0.33 mV. This is the mechanism already listed for fast_hot, which gives 38.0 dB and -9.60 mV (``signoff sim signoff/codra.toml ea --corner fast_hot``) with 123 nA and 118 nS from the array.
- **Amplifier gain at fast_rc_wcs, 49.0 dB.** The same load, smaller: 15 nA and 28 nS at ff and 25 C. On the schematic array about 11 nA of it flows through the pull-ups and 4 nA is gate tunnelling of the 32 switches (0.125 nA each). Without the array the bench gives 55.8 dB. At fast_cold_high the array costs 6 dB as well (58.0 to 51.9 dB, 22 nS, mostly gate tunnelling), so that crossing keeps only 1.9 dB of margin.
- **Amplifier gain at slow_hot_low, 46.9 dB.** This one is the amplifier's own. Without the array it still gives 47.7 dB. At ss and 85 C the input pair's threshold falls, so its common source sits at 0.474 V, 62 mV higher than at slow_cold, while the PMOS diode loads still take 0.58 V of the 1.14 V supply. The pair is left with 87 mV across it against a saturation voltage of 138 mV, so it runs in triode with four times the output conductance of typical (18.4 against 4.8 uS), and the first stage loses 3.4 dB. The same bench gives 51.2 dB at ss, 1.14 V and 25 C and 49.4 dB at ss, 1.20 V and 85 C (``signoff sim benches/crossings.toml ea --corner slow_hot_low`` with ``--at temp=25`` or ``--at vdd=1.2``), so both heat and low supply take part.
- **Amplifier slew, 0.54 to 0.80 us at every crossing.** The plan asks VLO to cross its range in 0.3 us, and typical takes 0.72 us rising as well. The boost was cut to 10 uA on purpose, because a larger one made the loops hunt. This is not a crossing effect, and the plan's figure is not met at any corner.

The array figures behind these causes come from a deck that enables all 32 units, holds VOUT at 1.0 V and VLO at 0.45 and 0.46 V, and reads the current into VLO. The bench enables every unit, which is the worst case, and in the loop the leakage scales with the code.

What every block meets at all five crossings: the comparator's resolve time and systematic offset, the comparators' and buffer's total current, the bias current and filter, the array current and leakage, the divider's ratio error, and the controller's sequence.
