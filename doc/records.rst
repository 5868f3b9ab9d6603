Recorded runs
=============

Runs made outside CI, with the command that made each figure. All are on the schematic with estimated wire loads, on 2026-12-22.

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

Not run yet
-----------

``make step-down`` (10 to 0.5 to 0 mA, overshoot and 0 mA ripple) and ``make offsets`` (the load step with 3 mV planted in each comparator and 4 mV in the amplifier) were written but not run in this session, because the closed loop still hunts at light load (see doc/failures.rst) and the CPU went to the sign-off run. ``make cpu`` was not run either; the cost of a closed-loop microsecond in the README comes from the bench runs named there.
