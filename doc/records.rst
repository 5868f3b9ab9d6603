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

Load steps down to 0.5 and 0 mA
-------------------------------

``make step-down`` wakes into 10 mA, steps the load to 0.5 mA at 5 us and to 0 mA at 10 us (100 ns edges) and runs to 16 us. At typical:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - overshoot after 10 to 0.5 mA (highest VOUT from 5 to 10 us)
     - 187 mV
   * - error at 0.5 mA (mean VOUT from 9 to 10 us)
     - 12.0 mV
   * - peak-to-peak VOUT at 0 mA (14 to 16 us)
     - 380 mV (0.803 to 1.182 V)

The overshoot and the 0 mA swing are failures of the 0 mA behaviour (no binding row), listed as zero_load_hunting in signoff/pending. The run took more than an hour of wall time beside the sign-off runs, so its time limit in benches/records.toml is 120 minutes. The runs at slow_cold and fast_hot (``signoff sim benches/records.toml step_down --corner CORNER``) were started on commit 962ae7f and stopped after 28 minutes, unfinished, to give the cores to the CI run, so they have no figure yet.

Fixed code with a load kick
---------------------------

``signoff sim benches/records.toml kick --corner CORNER`` holds the code fixed with the comparators, the clock and the slew boost live, and kicks the load by 1 mA for 100 ns. It showed that the light-load cycle needs no controller; the runs of each damping attempt are in doc/failures.rst. With the 8.2 kOhm damping resistor, code 3 and 0.5 mA, VOUT over the last microsecond (2 to 3 us) spans 0.32 mV at typical and 5.8 mV at fast_hot (0.995 to 1.001 V, still settling), with no cycle. At fast_hot, code 7 and 10 mA with a 3 mA kick (``--at code=7 --at iload=0.01 --at kick=3e-3``) on commit 962ae7f, VOUT spans 3.3 mV (0.998 to 1.001 V), with no cycle. Copies of the bench with the first comparator cycled there (doc/failures.rst, relay cycle at fast_hot).

CPU time of a closed-loop microsecond
-------------------------------------

``make cpu`` runs the whole circuit for 1.1 us from the release at 5 mA, which holds the operating point, the start-up and about a microsecond of closed loop. It took 210 s of CPU at typical while eleven other ngspice runs shared the 8 cores, so the figure is an upper bound for one closed-loop microsecond.
