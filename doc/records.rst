Recorded runs
=============

Runs made outside CI, with the command that made each figure, on 2026-12-22 and 2026-12-23. Runs up to commit 5c9c167 are on the schematic array with estimated wire loads, and later runs on the array's extraction.

Array current at the VLO floor
------------------------------

``signoff sim signoff/codra.toml array_dc --corner CORNER`` and ``make array-slow-hot``. Every unit enabled, VLO at 0.2 V, VOUT at 1.0 V. The limit is 15 mA.

.. list-table::
   :header-rows: 1

   * - corner
     - iout_ma
     - leak_ua (all off, VOUT at 0 V)
   * - typical (tt, 1.20 V, 25 C)
     - 31.74
     - 0.019
   * - slow_cold (ss, 1.14 V, -20 C)
     - 16.97
     - 0.0002
   * - ss, 1.14 V, 85 C (``make array-slow-hot``)
     - 16.58
     - 0.029
   * - fast_hot (ff, 1.32 V, 85 C)
     - 68.18
     - not read

One unit near the amplifier's ceiling
-------------------------------------

``signoff sim benches/records.toml unit_ceiling --corner CORNER --at vtest=V``. One unit enabled, VOUT held at 1.0 V, the amplifier's input held at ``vtest`` against VREFF (0.7 V), both decisions low. The amplifier approaches its ceiling slowly, so a unit still carries tens of microamps with VOUT 29 mV high (tap at 0.72 V). The minimum load in the divider (about 86 uA at typical, 78 to 95 uA over the corners, with the string's 10 uA) is sized from these figures.

.. list-table::
   :header-rows: 1

   * - corner
     - unit_ua at 0.72 V
     - vlo_v at 0.72 V
     - unit_ua at 0.75 V
     - ceiling flag at 0.75 V
   * - typical
     - 29.9
     - 0.728
     - 21.6
     - 1
   * - slow_cold
     - 14.8
     - 0.595
     - 10.3
     - 1
   * - fast_hot
     - 59.8
     - 0.924
     - 46.3
     - 0 (0.04 of VIN)

Load step with 3-sigma offsets
------------------------------

``make offsets`` copies the blocks to build/offsets, plants 3 mV in each comparator and 4 mV in the amplifier (each in the direction that deepens the undershoot) and runs the load step at typical. The run gave an undershoot of 61.9 mV and settled at 1.0028 V, against 52.7 mV and 1.0001 V without offsets (``signoff sim signoff/codra.toml load_step --corner typical``). Both miss the 50 mV limit, so the row stays on signoff/pending.

On commit 962ae7f (two-stage comparator, extracted array) the same load step with the offsets planted was started at slow_cold and fast_hot (``signoff sim build/offsets/offsets.toml load_step --corner CORNER`` after ``tclsh scripts/plant_offsets.tcl 3 4``). Neither run finished within the bench's 30 minutes, because eleven other ngspice runs, among them a CI run, shared the 8 cores, so both gave no figure. They are to be run again on a quiet machine.

On commit e71987b the offsets were planted once (``tclsh scripts/plant_offsets.tcl 3 4``) and the load step ran at the three corners (``signoff sim build/offsets/offsets.toml load_step --corner typical,slow_cold,fast_hot -j 3``, about 28 minutes of CPU a corner):

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - undershoot with 3-sigma offsets
     - 48.6 mV
     - 54.6 mV
     - 51.0 mV
   * - undershoot without offsets (CI on commit f23135e)
     - 57.8 mV
     - 53.3 mV
     - 50.6 mV
   * - VOUT settled after the step, with offsets
     - 0.9957 V
     - 1.0019 V
     - 0.9941 V

At typical the planted offsets reduce the undershoot, and at typical and fast_hot the amplifier settles VOUT 4 to 6 mV low. On the model the undershoot is worst with "below" deciding late and the amplifier regulating VOUT high (PARK up-step rule on the model), so the direction that the script plants in the amplifier is not the worst one. The worst direction has not been run on transistors.

Load steps down to 0.5 and 0 mA
-------------------------------

``make step-down`` wakes into 10 mA, steps the load to 0.5 mA at 5 us and to 0 mA at 10 us (100 ns edges) and runs to 16 us. We ran it at the three corners (``make step-down CORNER=...``), each in its own clone of commit 6b33115. The slow_cold and fast_hot runs had the step-down deck of commit 306bbc4, which shunts every node for the operating point, because without it the operating point failed at slow_cold; the typical run had the deck without the shunt and found its operating point.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - overshoot after 10 to 0.5 mA (highest VOUT from 5 to 10 us)
     - 186.9 mV
     - 130.1 mV
     - 302.1 mV
   * - error at 0.5 mA (mean VOUT from 9 to 10 us)
     - 12.2 mV
     - 0.7 mV
     - 13.2 mV
   * - VOUT at 0 mA (14 to 16 us)
     - 0.9986 to 1.0005 V
     - 0.9984 to 1.0032 V
     - 0.9943 to 1.0038 V
   * - peak-to-peak VOUT at 0 mA
     - 1.9 mV
     - 4.8 mV
     - 9.5 mV
   * - wall time, with seven other runs on the 8 cores
     - 99 min
     - 93 min
     - 92 min

At 0 mA VOUT now stays inside the comparator window at every corner, where on commit 48eb780 it swung between 0.803 and 1.182 V at typical. The overshoot after the 100 ns release from 10 to 0.5 mA is still large. The controller removes at most one unit every 3 cycles, so we expect Cout to take most of the 9.5 mA difference at first, but the deck writes no waveform, and neither that nor the path to the settled 0.5 mA plateau was read from these runs. The typical run came within 21 minutes of the bench's 120-minute time-out, which stays a guard.

Fixed code with a load kick
---------------------------

``signoff sim benches/records.toml kick --corner CORNER`` holds the code fixed with the comparators, the clock and the slew boost live, and kicks the load by 1 mA for 100 ns. It showed that the light-load cycle needs no controller; the runs of each damping attempt are in doc/failures.rst. With the 8.2 kOhm damping resistor, code 3 and 0.5 mA, VOUT over the last microsecond (2 to 3 us) spans 0.32 mV at typical and 5.8 mV at fast_hot (0.995 to 1.001 V, still settling), with no cycle. At fast_hot, code 7 and 10 mA with a 3 mA kick (``--at code=7 --at iload=0.01 --at kick=3e-3``) on commit 962ae7f, VOUT spans 3.3 mV (0.998 to 1.001 V), with no cycle. Copies of the bench with the first comparator cycled there (doc/failures.rst, relay cycle at fast_hot).

CPU time of a closed-loop microsecond
-------------------------------------

``make cpu`` runs the whole circuit for 1.1 us from the release at 5 mA, which holds the operating point, the start-up and about a microsecond of closed loop. It took 210 s of CPU at typical while eleven other ngspice runs shared the 8 cores, so the figure is an upper bound for one closed-loop microsecond.

Simulator settings for the closed-loop benches
----------------------------------------------

The closed-loop benches were run with other simulator settings to find what cuts their CPU without moving their figures. Every run is on commit 6b33115 at typical, with the scripts in study/ that were committed with this entry. ``study/make_variant.sh NAME OPTIONS [INIT] [TRAN]`` writes study/NAME.toml, a copy of signoff/codra.toml with other ``[spice]`` options (and ``init`` lines), and study/NAME.sp, the cpu bench (1.1 us from the release at 5 mA) with its VOUT waveform written out. ``study/run.sh NAME`` runs that bench under ``/usr/bin/time``, and ``python3 study/compare.py REFERENCE RUN`` compares two waveforms on the union of their time points. The reference is the project's own setting, ``reltol=1e-4 method=gear`` with ``tran 0.1n 1.1u 0 1n``.

Note that the circuit holds XSPICE devices (the bridges and d_cosim), so ngspice sets trtol to 1 for every run ("Reducing trtol to 1 for xspice 'A' devices" in each log) and an ``.option trtol`` has no effect. The control variable ``xtrtol`` overrides it, and reaches the run through ``init = ["set xtrtol=7"]`` in ``[spice]``. 7 is ngspice's own default for circuits without XSPICE devices.

Our runs, at most two at a time, shared the 8 cores with three to five other ngspice runs (load average 3 to 7). The same reference run took 457 s and 347 s of user CPU, so a CPU figure below is good to about 25%. The number of accepted time points does not depend on the load.

.. list-table::
   :header-rows: 1

   * - settings (changes from the reference)
     - user CPU (s)
     - time points
     - max abs(dV) over the run (mV)
     - max abs(dV) after 0.6 us (mV)
     - vout_end (V)
   * - reference
     - 457, repeated 347
     - 22290
     - 0
     - 0
     - 1.015999
   * - ``reltol=1e-3``
     - 234
     - 10836
     - 0.142
     - 0.063
     - 1.015983
   * - ``klu``
     - 345
     - 22279
     - 0.051
     - 0.012
     - 1.015999
   * - ``method=trap``
     - 304
     - 16845
     - 0.083
     - 0.021
     - 1.016000
   * - ``set xtrtol=7``
     - 230
     - 12119
     - 0.118
     - 0.051
     - 1.015987
   * - ``abstol=1e-10 vntol=1e-5``
     - 391
     - 22257
     - 0.100
     - 0.012
     - 1.015998
   * - ``tran 0.1n 1.1u 0 2n``
     - 461
     - 22211
     - 0.104
     - 0.005
     - 1.015999
   * - ``reltol=1e-3``, ``set xtrtol=7``
     - 105
     - 6154
     - 0.371
     - 0.206
     - 1.015942
   * - ``reltol=1e-3 klu``, ``set xtrtol=7``
     - 108
     - 6165
     - 0.358
     - 0.201
     - 1.015946

The largest differences sit in the wake-up between 0.23 and 0.33 us, where VOUT moves fastest. The 2 ns maximum step saves nothing, because the accepted time points (22211 against 22290) are set by the truncation error and the breakpoints, not by the step limit. With no maximum step ngspice takes the smaller of the print step and a fiftieth of the run, so our decks would be held to 0.1 ns; that setting was not run. KLU runs and agrees, but with it every rppd resistor (r3_cmc) prints a vmax warning during the operating point (178 lines, none with the default solver), and it saves nothing once the other two settings are in. The settings in ``[spice]`` reach every bench, and KLU breaks .noise.

The load step (``signoff sim study/NAME.toml load_step --corner typical``, timed by ``study/run_load_step.sh NAME``, 4 us) was run with ``reltol=1e-3`` alone, with the two fastest settings and with the reference. The clean-clone CI run of commit f23135e gave 57.84 mV with the reference settings.

.. list-table::
   :header-rows: 1

   * - settings
     - user CPU (s)
     - time points
     - undershoot_mv
     - settled_v
   * - reference
     - 1217
     - 83424
     - 57.835
     - 1.0017
   * - ``reltol=1e-3``
     - 783
     - 40368
     - 57.751
     - 1.0015
   * - ``reltol=1e-3``, ``set xtrtol=7``
     - 363
     - 22721
     - 57.821
     - 1.0014
   * - ``reltol=1e-3 klu``, ``set xtrtol=7``
     - 389
     - 22721
     - 57.821
     - 1.0014

The reference reproduces the CI figure. The undershoot moves by less than 0.1 mV, but the waveforms do not stay together. Near 960 ns in the wake-up VOUT touches the upper window edge (1.018 V), and the reference steps down one clock cycle earlier than the other three runs. After the load step the loop hunts between 2.9 and 3.6 us, and there the other runs lead the reference by one to two cycles, so VOUT differs by up to 64 mV at one instant. The extremes of the hunting agree within 2 mV (0.951 to 1.036 V on the reference, 0.953 to 1.037 V on the others), The two runs with ``xtrtol=7`` agree with each other within 1 uV. The run with ``reltol=1e-3`` alone differs from them by 10.6 mV near 1.19 us, where one more step lands a cycle apart, and by at most 0.4 mV elsewhere. A decision that falls this close to a clock edge can move with any change to the simulation, so a figure that counts events or depends on which cycle a step lands on (park_exits, ripple_mv, the undershoot near its trip point) can move by a cycle's worth with these settings.

We did not run the regulation bench, the other corners, or ``abstol`` and ``vntol`` apart. ``reltol=1e-3`` with ``xtrtol=7`` cuts the time points of both benches by a factor of 3.6 and their CPU by 3.3 to 4.4. Before it replaces the project's setting, the regulation bench should be run at the three corners with both settings, and the looser setting should be kept off the comparator, divider and noise benches, whose figures are a millivolt or less on short runs, so it belongs in the closed-loop decks or in a configuration of their own rather than in ``[spice]`` for every bench.

The regulation bench was then run at the three corners with reltol 1e-3 and xtrtol 5, the load-fall bench's settings, on the circuit of commit e5dbf46 (``signoff sim`` on commit 37fdcde, eight runs on the cores). Against the clean-clone CI run of commit d81e2d6, with the project's settings, it gave:

.. list-table::
   :header-rows: 1

   * - corner
     - error_mv, project's settings
     - error_mv, closed-loop settings
     - ripple_mv, project's, closed-loop
     - park_exits
     - CPU (s)
   * - typical
     - 1.136
     - 1.195
     - 1.05, 1.05
     - 0, 0
     - 2824
   * - slow_cold
     - 8.76
     - 8.66
     - 2.52, 2.51
     - 0, 0
     - 2985
   * - fast_hot
     - 60.9
     - 61.8
     - 0.19, 0.18
     - 0, 0
     - 2876

The load step at slow_cold gave 53.293 mV (53.29 in that CI run) in 957 s of CPU, and the wake-up at slow_cold 2.11 us instead of 2.47 us. That waveform was not read, so why the wake-up moved is not known. The closed-loop decks (regulation, load step, wake-up, quiescent, load fall) and the model bench's transistor step now take these settings from benches/closed_loop_settings.inc, and the block benches keep the project's.

On the same day the cpu bench with these settings (a study copy on commit 37fdcde) took 280 s of CPU for 6738 time points at typical with nine other runs on the cores, 2.4 times the CPU per time point of the table above, so this machine was slower. Variants of it with KLU, ``method=trap``, ``abstol=1e-10``, ``reltol=2e-3`` or ``xtrtol=6`` took 258 to 310 s, and ``chgtol=1e-13`` stopped on a timestep too small at 0.495 us, so none of them was taken.

Divider taps after a VOUT step
------------------------------

``signoff sim signoff/codra.toml divider_step --corner CORNER`` steps VOUT by 20 mV (0.99 to 1.01 V and back, 1 ns edges through 10 Ohm) with the divider loaded by both comparators, clocked through the clock gate and codra_clkbuf, and by the amplifier with its bias. Each tap is read at the step and one clock period later, and its change is compared with its resistive share (the tap over VOUT before the step). The figure is the worst of the three taps in both directions. The runs below are on the working tree on top of commit cb5a7c1. The feed-forward capacitor was swept on a copy of the divider with its side as a parameter, and the last column is the committed divider.

.. list-table::
   :header-rows: 1

   * - xcff side (capacitance)
     - typical
     - slow_cold
     - fast_hot
   * - 37.4 um (2.1 pF, before)
     - -15.4%
     - not run
     - not run
   * - 48 um
     - -0.79%
     - 0.41%
     - -1.92%
   * - 50 um
     - 1.60%
     - 2.66%
     - 0.39%
   * - 48.7 um (3.56 pF, committed)
     - 0.15%
     - 1.22%
     - -1.12%

The gates on the taps do not follow the MIM corners, so the error moves by about 2.3% between slow_cold and fast_hot for any one capacitor, and 48.7 um centres it. The committed run took 84 s of CPU for the three corners (about 28 s a corner).

With the two-stage comparator (three first-stage tails and the 4/1 second pair) the taps carry more gate load, and the committed 48.7 um gave -2.37%, -1.12% and -3.72% (typical, slow_cold, fast_hot; the same bench on commit f683567, and 3.72% in the clean-clone CI run of commit 347585f). The sweep was rerun on a copy of the divider on top of commit f683567:

.. list-table::
   :header-rows: 1

   * - xcff side (capacitance)
     - typical
     - slow_cold
     - fast_hot
   * - 48.7 um (3.56 pF, before)
     - -2.37%
     - -1.12%
     - -3.72%
   * - 52 um
     - 1.59%
     - 2.62%
     - 0.17%
   * - 56 um
     - 5.50%
     - 6.58%
     - 4.08%
   * - 50.8 um (3.87 pF, committed)
     - 0.37%
     - 1.33%
     - -1.33%

The three corners took 90 s of CPU for each capacitor.

Comparator latency
------------------

The nominal run of the comparator bench (``signoff sim signoff/codra.toml cmp --corner CORNER --samples 0``) measures the latency after the resolve run. VOUT ramps so that each comparator input moves at 0.6 mV/ns, starting 150 mV on the far side of its trip point, down over both trip points and then up again after a jump. The latency is the time from the input passing 2 mV beyond the trip point found by the bench's own ramp to the output crossing half the supply, for both comparators rising and falling, at four ramp phases a quarter period apart. The worst of these is ``latency_ns``, the row's figure. The latency of one test falls by the phase step from phase to phase and jumps by one period where the crossing just misses an edge, so the coarse sweep can read up to 2.5 ns low. ``latency_bound_ns`` (each test's quickest decision plus one period, worst test) covers the phases between.

Attempts on copies of the comparator, each with the divider of 3.56 pF, on the working tree on top of commit cb5a7c1. The bench in the first three rows gave only ``latency_ns``; the bound is worked out from the printed latencies of each test.

.. list-table::
   :header-rows: 1

   * - comparator
     - latency_ns (typical / slow_cold / fast_hot)
     - bound
     - current of one comparator
     - offset row at fast_hot (20 samples)
   * - committed (first stage 3 uA into 230 kOhm, second stage 8/2 pair)
     - 50.4 / 53.7 / 50.0
     - 52.9 / 56.6 / 52.4
     - 7.6 / 6.8 / 9.1 uA
     - -2.94 to 2.09 mV (CI on commit 673e278)
   * - 1: first-stage tail three times (about 9 uA) into 77 kOhm, second-stage tail and loads doubled
     - 25.0 / 24.7 / not run
     - not worked out
     - 15.5 / 14.1 uA
     - not run
   * - 2: as 1, second-stage pair 4/1 instead of 8/2
     - 15.7 / 16.7 / not run
     - not worked out
     - 15.4 / 14.0 uA
     - not run
   * - 3: as 2, one second-stage load of 0.3/3.5 per side instead of two of 0.3/7
     - 13.2 / 14.3 / 12.5
     - 15.8 / 16.8 / 15.1
     - 15.4 / 13.9 / 17.4 uA
     - -4.11 to 3.45 mV, missed

The committed comparator's figures come from ``signoff sim signoff/codra.toml cmp --corner typical,slow_cold,fast_hot --samples 0``, which took 652 s of CPU for the three nominal runs. Its resolve figures are unchanged (0.65, 0.91 and 0.49 ns). Attempt 3 meets the 4 ns resolve row (0.68, 0.95 and 0.50 ns). Its own nominal runs took 511 s of CPU for typical and slow_cold together, and the whole bench at fast_hot (20 offset samples and the nominal run) 1353 s. The latency runs add about 180 s of CPU to each corner's nominal run, and the offset samples do not run them.

Real-number model
-----------------

model/codra_model.sv is the real-number model of both loops around the controller RTL, with its parameters from the model bench's block simulations at each corner (model/model_bench.tcl). The runs below are on the working tree on top of commit cb5a7c1, with the block simulations run through the model bench's own scripts (``MODEL_BENCH_ONLY=blocks``) and the transistor load steps through the same script (``MODEL_BENCH_ONLY=transistor``). The transistor run wakes into 1 mA, steps the load from 1 to 5 mA over 1 us from 2.2 us and stops at 3.3 us.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - transistors at 1 mA, 1.7 to 2.2 us
     - cycle, 0.931 to 1.071 V, code 4
     - parked, 1.003 to 1.010 V
     - cycle, 0.872 to 1.132 V, code 3
   * - model at 1 mA, 1.2 to 2.2 us (typical parameters)
     - cycle, 0.930 to 1.072 V, code 5
     - not run
     - not run
   * - CPU of the transistor run
     - 1262 s
     - 1330 s
     - 1274 s
   * - CPU of the block simulations
     - 148 s
     - stopped in the array sweep
     - 153 s

The bench refuses the comparison at typical and fast_hot, because the transistors already cycle before the step (doc/failures.rst, model agreement refused). The model shows the same relay cycle at typical with the same amplitude within 1 mV, one code higher, and with "below" onsets every 148 ns against 172 ns. With the damping resistor removed from the typical parameters, the model at code 3 and 0.5 mA with a 1 mA kick of 100 ns cycles between 0.888 and 1.102 V, where the transistors cycled between 0.904 and 1.088 V (Hunting at light load). With the resistor it settles within 2 mV. The model's wake-up at 5 mA and typical is inside 2% 1.02 us after the release.

``make test-model`` runs a 7 us profile (wake-up into 0.5 mA, 1 to 5 mA, back to 0.5 mA, 40 mV of 100 MHz ripple) in Icarus and in Verilator and found no difference in VOUT at any of the 7001 trace points. It takes about 6 s of CPU in Icarus and 10 s to build the Verilator image.

``make model-profile`` runs the 1 ms random profile (seed 20261223, 0.5 to 10 mA, 1 us edges, 5 to 40 us plateaus, 40 mV of 100 MHz ripple on VIN) in Verilator, about 22 s a corner. The worst error is taken from 2 us after each edge, and the limit cycle is the largest peak-to-peak VOUT on one plateau.

.. list-table::
   :header-rows: 1

   * - corner
     - worst error
     - limit cycle
   * - typical
     - 152.4 mV (at 861 us)
     - 282.9 mV peak-to-peak (plateau from 852.8 us)
   * - fast_hot
     - 180.4 mV (at 420 us)
     - 324.2 mV peak-to-peak (plateau from 206.7 us)
   * - slow_cold
     - not run (the block simulations stopped)
     - not run

Both recorded corners fail the 15 mV regulation limit on the model: the light-load relay cycle of the transistors at 1 mA appears on the model's lighter plateaus too.

The same profile on the current model (with the current above the array sweep) and the parameters of the model bench on commit f683567 at the three corners (``tclsh model/profile.tcl build/model RUNS`` with RUNS the run folder of ``signoff sim signoff/codra.toml model --corner typical,slow_cold,fast_hot``), about 20 s a corner:

.. list-table::
   :header-rows: 1

   * - rule
     - corner
     - worst error
     - limit cycle
   * - as built
     - typical
     - 91.1 mV (at 855.2 us)
     - 180.9 mV peak-to-peak (2.5 mA plateau from 852.8 us)
   * - as built
     - slow_cold
     - 100.8 mV (at 859.3 us)
     - 171.1 mV peak-to-peak (2.5 mA plateau from 852.8 us)
   * - as built
     - fast_hot
     - 102.1 mV (at 212.3 us)
     - 176.0 mV peak-to-peak (plateau from 385.7 us)
   * - fast help 150 uA, boost 2.5 uA
     - typical
     - 12.6 mV (at 110.2 us)
     - 19.2 mV peak-to-peak (plateau from 108.2 us)
   * - fast help 150 uA, boost 2.5 uA
     - slow_cold
     - 18.8 mV (at 110.2 us)
     - 21.8 mV peak-to-peak (plateau from 108.2 us)
   * - fast help 150 uA, boost 2.5 uA
     - fast_hot
     - 93.2 mV (at 347.3 us)
     - 159.3 mV peak-to-peak (7.5 mA plateau from 344.8 us, reached from 2.0 mA)

The fast-help rows use the controller variant of the rule runs above (PARK up-step on the first "below"), which is not in rtl/, with ``fast_ua = 150`` and ``boost_scale = 0.25`` as overrides. With that rule the profile still cycles at fast_hot on a 7.5 mA plateau, a load that the rule cases did not visit, so the choice is not final.

PARK up-step rule on the 1 ms profile
-------------------------------------

The 1 ms profile of the model (seed 20261223, 40 mV of 100 MHz ripple on VIN) was run with the fast help in a copy of model/profile.tcl that passes an override file to the model and takes the image as an argument. Each corner took about 19 s of CPU. The controller variants are copies of rtl/codra_ctrl.sv outside the repository, built with the Verilator command of model/model.mk. rtl/codra_ctrl.sv keeps the rule as built.

With the fast help of 150 uA, the boost at 2.5 uA and the PARK up-step on the first "below", the code climbs to 32 at fast_hot and stays there. It first reaches 32 on the 4.9 to 9.6 mA edge at 108 us and is 32 on every later plateau above 1.5 mA. The rule adds a unit on every first "below", and a 1 us load edge gives several of them. A unit comes off only with at_ceiling, and at fast_hot the ceiling flag (0.945 V) sits where a unit still carries 47 uA, so 32 units hold any load above 1.5 mA without the flag. At 1.1 mA the code parks at 28 with VLO at 0.941 V.

On the 7.5 mA plateau reached from 2.0 mA at 344.8 us, VLO has to fall to 0.78 V, where the 32 units have a gm of 62 mA/V. The boost's first step through the damping resistor (2.5 uA x 7.07 kOhm = 17.7 mV) then moves the array current by 1.1 mA, seven times the fast help. Held for the comparator latency of about 20 ns, that moves VOUT by about 95 mV on 230 pF, more than twice the window. Every decision therefore carries VOUT across the window. VOUT cycles between 0.934 and 1.093 V with a period of about 70 ns, and VLO between 0.755 and 0.810 V. The code is full, so no up-step can end the cycle, and no down-step is taken because VLO stays far below the ceiling flag.

At typical and slow_cold, and at fast_hot once the cycle is gone, the worst error sits on the heavy plateaus and comes from the supply ripple. At 9.6 mA and slow_cold the 32 units run in triode with 0.14 V across them (gds 41 mA/V, gm 53 mA/V), and VLO follows only about a quarter of the ripple at 100 MHz (estimated from the model's parameters), because the damping resistor works against VLO's own capacitance. On these estimates about 1.6 mA of ripple current (amplitude) goes into Cout, and the run shows 19.6 mV peak to peak at VOUT. The divider's ratio at slow_cold (0.7040) puts the set point 5.7 mV low, and the amplifier's finite gain and the ripple move the mean by a further 0.9 mV, so VOUT spans -16.6 to +3.0 mV. Without the ripple the same run gives 9.2 mV. At fast_hot the code of 32 holds VLO near 0.76 V at 9.6 mA, and the ripple there is 19.5 mV peak to peak. With 16 units it is 14.1 mV.

Settings tried on the profile, with worst error in mV (the limit cycle in parentheses where there is one). Variant (d) is the rule of the fast-help runs. (c) is (d) with no up-step on "below" while at_ceiling is set. (s) is (d) with a down-step after "above" for N decisions in PARK, and (h) holds off the up-step on "below" for N cycles after any step unless at_floor is set.

.. list-table::
   :header-rows: 1

   * - rule
     - help (uA)
     - boost (uA)
     - damping
     - typical
     - slow_cold
     - fast_hot
   * - (d)
     - 150
     - 2.5
     - x1
     - 12.6
     - 18.8
     - 93.2 (159 at 7.5 mA)
   * - (d)
     - 150
     - 2.5
     - x0.5
     - not run
     - 17.8
     - 20.7
   * - (d)
     - 150
     - 2.5
     - x0.75
     - 12.3
     - 18.4
     - 20.6
   * - (d)
     - 150
     - 2.5
     - x0.875
     - not run
     - not run
     - 20.4
   * - (d)
     - 200
     - 2.5
     - x0.75
     - not run
     - not run
     - 21.5
   * - (d)
     - 150
     - 3.3
     - x0.75
     - not run
     - not run
     - 75.2 (cycle at 9.5 mA)
   * - (c)
     - 150
     - 2.5
     - x0.75
     - 12.3
     - 18.4
     - 19.1
   * - (c)
     - 150
     - 2.5
     - x0.875
     - 12.5
     - 18.6
     - 17.0
   * - (c)
     - 175
     - 2.5
     - x0.875
     - 12.5
     - 18.7
     - 17.0
   * - (s), N = 4
     - 150
     - 2.5
     - x1
     - not run
     - not run
     - 17.0
   * - (s), N = 1 and 2
     - 150
     - 2.5
     - x1
     - not run
     - not run
     - 138.6 to 141.4 (hunts)
   * - (s) N = 4 with (h), N = 8 to 32
     - 150
     - 2.5
     - x1
     - not run
     - not run
     - 192.3 to 216.8 (hunts at low codes)

The damping resistor at 0.75 or 0.875 of its value ends the cycle at 7.5 mA. At 0.75 and with (d), a release from 3.7 to 0.5 mA takes 2.7 us to bring the code down from 32 to 15. Each up-step there pushes VLO over the ceiling flag through its enable charge (about 30 mV at code 16), so the next down-step follows. After the last one VOUT waits near the window edge (19 mV low for 300 ns), where no decision is taken and only the linear path moves VLO. Rule (c) removes that walk at 0.875. Variant (s) with N = 4 ends the cycle but leaves the code at 32 on the heavy plateaus, and it hunts in the rule cases (a 126 mV cycle at 1 mA at typical, wake-up in 4.9 us at fast_hot). With N = 1 or 2, or with (h), the code stays low but hunts at light load, where a unit carries 1 to 2 mA. A lower ceiling flag (0.80 and 0.72 V at fast_hot) hunts at light load as well (69 to 75 mV).

Rule cases of model/rules.tcl with (c), 175 uA, 2.5 uA and damping x0.875, in mV unless noted, nominal with the worst over the offset signs in parentheses:

.. list-table::
   :header-rows: 1

   * - corner
     - undershoot
     - cycle at 10 mA
     - cycle at 0.5 mA
     - 0 mA peak to peak
     - wake-up (us)
     - error after the pulse
   * - typical
     - 35.0 (46.8)
     - 0.2 (0.4)
     - 1.5 (1.9)
     - 5.4 (32.2)
     - 0.30 (1.12)
     - 13.7 (19.4)
   * - slow_cold
     - 35.1 (44.8)
     - 0.1 (0.2)
     - 0.6 (0.8)
     - 7.2 (20.2)
     - 0.58 (0.60)
     - 9.4 (16.5)
   * - fast_hot
     - 39.1 (48.7)
     - 0.1 (0.1)
     - 2.0 (3.6)
     - 3.7 (38.2)
     - 1.02 (1.21)
     - 12.9 (17.6)

In the kick cases (``RULES_WINDOW=1``) no case cycles and no decision is taken on the quiet plateaus. The error before the pulses is at most 8.7, 13.2 and 9.7 mV and after them at most 10.0, 13.0 and 9.2 mV (typical, slow_cold, fast_hot). The undershoot at fast_hot does not follow the settings smoothly. With damping x0.875 it is 51.4 mV with offsets at 150 uA, 48.7 at 175 uA and 51.5 at 200 uA, and with damping x0.8 and 150 uA it is 51.9 mV.

No setting met the 15 mV limit on the profile at slow_cold and fast_hot. The limit that binds is the regulation error on the heavy plateaus with 40 mV of 100 MHz ripple, which the loop's rules and counts do not reach at slow_cold. There, 9.6 mA needs 24 to 32 units near the floor, and the array's conductance in triode alone passes about half of the ripple current. The accuracy budget allows 2.5 mV for ripple. A remedy lies in VLO following VIN at 100 MHz, in the divider's ratio at slow_cold, or in Cout, and each is a block change to be tried on the model first. The 100 MHz response of VLO and the array is a lumped estimate on the model, with no gate-drain coupling of the switches, and must be confirmed on transistors. The model has no reverse switch current above VIN, so the release overshoots (VOUT up to 1.23 V at fast_hot on the profile) and the recovery after them are not reliable.

Model agreement at the three corners
------------------------------------

``signoff sim signoff/codra.toml model --corner typical,slow_cold,fast_hot -j 3`` on commit f683567 (divider of 3.56 pF, tap deck with the 1 TOhm shunt) ran the block simulations, the model's 1 to 5 mA step and the transistors' step at each corner. The transistors sat parked before the step at every corner, so no comparison was refused. The three corners took about 40 minutes of wall time together with five other runs sharing the 8 cores. The clean-clone CI run of commit f683567 found model_agreement met at every corner as well.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - undershoot, model
     - 55.2 mV
     - 51.2 mV
     - 50.2 mV
   * - undershoot, transistors
     - 58.6 mV
     - 52.2 mV
     - 52.2 mV
   * - undershoot_error_pct (at most 20)
     - 5.84
     - 1.90
     - 3.82
   * - first "below", model / transistors
     - 75.5 / 75.8 ns
     - 85.7 / 86.1 ns
     - 65.4 / 65.6 ns
   * - first step, model / transistors
     - 360.0 / 400.6 ns
     - 200.0 / 240.6 ns
     - 610.0 / 700.5 ns
   * - code and VLO before the step
     - 3, 477.6 mV
     - 4, 350.6 mV
     - 2, 656.3 mV

The model takes its first step one to nine clock cycles before the transistors, so it reads the undershoot 1 to 3.4 mV low.

In the clean-clone CI run of commit f23135e (3.87 pF divider, 0.64 um pull-ups) the row read 5.19, 1.39 and 15.8% (model 54.5, 51.5 and 48.4 mV against 57.5, 52.3 and 57.5 mV on the transistors). At fast_hot the transistors' undershoot rose by 5.3 mV from the run above and the model's fell by 1.8 mV, which leaves the row 4.2 points under its 20%. The first steps came at 610.0 and 700.5 ns (model, transistors), the same as on commit f683567, so the difference lies after the first step. The waveforms of that run were not read.

Planted circuit fault
---------------------

tests/cases/fault_array_switch_narrow.patch draws every unit's switch 1.5 um a finger instead of 2 um in layout/codra_array.tcl. On a copy with the patch on top of commit 0ed2932 (divider of 3.87 pF):

- ``signoff sim signoff/codra.toml array_dc --corner typical,slow_cold,fast_hot`` gave 12.79 mA at slow_cold against the 15 mA of the array_current row (17.0 mA without the patch), and 51.6 mA at fast_hot.
- ``signoff sim signoff/codra.toml model --corner typical`` took the model's unit-current table from the narrower array (2059 uA instead of 2726 uA at VLO = 0 and VOUT = 0.6 V). The model's undershoot of the 1 to 5 mA step was 48.0 mV and the transistors' 47.4 mV (1.25% apart), with the step starting from code 4 instead of 3. The run without the patch (55.2 and 58.6 mV, Model agreement at the three corners) was on commit f683567 with the 3.56 pF divider, so the two differ in the divider too.

The fault is listed in signoff/codra.toml and is expected to fail array_current.

Clean-clone CI run of commit 347585f (partial)
----------------------------------------------

``.ci/run`` on a clean clone with an empty HOME started at 18:22 on 2026-12-23. The array's configuration passed (SIGNOFF PASS). These figures were read from the run folders at 19:30, while the regulation, quiescent, comparator and model runs were still going, so they have no verdict:

.. list-table::
   :header-rows: 1

   * - row
     - typical
     - slow_cold
     - fast_hot
   * - undershoot (mV)
     - 59.3
     - 53.1
     - 50.07
   * - wakeup (us)
     - 1.58
     - 2.47
     - 1.36
   * - pd_current (uA)
     - 1.25
     - 1.10
     - 5.72
   * - accuracy, 20 samples (mV)
     - 0.50 to 3.74
     - 0.24 to 4.03
     - 2.27 to 7.12
   * - phase margin, 0.5 and 10 mA (deg)
     - 85.0 and 92.5
     - 88.6 and 93.9
     - 53.7 and 92.0
   * - psrr_1k (dB)
     - 29.1
     - 26.5
     - 26.6

The quiescent run at typical gave 168.2 uA (239.4 uA on commit 673e278) with VOUT within 21.7 mV of 1.0 V at 0 mA. The controller bench gave 0 failures and 0 unknown outputs after reset, and the flow gave 0.296 ns of setup slack, 0.068 ns of hold slack, no violation and 767 uW. The model bench stopped at slow_cold in its tap-step block simulation (design failures, Model bench's tap deck at slow_cold).

PARK up-step rule on the model
------------------------------

The PARK up-step was chosen on the real-number model with ``model/rules.tcl`` (``make model-rules``), which runs five cases at each corner from a release at 100 ns, nominal and with every sign of 3 mV in each comparator and 4 mV in the amplifier:

- the 1 to 5 mA step in 1 us from 5 us, with the undershoot taken from the mean VOUT of the 0.5 us before it and the error from 3 to 5 us after the ramp;
- the 0.5 to 5 mA step in 100 ns (dip);
- 10 mA, 0.5 mA from 10 us and 0 mA from 15 us (100 ns edges), with the cycle and error at 10 mA over 8 to 10 us, at 0.5 mA over 13 to 15 us, and the peak-to-peak VOUT at 0 mA over 19 to 21 us;
- the wake-up into 5 mA, to the last time outside 2% of 1.0 V;
- a 1 mA pulse of 100 ns at 0.5 mA, with the error from 1 to 3 us after it.

``RULES_WINDOW=1`` runs the kick cases instead: 0.5, 1, 5 and 10 mA, each reached through a 100 ns edge from a lighter and a heavier load (12 mA, above the range, for 10 mA), then pulsed by 1 mA up and down for 100 ns. The parameters are those of the model bench's block simulations on commit b23968a at the three corners. The committed tests/cases/model_params_typical.txt then predated the comparator of commit 347585f (preamplifier poles of 15.3 ns against 4.7 ns), so its runs were listed apart and did not decide. It has since been regenerated by ``make model-params`` with the long pull-ups and the 3.87 pF divider, and ``make test-model`` and the controller bench pass on it.

Figures in mV unless noted, nominal with the worst over the offset signs in parentheses. The candidate rules are in doc/failures.rst.

The runs of the fast help used a controller whose PARK up-step is ``(low || (floor_full && !high)) && !full``, with the help and the boost scale given to the model as overrides (``fast_ua=150 boost_scale=0.25``). rtl/codra_ctrl.sv keeps the rule as built, because without the help that rule hunts (237 mV of undershoot on the model), so the chosen rule is not built on transistors yet.

.. list-table:: Rule as built (boost 10 uA, damping 7.8 kOhm)
   :header-rows: 1

   * - corner
     - undershoot
     - error after the step
     - dip, 100 ns edge
     - error at 0.5 mA
     - wake-up (us)
   * - typical
     - 50.1 (54.9)
     - 2.0 (10.0)
     - 510
     - 2.1 (7.8)
     - 1.32 (1.37)
   * - slow_cold
     - 44.8 (57.5)
     - 5.4 (10.7)
     - 480
     - 5.4 (11.1)
     - 0.46 (1.79)
   * - fast_hot
     - 54.1 (68.9)
     - 6.2 (11.9)
     - 501
     - 3.5 (38.1)
     - 0.60 (1.06)

As built, the loops also hunt after a release. At typical, 5 mA reached from 10 mA parks at code 14 and cycles between 0.91 and 1.08 V with a period of about 70 ns, VLO between 0.39 and 0.54 V, and 1 mA from 10 mA and 5 mA from 10 mA cycle in the same way at slow_cold and fast_hot once pulsed (worst error 56 to 114 mV). The boost's step through the damping resistor (80 to 125 mV on VLO) times the gm of 14 units is several milliamps.

.. list-table:: Fast help of 150 uA, boost 2.5 uA, PARK up-step on the first "below"
   :header-rows: 1

   * - corner
     - undershoot
     - error after the step
     - dip, 100 ns edge
     - error at 0.5 mA
     - 0 mA peak to peak
     - wake-up (us)
     - error after the pulse
   * - typical
     - 35.9 (47.4)
     - 2.6 (8.3)
     - 559
     - 3.2 (9.4)
     - 7.7 (39.9)
     - 0.33 (0.33)
     - 14.3 (19.2)
   * - slow_cold
     - 33.0 (45.0)
     - 6.8 (11.9)
     - 573
     - 5.7 (11.4)
     - 26.1 (23.9)
     - 0.67 (0.68)
     - 11.3 (15.8)
   * - fast_hot
     - 39.3 (45.4)
     - 1.6 (8.1)
     - 529
     - 3.0 (11.4)
     - 4.0 (41.3)
     - 0.83 (1.08)
     - 11.7 (20.0)

The error at 10 mA is 3.1, 6.8 and 4.8 mV (at most 12.4 with offsets), with no cycle. In the kick cases with offsets the worst error before the pulses is 9.2, 12.7 and 9.7 mV and after them 10.0, 12.8 and 9.2 mV (typical, slow_cold, fast_hot), and no case cycles. The error after the 0.5 mA pulse is a slow return from inside the window: the pulse adds four units (code 5 to 9 at typical), VOUT reaches 1.10 V, is back in the window within 0.3 us and settles within 2 mV of its set point 1.5 us after the pulse. The rule parks more units at light load than the rule as built (code 11 against 1 at 0.5 mA reached from 0 mA, typical), with VLO at 0.69 V.

Around this point, with offsets, a fast help of 125 to 200 uA and a boost of 2 to 3.3 uA gave 46.3 to 48.0 mV at typical and 42.2 to 46.4 mV at slow_cold. At fast_hot only the chosen point stayed under 46 mV, and the other eleven gave 49.3 to 73.8 mV (60.7 to 73.8 mV with 3.3 uA), so the margin there is small and does not follow the current smoothly.

The 100 ns edge from 0.5 to 5 mA dips 410 to 650 mV with every rule tried. The help and the unit added in the first cycles carry about 1 mA against a 4.5 mA step.

The kick bound of the plan (current x latency / Cout, with a latency of 19 to 20 ns from the preamplifier's poles, one clock period and the latch) gives 11.6 mV for the 150 uA help at typical, under half the window. For the boost the bound (damping resistor x current x gm at the parked code) gives 18 to 65 mV at typical, over half the window from 1 mA up, but the kick cases show no crossing of the window. The bound assumes the step on VLO holds for the whole latency, which the model does not show.

The sweeps (``RULES_NOMINAL=1``, every candidate with boost x1, x0.5 and x0.25 and damping x1, x0.5 and x0.25, fast help 100 to 400 uA, floor shifted by 0.05 and 0.1 V) took about 22 s of CPU for each setting at three corners, a full run with offsets about 50 s, and the kick cases with offsets about 150 s.

Chosen rule with the fast help built
------------------------------------

Commit a323a9b (branch fast-help, not on main) builds the rule chosen above: the fast help (spice/codra_fast.spice with its bench benches/fast.sp), the PARK up-step on the first "below" unless at_ceiling, the boost at 2.5 uA and the damping resistor at 0.875 of its length. The controller bench gave 0 failures on it, with new directed checks of the rule. The fast bench gave 179.4, 159.7 and 199.9 uA of source and 175.6, 153.5 and 200.8 uA of sink (typical, slow_cold, fast_hot), edges under 0.9 ns and 0.05 uA in power-down at fast_hot. The model bench's block simulations on the branch's next commit cad2311 (``MODEL_BENCH_ONLY=blocks signoff sim signoff/codra.toml model``, with the boost start-up taken from its last crossing, doc/failures.rst) gave these parameters:

.. list-table::
   :header-rows: 1

   * - corner
     - help source (uA)
     - help sink (uA)
     - help start-up (ns)
     - boost start-up (ns)
     - damping (kOhm)
   * - typical
     - 178.8
     - 175.1
     - 0.21
     - 17.7
     - 6.80
   * - slow_cold
     - 159.1
     - 153.0
     - 0.29
     - 22.4
     - 7.43
   * - fast_hot
     - 199.3
     - 200.3
     - 0.15
     - 11.9
     - 6.19

``make model-rules`` on them, with no overrides, in mV unless noted, nominal with the worst over the offset signs in parentheses:

.. list-table::
   :header-rows: 1

   * - corner
     - undershoot
     - error after the step
     - wake-up (us)
     - error at 10 mA
     - error at 0.5 mA
     - peak to peak at 0 mA
   * - typical
     - 33.4 (40.7)
     - 3.3 (9.1)
     - 0.30 (1.17)
     - 3.7 (9.4)
     - 4.2 (9.8)
     - 6.7 (37.9)
   * - slow_cold
     - 31.5 (42.3)
     - 7.9 (13.6)
     - 0.60 (1.45)
     - 8.1 (13.8)
     - 7.2 (13.0)
     - 23.9 (17.7)
   * - fast_hot
     - 37.5 (49.8)
     - 1.9 (7.9)
     - 1.06 (1.37)
     - 2.6 (8.3)
     - 7.8 (12.7)
     - 4.2 (34.1)

In the kick cases (``RULES_WINDOW=1``) the worst error before the pulses is 9.2, 13.7 and 12.3 mV and after them 10.6, 14.1 and 12.4 mV with offsets (typical, slow_cold, fast_hot). No decision is taken on a quiet plateau except at 0.5 mA and fast_hot with offsets of 3, -3 and -4 mV, where one or two are taken and VOUT moves 9.9 mV peak to peak without a cycle.

``make model-profile`` gives a worst error of 13.0, 19.9 and 69.1 mV. At fast_hot the code reaches 32 at 8.8 mA and VOUT cycles by 119 mV on the plateau from 578.2 us, VLO near 0.76 V, as in the fast-help runs above. The cycle depends on small changes. The same run with the boost start-up at 13.3 ns (the value before the stop pair got ng=4) gave 11.3 mV and no cycle, and so did the damping resistor at 0.85 or 0.75 of its value (11.3 and 11.1 mV) and the boost at 0.8 or 0.6 of its current (11.4 mV). The boost at 0.8 of its current brings a cycle of 11.7 mV at 0.5 mA in the rule cases at fast_hot, and at 0.6 one of 13.8 mV at typical, so the boost stays at 2.5 uA. The damping was not changed, because it also sets the analog loop's phase margin, which is 54.1 degrees at 0.5 mA and fast_hot in the clean-clone CI run of commit f23135e.

The same commit on transistors (``signoff sim signoff/codra.toml BENCH --corner typical,slow_cold,fast_hot -j 3`` for wakeup and load_step, with nine closed-loop runs sharing the 8 cores) gave a wake-up of 2.03, 2.28 and 2.46 us and an undershoot of 57.1, 46.9 and 113.0 mV, with VOUT settled at 1.016, 1.016 and 1.076 V after the step (typical, slow_cold, fast_hot). The failure is described in doc/failures.rst, Fast help on transistors. Each wake-up run took 40 to 43 minutes of wall time at about 0.6 of a core, against 17 CPU-minutes a corner in the clean-clone CI run of commit f23135e. The regulation runs of the same commit were stopped unfinished after about 50 CPU-minutes each, once the wake-up and load-step runs had shown the failure, so the branch has no regulation figures.

Load step with offsets in the worst direction
---------------------------------------------

scripts/plant_offsets.tcl now plants the amplifier's 4 mV so that VOUT regulates high, the direction that the model shows as the worst, with 3 mV in each comparator so that "below" fires late. ``tclsh scripts/plant_offsets.tcl 3 4`` and ``signoff sim build/offsets/offsets.toml load_step --corner typical,slow_cold,fast_hot -j 3`` on commit c4310a0 with this change to the script (the rule as built, before the sink boost's stop pair got ng=4) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - undershoot (mV)
     - VOUT before the step (V)
     - without offsets, CI f23135e (mV)
     - amplifier's offset the other way, commit e71987b (mV)
   * - typical
     - 68.8
     - 1.0092
     - 57.8
     - 48.6
   * - slow_cold
     - 66.6
     - 1.0111
     - 53.3
     - 54.6
   * - fast_hot
     - 66.3
     - 1.0061
     - 50.6
     - 51.0

The runs took about 27 CPU-minutes each, with six to nine runs sharing the 8 cores.


Model against transistors on the wake-up
----------------------------------------

``make model-wakeup WAKEUP_PARAMS=.../spec/model WAKEUP_RUNS=.../spec/wakeup`` (model/wakeup.tcl, tests in tests/wakeup.test) runs the model's wake-up at 5 mA with the controller RTL as built and measures it and the transistor bench's wakeup.dat the same way. On the clean-clone CI run of commit 4d5dc8d (circuit, RTL and model identical to commits c4310a0 and 6b33115), model / transistors, times from each run's release:

.. list-table::
   :header-rows: 1

   * - corner
     - settle (us)
     - peak VOUT (V)
     - at (us)
     - code at 1 us
     - code at 2 us
   * - typical
     - 0.742 / 1.923
     - 1.0303 / 1.0446
     - 0.678 / 1.129
     - 7 / 5
     - 7 / 7
   * - slow_cold
     - 0.460 / 2.473
     - 1.0180 / 1.0276
     - 1.577 / 1.548
     - 12 / -
     - 14 / -
   * - fast_hot
     - 0.600 / 1.337
     - 1.1189 / 1.1057
     - 0.224 / 0.234
     - 4 / 4
     - 4 / 4

The sign-off bench writes VOUT alone, so the transistor codes come from one rerun each of the typical and fast_hot decks of that CI run with VLO, the flags and the 32 enables written too (about 16 minutes each; VOUT and the settle times identical to the CI run's). No slow_cold rerun was made.

The model does not agree on the wake-up: it settles 1.2, 2.0 and 0.7 us sooner. Both reach the same end state (typical code 7 with VLO 0.305 / 0.31 V, fast_hot code 4 with VLO 0.438 / 0.44 V) by different paths. Times in the list are from the start of the run, with the release at 0.1 us.

- During the code ramp the transistors' VLO sits at 0.0 to 0.10 V, under the model's sink-clamp rail vlo_min (0.152 V typical, 0.135 V fast_hot), where the model's VLO stays. Each unit then gives more current, and the ramp parks at code 4 (typical) and 3 (fast_hot) instead of the model's 6 and 4. Why the transistors' VLO goes under the clamp's rail at wake-up was not looked into.
- After the ramp the transistors' VLO stays under the floor flag (0.303 V typical, 0.316 V fast_hot) with VOUT in the window, as it climbs only 25 to 35 mV/us (typical, from 0.10 V). So the floor timer adds a unit about 32 cycles after the last "above": at typical 4 to 5, 6 and 7 at 0.72, 1.22 and 1.78 us, at fast_hot 3 to 4 at 1.06 us. Each step at full drive overshoots by 15 to 45 mV and rings for about 250 ns with the boost; the last one sets the settle time (typical 1.032 V then 0.975 V up to 2.02 us; fast_hot 1.083 V then 0.965 V up to 1.44 us). The model parks with VLO nearer the floor flag and takes one floor step at typical (6 to 7 at 0.75 us, 1.030 V peak) and none at fast_hot.
- At slow_cold (VOUT only) the transistors step up at 0.84, 1.20, 1.64, 2.14 and 2.56 us, still stepping when the 2.6 us run ends, so 2.47 us is a lower bound. The model steps three times (10 to 14 by 1.7 us) with at most 10 mV over 1.0 V each time.
- The ramp's own overshoot agrees where there is one: fast_hot 1.119 V at 0.22 us in the model against 1.106 V at 0.23 us.

So the model's wake-up misses the transistors' start from a VLO near 0 V; with it the model would need to reproduce the floor-timer ladder before a wake-up figure from it can stand in for the transistors'.

Park band for at_ceiling
------------------------

On branch ceiling-band, whose benches and circuit are at commit 1a05cc2 and are not on main. ``signoff sim benches/records.toml unit_band --corner CORNER`` holds code 1 with the analog loop closed and both decisions low, and sweeps the load from -85 uA to 3.3 mA, so that VLO crosses its whole range. The unit current is the load plus what the bleeder and the divider draw at 1.0 V (95.8, 87.8, 104.1 and 103.7 uA). With the amplifier of commit c9452b2, a unit carries, in uA and as a fraction of its current where at_floor turns:

.. list-table::
   :header-rows: 1

   * - VLO
     - typical
     - slow_cold
     - fast_hot
     - fast_hot at 1.14 V
   * - at_floor turns
     - 770 at 0.301 V
     - 405 at 0.276 V
     - 1727 at 0.318 V
     - 692 at 0.303 V
   * - 0.35 V
     - 654 (0.85)
     - 278 (0.69)
     - 1610 (0.93)
     - 602 (0.87)
   * - 0.40 V
     - 539 (0.70)
     - 200 (0.49)
     - 1428 (0.83)
     - 512 (0.74)
   * - 0.45 V
     - 427 (0.55)
     - 131 (0.32)
     - 1246 (0.72)
     - 424 (0.61)
   * - 0.50 V
     - 323 (0.42)
     - 76 (0.19)
     - 1066 (0.62)
     - 340 (0.49)
   * - 0.55 V
     - 230 (0.30)
     - 36 (0.09)
     - 891 (0.52)
     - 260 (0.38)
   * - 0.60 V
     - 151 (0.20)
     - 12, VOUT 1.040 V
     - 725 (0.42)
     - 189 (0.27)
   * - 0.70 V
     - 46 (0.06)
     -
     - 433 (0.25)
     - 79 (0.11)
   * - old at_ceiling turns
     - 23.3 at 0.738 V (0.030)
     - 13.2 at 0.597 V (0.033)
     - 43.8 at 0.942 V (0.025)
     - never; VLO reaches 0.768 V with 26 uA a unit

``signoff sim benches/records.toml kick --corner typical --at code=N --at iload=I --at kick=2m`` (3 us, a 2 mA pulse of 100 ns, amplifier of commit c9452b2) gives the VOUT swing over the last microsecond:

.. list-table::
   :header-rows: 1

   * - load
     - settles (swing in mV)
     - cycles (swing in mV)
   * - 5 mA
     - code 8 (2.19), code 9 (2.87)
     - code 10 (139.1), 11 (146.5), 12 (151.7), 13 (161.7)
   * - 10 mA
     - code 14 (2.99), code 15 (0.015)
     - code 16 (135.3), 17 (142.8), 20 (155.6), 24 (197.3)

The highest code that settles carries about 0.73 of the floor current a unit at 5 mA and 0.87 at 10 mA.

Commit f3ea05c gives at_ceiling its own comparator, which turns where VLO passes a reference 0.47 of the way from a copy of vfloor to the gate voltage of a switch-length PMOS replica, which carries about 1.3 uA at typical and 1.0 to 1.9 uA over the four corners (from its node voltages and the nominal 186 kOhm above it). The old comparator keeps only the boost's source half. In ``unit_band`` on that commit the flag turns at 0.517, 0.436, 0.622 and 0.546 V (typical, slow_cold, fast_hot, fast_hot at 1.14 V), where a unit carries 290, 150, 654 and 267 uA, 0.377, 0.369, 0.379 and 0.386 of its floor current. The new branches draw 4.1 to 4.9 uA from VIN at typical, and 6.9 uA with VLO at the trip point, read from a zero-volt source in a copy of the run's netlist. ``signoff sim signoff/codra.toml ea --corner typical`` on that commit reads 52.91 dB and -0.12 mV.

``signoff sim benches/records.toml park_band --corner CORNER`` follows PARK's rule by operating points: up while at_floor with VOUT not above the window, down while at_ceiling with VOUT not below. The code climbs to 10 mA from code 1 through 0.5 and 5 mA, or falls from code 32 at 10 mA, and each lighter load then starts from the code parked at 10 mA. No search reversed its direction.

.. list-table::
   :header-rows: 1

   * - corner
     - 10 mA, climbed / fallen from 32
     - 5 mA after 10 mA
     - 0.5 mA after 10 mA
   * - typical
     - 14 / 32
     - 14 / 17
     - 2 / 2
   * - slow_cold
     - 26 / 32
     - 26 / 32
     - 3 / 3
   * - fast_hot
     - 6 / 15
     - 6 / 7
     - 1 / 1
   * - fast_hot at 1.14 V
     - 15 / 32
     - 15 / 19
     - 2 / 2

The band mends the two light-load cases: 0.5 mA after 10 mA now parks at code 1 at fast_hot and at code 2 at fast_hot and 1.14 V (VOUT 0.9997 V). It does not mend 5 mA after 10 mA at typical. A ratio above 2 between the band's edges keeps any code from 7 to 17 at 5 mA and 14 to 32 at 10 mA, while the kick runs cycle from code 10 at 5 mA and 16 at 10 mA. Keeping PARK where those runs settle would need a ratio under 1.51 at 5 mA and 1.22 at 10 mA, and with any ratio under 2 PARK hunts between codes 1 and 2 at loads from one floor unit to 2/ratio floor units. At fast_hot and 0.5 mA, at_ceiling stays set at code 1, where PARK cannot step down. Not run there: mismatch samples of the new comparator, a transient of the flag, the closed loop with the controller, and the phase margin at the codes it leaves. The same comparator on top of commit b6493cb (branch band-closed-loop, commit 861588c) was then run in the closed loop and in the parked-code search after 10 mA, one corner at a time:

.. list-table::
   :header-rows: 1

   * - point
     - without the band (CI on commit d81e2d6)
     - with the band
   * - load_fall, typical, 10 to 5 mA
     - 85.38 mV, code 14
     - 85.23 mV, code 15
   * - load_fall, typical, 10 to 0.5 mA
     - 73.24 mV, code 14
     - 6.60 mV, code 15 to 1
   * - load_fall, fast_hot, 10 to 0.5 mA
     - 38.57 mV, code 7
     - 0.36 mV, code 7 to 1
   * - load_fall_low_supply, 10 to 0.5 mA
     - 18.80 mV, code 17
     - 2.07 mV, code 17 to 2
   * - phase_margin_after_fall at 0.5 mA, typical, slow_cold, fast_hot
     - 45.9, 60.7 and 32.7 deg
     - 73.4, 86.2 and 54.1 deg (codes 2, 3 and 1)

The branches above are not in the project's repository any more. The same comparator was built again from this record on main (commit b9656e7, benches/unit_band.sp), and ``unit_band`` gives:

.. list-table::
   :header-rows: 1

   * - corner
     - at_floor turns
     - at_ceiling turns
     - fraction of the floor current
   * - typical
     - 0.300 V, 771 uA
     - 0.518 V, 287 uA
     - 0.373
   * - slow_cold
     - 0.276 V, 404 uA
     - 0.438 V, 146 uA
     - 0.362
   * - fast_hot
     - 0.319 V, 1728 uA
     - 0.625 V, 648 uA
     - 0.375
   * - fast_hot at 1.14 V
     - 0.303 V, 693 uA
     - 0.547 V, 265 uA
     - 0.383

Its branches draw 4.1 uA from VIN with VLO low, 4.6 uA with VLO at the ceiling and 7.0 uA at the trip point (typical, from a zero-volt source in a copy of the run's netlist), and 0.5 nA in power-down. ``signoff sim signoff/codra.toml ea --corner typical`` reads 52.915 dB and -0.121 mV, as before it.

Load-fall bench settings
------------------------

The load-fall bench runs 10 us of the whole circuit at eight points in CI, so it runs with reltol 1e-3 and xtrtol 5 instead of the project's reltol 1e-4 (where ngspice sets trtol to 1 for the XSPICE devices). We ran the deck of commit 0a5f429 at typical from 10 to 5 mA with ``signoff sim``, and a copy of it with the two settings taken out through a study configuration in /tmp, with five to seven other runs on the cores:

.. list-table::
   :header-rows: 1

   * - settings
     - CPU
     - error_mv
     - swing_mv
     - code kept
     - VLO (V)
   * - reltol 1e-4 (project)
     - 4017 s
     - 85.94
     - 167.07
     - 15
     - 0.486
   * - reltol 1e-3, xtrtol 7
     - 1224 s
     - 85.43
     - 164.91
     - 14
     - 0.476
   * - reltol 1e-3, xtrtol 5
     - not timed
     - 85.38
     - 164.91
     - 14
     - 0.476

With xtrtol 7 both slow_cold runs stopped at 4.146 us on "Timestep too small", with VOUT at 1.014 V, code 24 and no edge near. Copies cut to 4.6 us passed that point with reltol 1e-3 alone, with xtrtol 7 alone, with reltol 5e-4 and xtrtol 7 (662 s of wall time) and with reltol 1e-3 and xtrtol 5 (597 s), all four at code 28 and VOUT 1.0148 V at 4.6 us. The bench keeps the last, and its slow_cold runs then finished (1282 s of wall time for the pair, run together): 107.88 mV at 5 mA and 0.75 mV at 0.5 mA, with the code at 26.5 on average over the heavy window and 28 on the light one. The settings can still decide a marginal case. At fast_hot from 10 to 0.5 mA, at code 7 where the parked-code search reads about 33 deg of phase margin, the deck with xtrtol 7 settled to 1.04 mV, while with xtrtol 5 in the clean-clone CI run of commit d81e2d6 VOUT cycled by 68.6 mV (38.57 mV). The six other points that were also run outside CI agree with those runs within 0.1 mV, and the low-supply point at 5 mA was run in CI alone (0.76 mV).

Step down by PARK: feedforward studies
--------------------------------------

Runs of the shed bench (``signoff sim signoff/codra.toml shed --corner CORNER --samples 0``) on study branches that are not on main, on 2026-12-26. Each figure is the shed_dip reading, the deepest VOUT under 1.0 V in the 0.5 us after a step down by PARK, worst over the run's steps.

.. list-table::
   :header-rows: 1

   * - circuit
     - typical
     - slow_cold
     - fast_hot
   * - main (commit d8eb994)
     - 32.4 mV
     - 27.4 mV
     - 69.9 mV
   * - PARK steps down on the 16-cycle at_ceiling rule alone, never on "above" (branch study-shed-rule, commit b9778df)
     - 31.1 mV
     - 28.0 mV
     - 67.7 mV
   * - ideal sink pulse, k = 60 mV (branch study-shed-pulse, commit c520f73)
     - 15.1 mV
     - 27.7 mV
     - 54.8 mV
   * - ideal sink pulse, k = 120 and 200 mV (same commit)
     - not run
     - not run
     - 46.9 and 19.2 mV
   * - both, k = 60 mV at typical and 120 mV at fast_hot (branch study-shed-rulepulse, commit 950bfb1)
     - 25.6 mV
     - not run
     - 32.1 mV
   * - bucket at a copy of vfloor on vcz while parked is low, 7.9 and 4.5 pF at codes 1 and 2 (branch shed-bucket, commit 892a838)
     - 10.5 mV
     - -3.0 mV
     - 29.8 mV
   * - the same bucket shared for about 30 ns from the fall of parked (a 40 ns RC) (branch shed-bucket2, commit ec39473)
     - 9.8 mV
     - 6.8 mV
     - 29.0 mV
   * - the pulse with the source boost held off during it (branch shed-bucket3, commit 30eb696)
     - 46.1 mV
     - 32.1 mV
     - 26.9 mV
   * - the pulse, 11.5 pF at code 1 (branch shed-bucket5, commit a47f407)
     - not run
     - not run
     - stopped at 5.19 us, 19.3 mV before it
   * - the pulse, 11.5 and 6.3 pF at codes 1 and 2 (branch shed-bucket6, commit 2104dca)
     - 9.8 mV
     - not run (no step reaches code 2)
     - 11.0 mV
   * - the same, shared only with at_ceiling high, so not at a step up (branch shed-bucket7, commit 1969d9a)
     - 8.7 mV
     - not run
     - 11.0 mV

The ideal pulse is a sink from VLO of dv / 8.2 kOhm that starts at each step down and decays with the time constant of the damping resistor and the compensation capacitors (120.5 ns), so that VLO moves down by dv at once and stays there, with dv = k ln((n + 1) / n) for the code n after the step. With k = 200 mV at fast_hot VOUT rises to 1.030 V after the dip. With the 16-cycle rule alone every step at fast_hot is taken with VOUT inside the window (0.9916 and 1.0036 V before the steps), and the dips stay, so they come from the step and not from the falling load.

A first transistor cut (branch study-shed-ff, commit 71474fc) holds buckets of 0.2, 0.2, 0.4 and 0.8 pF at vss while parked, shares them onto vcz when parked is low with at_ceiling high and "above" low, and switches the legs with en16, en8 and en4 as the boost's. On that branch's own copy of the blocks before the cut (commit dbe699c, and 5003c95 with xtrtol 4 at fast_hot) the lowest VOUT after a step was 0.960, 0.971 and 0.923 V, and with the cut 0.985, 0.993 and 0.943 V (commit 71474fc, and 15fe9bb with xtrtol 4 at fast_hot, where xtrtol 5 stopped both decks on a timestep too small). In a 3 us wake-up into a steady 0.45 mA at slow_cold the cut kept the step's low point at 0.9955 V but lifted VOUT 18 mV above 1.0 V, because the bucket moved vcz by 34.5 mV where about 28 mV was needed.

Read from these runs:

- An AC run on the extracted array gives VLO about 50 fF per enabled unit and 37 fF of wire, so VLO follows vcz within about 3 ns and a feedforward's charge belongs on vcz, the 14.7 pF side of the damping resistor.
- The move of VLO that a step needs at the band edge is about 0.7 / n of (VLO - vfloor) at every corner (0.68, 0.72 and 0.69), against 0.28, 0.26 and 0.34 of VLO itself, so a feedforward referred to vfloor follows the corners.
- A step taken on "above" comes with the source boost's drop of 10 uA through the 8.2 kOhm resistor at codes up to 4, which lifts VLO by about 80 mV as the unit goes. At fast_hot the dip is the sum of both, and the source boost must stop at the step.
- One bucket size serves codes 1 to 4, whose need differs by 4 to 1, so the code needs legs down to code 1.

The bucket rows are runs on 2026-12-27 of branches from commit 7f55a31 (the circuit of commit a61c802 with the shed bench). A negative figure means that VOUT stayed above 1.0 V in the 0.5 us after every step. Read from them:

- With the bucket, VLO moves within about 10 ns of the step. At fast_hot the step from 2 to 1 moved VLO by 93 mV with 7.9 pF, and VOUT kept falling until "below" and the sink boost took VLO a further 30 mV down; 11.5 pF moved it by 121 mV and left a dip of 6.1 mV.
- A step taken on "above" still comes with the source boost's lift of VLO for 10 to 20 ns. Holding the boost off for the pulse kept VOUT above the window longer, and at typical TRACK's next step came 30 ns after PARK's, so two units went at once (VOUT 0.954 V).
- The share also acts at a step up and at a step down of the wake-up. In the sign-off run on branch shed-bucket5 (commit a47f407, ``make rtl test layout`` and ``signoff run`` in its worktree, stopped unfinished) the load-step undershoot read 50.9, 52.2 and 44.0 mV (typical, slow_cold, fast_hot) against 56.0, 52.6 and 40.9 mV in the clean-clone CI run of commit c28f1ae, the wake-up 1.66, 2.26 and 1.39 us against 1.75, 2.47 and 1.39 us, and the regulation run's error 8.35, 10.67 and 49.24 mV against 3.07, 11.05 and 12.49 mV. At fast_hot TRACK parked at code 4 after the 0.5 to 5 mA edge, as it does without the feedforward, but code 4 then cycled by 81.0 mV instead of settling, so the feedforward stayed off main. The regulation run at fast_hot of the 11.5 and 6.3 pF version (commit 2104dca, ``signoff sim``) took the same path to code 4, cycled between 0.954 and 1.049 V, and stopped on a timestep too small at 4.16 us.

Frozen codes on the relay bench
-------------------------------

On commit 1447ae8 (the boost's source half at 5 uA from code 4) the relay bench ran at the codes that the accuracy samples and the regulation run park at, one run each, with ``signoff sim`` on a copy of signoff/codra.toml whose relay time-out was 60 minutes (``relay --corner CORNER --at code=K --at iload=I``). The window reads 0.5 to 1 us after the operating point. The waveforms come from copies of each run deck with ``wrdata`` added, run alone with ngspice.

.. list-table::
   :header-rows: 1

   * - corner
     - code, load
     - worst error, swing
     - read from the waveform
   * - typical
     - 1, 0.5 mA
     - 2.33 mV, 1.1 mV
     - settles
   * - slow_cold
     - 2, 0.5 mA
     - 4.93 mV, 1.5 mV
     - settles
   * - slow_cold
     - 24, 10 mA
     - 2.97 mV, 0.14 mV
     - settles
   * - slow_cold
     - 13, 5 mA
     - 46.1 mV, 34.1 mV
     - no cycle: the operating point holds VOUT at 1.070 V with VLO at 0.08 V, and VOUT falls with VLO's climb. "above" fires near the window's upper edge from 0.9 to 1.03 us, and then both comparators are quiet. A 2.5 us copy of the deck reads 11.09 mV from 2 to 2.5 us, with VOUT falling from 1.011 to 1.008 V
   * - fast_hot
     - 1, 0.5 mA
     - 18.5 mV, 7.1 mV
     - no cycle: the start kicks VOUT to 1.084 V and then 0.973 V, both comparators are quiet from 0.35 us with at_ceiling high, and VOUT recovers from 0.9815 to 0.9885 V by 1 us
   * - fast_hot
     - 8, 10 mA
     - 10.46 mV, 4.9 mV
     - no cycle, with the KLU solver: both comparators are quiet from 0.3 us, and VOUT falls from 1.016 to 1.006 V by 1 us

With ngspice's default solver the run at code 8, 10 mA and fast_hot did not finish within 60 minutes. Its copy with ``rusage all`` ran 40 ns in 443 s, of which 392 s were spent factoring a matrix whose fill-in had grown to 107862 non-zeroes against 15256 in the circuit. The same deck with ``.option klu`` ran the whole microsecond in 375 s with a fill-in of 1548. The first 0.4 us of the decks of the clean-clone CI run of commit 472047d (regulation and load_fall at slow_cold, shed at fast_hot, load_step at typical) keep a fill-in of 1889 to 2946, and spend 85% of their time in the device load and 6 to 7% in the factor, so KLU saves them little. That run's wake-up deck at typical took 614 s of CPU with KLU against 657 s without.

The runs at code 1 and fast_hot and at code 13 and slow_cold start far from the held state and have not settled inside the window, so their row figures say nothing of a cycle. Their waveforms show none.
