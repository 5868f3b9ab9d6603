CODRA datasheet
===============

CODRA is a hybrid digital LDO hard macro in IHP SG13G2. It supplies 1.0 V to the VCO and the LO divider of a radio transceiver that sits beside switching digital logic, from a VIN of 1.14 to 1.32 V. A digital integral loop turns on as many of 32 PMOS unit switches as the load needs and then parks in a dead zone. An analog error amplifier then regulates alone, through VLO, the low rail of the NAND2 drivers of the enabled switches. Both loops sense VOUT through one rppd divider of ratio 0.7. The output capacitor (250 pF of cap_cmim) is inside the macro.

The macro is not signed off. The rows that it misses are listed with their reasons in signoff/pending and in the table of electrical characteristics below.

Block diagram
-------------

::

    VIN ──────────┬───────────────┬──────────────────────────────┐
                  │               │                              │
    IBIAS ─► codra_bias ─ nbias, vfloor                  codra_array (32 units)
    VREF  ─►  RC filter ─ vreff ─────────────┐           PMOS switch + NAND2 driver
    CLK ─► clock gate (PD) ─ ck ─► codra_clkbuf ─► comparators                  │
                  │                          │                   ├────────► VOUT
                  │      codra_cmp x2 ◄── fb_lo, fb_hi ──┐       │  Cout 250 pF
                  │      (StrongARM + SR)                │       │  cap_cmim
                  │         │ below, above         codra_divider ◄┤
    PD ──► codra_ctrl (SV, d_cosim) ◄─ at_floor, at_ceiling ─┐  fb │
                  │     en[31:0], on ──► array               │    ▼
                  │     aen ──► bias, divider, amplifier   codra_ea ── VLO ──► array
    VSS ──────────┴───────────────────────────────────────────────────────────────┘

The controller is SystemVerilog, and in simulation it runs in the loop through d_cosim. The comparators fire on the rising edge of the gated clock and the controller registers their decisions on the falling edge.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - range
     - notes
   * - VIN
     - supply
     - 1.14 to 1.32 V
     - feeds the array, every analog block and the controller
   * - VSS
     - ground
     - 0 V
     -
   * - VOUT
     - output
     - 1.0 V, 0 to 10 mA
     - Cout is inside the macro
   * - VREF
     - input
     - 0.7 V
     - filtered inside to VREFF
   * - IBIAS
     - input
     - 10 uA sunk
     - mirrored in codra_bias
   * - CLK
     - input
     - 100 MHz
     - gated by PD with a kit clock-gate cell
   * - PD
     - input
     - high = off
     - asynchronous reset of the controller, which has no power-on reset. Hold PD high while VIN ramps.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - typical
     - slow_cold
     - fast_hot
   * - transistors
     - tt
     - ss
     - ff
   * - resistors and capacitors
     - typical
     - wcs
     - bcs
   * - VIN
     - 1.20 V
     - 1.14 V
     - 1.32 V
   * - temperature
     - 25 C
     - -20 C
     - 85 C

VREF is 0.7 V, IBIAS 10 uA and CLK 100 MHz at every corner. The testbenches drive VREF through 500 Ohm, CLK through 50 Ohm with 100 ps edges and PD through 1 kOhm, and VIN has 0.1 Ohm of source resistance. The load is a VCO model of 5 pF with a current that falls linearly with VOUT below 0.8 V, so that it draws nothing without a supply. VOUT is regulated from 0.5 to 10 mA, and 0 mA is described in its own section below.

Operation
---------

PD must be high while VIN ramps and is released once VIN is within 1.14 to 1.32 V. When PD falls, the release is synchronised in two stages. The controller then spends 8 cycles in BIAS, where the bias, the divider, the amplifier and the comparators start, and enters TRACK:

- TRACK adds a unit while VOUT is below the window (0.9825 to 1.0182 V) and removes one while it is above, at most one step every 3 cycles and never below code 1. It parks on the first sample after "below" that no longer reads "below", or after 4 samples inside the window.
- PARK freezes the code, and the amplifier alone holds VOUT at 1.0 V. A unit is added when VOUT is below the window with at_floor, or when at_floor has held for 32 cycles with VOUT not above the window. A unit is removed when VOUT is above the window and at_ceiling has held for 4 cycles, or when at_ceiling holds for 16 cycles. Every step returns the controller to TRACK. at_floor is asserted where a unit carries its full current at the floor of VLO, and at_ceiling where it carries about 0.37 of it, so after the load falls PARK removes units until each carries more than that.
- While a comparator reports VOUT outside the window, the amplifier's slew boost drives VLO with 10 uA up to code 4, 5 uA up to code 8, 2.5 uA up to code 16 and 1.25 uA above, so that one decision moves the array current by about as much at every code. The source half, which raises VLO and so lowers the array current, already drops to 5 uA at code 4, where four fast units at 5 mA (fast_hot) cycled with 10 uA.
- PD high resets the controller, gates CLK, opens the divider and discharges VREFF and VLO.

Electrical characteristics
--------------------------

Every figure below is from transistors in ngspice 45, unless it is marked "model". "Schematic" marks a run of the whole circuit or of a block with the array from its Magic extraction and every other block from its schematic with estimated wire loads, which is how sign-off runs it. "Extracted" marks a bench of the array alone, on its extraction. A range is the spread of 20 fixed-seed mismatch samples, or of mean and 3 sigma where the row says so. The runs are:

.. list-table::
   :header-rows: 1

   * - run
     - what
   * - CI a61c802
     - the clean-clone CI run of commit a61c802 (``.ci/run``), the results table in README.md
   * - CI f23135e
     - the clean-clone CI run of commit f23135e (``.ci/run``), on the circuit before the park band and the boost legs, for the blocks that they did not change
   * - datasheet
     - ``signoff sim signoff/codra.toml BENCH --corner typical`` (psrr, accuracy, loopgain, array_dc) and the flow bench on the working tree on top of commit b23968a, for this datasheet. The only change to a bench is that the parked-code deck writes its data files.
   * - model f683567
     - the model bench (``signoff sim signoff/codra.toml model --corner typical,slow_cold,fast_hot``) on commit f683567, with the divider's earlier 3.56 pF feed-forward capacitor, in doc/records.rst
   * - records
     - the recorded runs of doc/records.rst and doc/failures.rst, each on a copy named there

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 12 12 10 22

   * - characteristic
     - limit
     - typical
     - slow_cold
     - fast_hot
     - netlist
     - run
   * - VOUT error, closed loop, settled at 0.5, 5 and 10 mA
     - 15 mV
     - 3.07 mV
     - 11.05 mV
     - 12.49 mV
     - schematic
     - CI a61c802
   * - VOUT error, closed loop, 3 to 4 us after 10 mA falls to 5 mA in 1 us
     - 15 mV
     - 0.62 mV
     - 0.79 mV
     - 0.35 mV; 3.17 mV at 1.14 V
     - schematic
     - CI ad69a0c
   * - the same, falling to 0.5 mA
     - 15 mV
     - 0.53 mV
     - 10.19 mV
     - 0.17 mV; 1.84 mV at 1.14 V
     - schematic
     - CI ad69a0c
   * - VOUT error at the parked code, 0.5 to 10 mA, 20 samples
     - 15 mV
     - 0.18 to 5.04 mV
     - 0.43 to 5.39 mV
     - 1.08 to 5.90 mV
     - schematic
     - CI a61c802
   * - PSRR at 1 kHz, 5 mA, code frozen
     - at least 30 dB
     - 29.0 dB (missed)
     - 26.5 dB (missed)
     - 23.2 dB (missed)
     - schematic
     - CI a61c802
   * - PSRR at 100 kHz, 5 mA, code frozen (stretch)
     - at least 20 dB
     - 3.4 dB (missed)
     - 3.2 dB (missed)
     - 3.8 dB (missed)
     - schematic
     - CI a61c802
   * - phase margin of the analog loop at 0.5 and 10 mA
     - at least 45 deg
     - 85.2 and 92.6 deg
     - 88.8 and 94.1 deg
     - 54.1 and 92.0 deg
     - schematic
     - CI a61c802
   * - phase margin at 0.5 and 5 mA at the code that PARK keeps after 10 mA
     - at least 45 deg
     - 73.4 and 92.7 deg
     - 83.2 and 95.6 deg
     - 54.1 and 87.5 deg
     - schematic
     - CI a61c802
   * - undershoot for 1 to 5 mA in 1 us
     - 50 mV
     - 56.0 mV (missed)
     - 55.2 mV (missed)
     - 40.9 mV
     - schematic
     - CI 472047d
   * - model's undershoot against the transistors'
     - 20%
     - 5.29% (52.4 against 55.3 mV)
     - 12.2% (47.1 against 53.7 mV)
     - 0.23% (40.9 against 41.0 mV)
     - model and schematic
     - CI a61c802
   * - wake-up from the PD release to within 2% of 1.0 V, 5 mA
     - 2 us
     - 1.75 us
     - 2.47 us (missed)
     - 1.24 us
     - schematic
     - CI 472047d
   * - VOUT error 3 to 4 us after the PD release into 5 mA, 1 pF on IBIAS
     - 15 mV
     -
     -
     - 2.01 mV, code 4
     - schematic
     - CI 472047d
   * - VOUT error at code 4 and 5 mA, code frozen, comparators driving the boost, 0.5 to 1 us from the operating point
     - 15 mV
     -
     -
     - 4.04 mV
     - schematic
     - CI 472047d
   * - peak-to-peak VOUT over the settled 5 mA window (stretch)
     - 5 mV
     - 1.23 mV
     - 2.05 mV
     - 0.28 mV
     - schematic
     - CI a61c802
   * - VOUT at the PD release, worst of the four closed-loop benches
     - within 10 mV
     - 0.03 mV
     - 0.0002 mV
     - 3.07 mV
     - schematic
     - CI a61c802
   * - quiescent current at 0 mA (analog blocks, divider and drivers)
     - 300 uA
     - 167.0 uA
     - not run
     - not run
     - schematic
     - CI a61c802
   * - supply current in power-down, VOUT at 0 V, CLK running
     - 10 uA
     - 1.25 uA
     - 1.11 uA
     - 5.74 uA
     - schematic, controller as kit-cell transistors
     - CI ad69a0c
   * - array current, 32 units, VLO at the 0.2 V floor, VOUT at 1.0 V
     - at least 15 mA
     - 31.74 mA
     - 16.97 mA
     - 68.18 mA
     - extracted
     - CI a61c802
   * - array leakage, every unit off, VOUT at 0 V
     -
     - 0.019 uA
     - 0.0002 uA
     - 1.94 uA
     - extracted
     - records (design failures, amplifier offset and gain at fast_hot)
   * - comparator offset, mean and 3 sigma
     - 3 mV
     - -2.82 to 2.32 mV
     - -2.72 to 2.15 mV
     - -2.90 to 2.67 mV
     - schematic
     - CI a61c802
   * - comparator resolve time, 1 mV past the trip point
     - 4 ns
     - 0.66 ns
     - 0.92 ns
     - 0.47 ns
     - schematic
     - CI a61c802
   * - comparator latency on a 0.6 mV/ns ramp, 2 mV past the trip point
     - 15 ns
     - 14.99 ns
     - 16.0 ns (missed)
     - 14.2 ns
     - schematic
     - CI a61c802
   * - amplifier DC gain to VLO
     - at least 50 dB
     - 52.9 dB
     - 52.3 dB, from the DC part of a run that then stopped
     - 45.8 dB (missed)
     - schematic
     - CI a61c802
   * - amplifier input offset, mean and 3 sigma
     - 4 mV
     - -2.08 to 2.26 mV
     - -2.01 to 2.17 mV
     - -3.20 to 1.21 mV
     - schematic
     - CI a61c802
   * - divider tap error 10 ns after a 20 mV VOUT step
     - 2%
     - 0.37%
     - 1.33%
     - 1.33% (taps lag)
     - schematic
     - CI a61c802

The quiescent current is a row at typical alone, as the specification states it. The closed-loop error and the peak to peak are from the regulation bench, which holds the 5 mA plateau until 8 us and measures it from 7 to 8 us and 10 mA from 11.1 to 12.1 us. VOUT settles after each floor-timer step with a time constant near 2 us at slow_cold, and the 5 mA window still holds part of that tail (design failures, Ripple row reading a settling tail at slow_cold).

The undershoot at typical and slow_cold, the comparator latency, the amplifier at fast_hot, the supply rejection at 1 kHz and the wake-up at slow_cold are the open work of the loop dynamics and the amplifier, which signoff/pending describes. The supply rejection stays under 3 dB from about 110 kHz to 10 MHz at 5 mA and to 22 MHz at 10 mA (see the curve below), so the stretch row at 100 kHz is far from met.

The regulation bench's windows hold no step down, so its error row does not show what a removed unit does. A unit that PARK removes at at_ceiling still carries about 0.37 of its floor current, and VOUT falls until it has crossed the window's lower edge and "below" has passed the comparator latency. On the shed bench, where 3 mA falls to 0.5 mA at 1 mA/us, VOUT falls to 0.968, 0.973 and 0.930 V after a step down (typical, slow_cold, fast_hot; signoff sim on commit d8eb994, and the same in the clean-clone CI run of commit c28f1ae), and at slow_cold also after a step taken with the load held at 0.5 mA, so the main function is not held when the load drifts down through a band edge. This is the shed_dip row on signoff/pending.

Controller
----------

The controller goes through the kit's stock OpenROAD flow (``make flow``, or ``signoff sim signoff/codra.toml flow``), which times the routed design at the kit's slow and fast Liberty corners with a 5% derate and reports its power at typical. The figures are from the flow run made for this datasheet on top of commit b23968a (371 s of CPU), and they match the CI run of commit 347585f.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 157.0 x 157.0 um (24647 um²), core 14230 um²
   * - cells
     - 385 instances of 6730 um² (47% of the core), 63 of them flip-flops, and 2137 fill cells
   * - setup slack, slow_1p08V_125C
     - 0.296 ns
   * - hold slack, fast_1p32V_m40C
     - 0.068 ns
   * - route and layout DRC, antenna and electrical violations
     - 0
   * - power at typical (typ_1p20V_25C), 100 MHz
     - 767 uW (sequential 398 uW, clock 283 uW, combinational 87 uW)

The power is OpenROAD's estimate with its default switching activity. It comes from VIN on top of the quiescent current, which leaves the controller out, so at typical the controller draws about 0.64 mA and the macro about 0.81 mA with no load.

Behaviour at 0 mA
-----------------

The 15 mV window of the specification applies from 0.5 mA, but the macro delivers 0 to 10 mA, so VOUT at 0 mA matters too. An enabled unit near the amplifier's ceiling still conducts tens of microamps, so the divider carries a minimum load of about 86 uA that keeps one unit in regulation.

- After steps from 10 to 0.5 mA and from 0.5 to 0 mA (100 ns edges), VOUT at 0 mA stays between 0.9986 and 1.0005 V at typical, 0.9984 and 1.0032 V at slow_cold and 0.9943 and 1.0038 V at fast_hot (``make step-down`` on commit 6b33115, records).
- With no load from the wake-up, VOUT stays between 0.9852 and 0.9931 V over the quiescent bench's averaging window (2 to 3 us) at typical (CI a61c802), inside the comparator window of -17.5 to +18.2 mV.
- The release from 10 to 0.5 mA in 100 ns overshoots by 186.9, 130.1 and 302.1 mV (typical, slow_cold, fast_hot, same runs), so VOUT reaches 1.30 V at fast_hot.

No row binds this behaviour, and it is listed as zero_load_hunting in signoff/pending.

Fast load edges
---------------

No row binds a load edge faster than 1 us, but a VCO that changes band draws one. The regulation bench steps the load through 100 ns edges, and in CI a61c802 VOUT fell to these minima:

.. list-table::
   :header-rows: 1

   * - edge
     - typical
     - slow_cold
     - fast_hot
   * - 0.5 to 5 mA in 100 ns
     - 0.417 V
     - 0.445 V
     - 0.341 V
   * - 5 to 10 mA in 100 ns
     - 0.756 V
     - 0.760 V
     - 0.773 V

The controller adds at most one unit every 3 cycles, and the amplifier's boost moves VLO in about 0.6 us, so neither follows a 100 ns edge of 4.5 mA, and Cout carries it. On the model the 0.5 to 5 mA edge dips 480 to 510 mV with the rules as built and 410 to 650 mV with every candidate rule tried (recorded runs, PARK up-step rule on the model). A rising load that changes faster than about 1 us takes VOUT out of the window, so a band switch of the VCO that raises its current should ramp it over about 1 us. A falling load leaves the window even over 1 us: a fall from 10 mA over 1 us takes VOUT first above the window, because at the codes that 10 mA holds the boost lifts VLO with only 2.5 uA (codes 9 to 16) or 1.25 uA (above code 16), and then below it while PARK and TRACK shed the heavier load's units one at a time. The load-fall rows (fall_error, fall_error_5ma and fall_error_low_supply) apply such a fall and read VOUT only from 3 us after it ends, and no row binds VOUT during the fall.

Curves
------

``make datasheet`` makes the plots below with gnuplot and $PYTHON_EXE from the typical runs of their benches. Each plot reads its bench's run folder under build/signoff, or the one that ``PSRR_OUT``, ``ACCURACY_OUT``, ``MODEL_OUT`` or ``WAKEUP_OUT`` names, and the bench is run first only when that folder holds no data. Every plot names the folder it was made from. The committed plots were made from the runs named under each one, and the load step from a copy of the model run's two data files.

.. list-table::
   :header-rows: 1

   * - target
     - plot
     - bench and data
   * - ``make vout-load-png``
     - doc/img/vout_load_typical.png
     - psrr and accuracy (benches/parked.sp), parked.dat
   * - ``make psrr-png``
     - doc/img/psrr_typical.png
     - psrr (benches/parked.sp), psrr_0.0005.dat, psrr_0.005.dat, psrr_0.01.dat
   * - ``make load-step-png``
     - doc/img/load_step_typical.png
     - model (model/model_bench.tcl), transistor_step.dat and model_step_trace.txt
   * - ``make wakeup-png``
     - doc/img/wakeup_typical.png
     - wakeup (benches/wakeup.sp), wakeup.dat and wakeup.par
   * - ``make layout-png``
     - doc/img/codra_array_layout.png
     - build/layout/codra_array.gds

VOUT against load
~~~~~~~~~~~~~~~~~

.. image:: img/vout_load_typical.png

VOUT at the code that the controller parks at, found by the parked-code search of benches/parked.sp at 0.5, 5 and 10 mA. The nominal points are from the psrr run and the 20 mismatch samples from the accuracy run, both datasheet runs at typical (56.8 and 1034 s of CPU), schematic. Each load starts from the code parked at the lighter one, as the controller does after a load step. The array DC bench holds VOUT at 1.0 V and gives no curve over load.

Supply rejection
~~~~~~~~~~~~~~~~

.. image:: img/psrr_typical.png

Rejection of VIN ripple with the code parked and frozen at 0.5, 5 and 10 mA, from the psrr run at typical (datasheet run, 56.8 s of CPU), schematic. The specification's 30 dB at 1 kHz applies at 5 mA, where VLO parks at 0.32 V and the loop gain at 1 kHz is about 52. At 0.5 mA VLO parks at 0.38 V and the loop gain at 1 kHz is about 133.

Load step
~~~~~~~~~

.. image:: img/load_step_typical.png

The 1 to 5 mA load step with a 1 us edge on the transistors and on the real-number model, from the model bench at typical (model f683567). The divider's feed-forward capacitor was 3.56 pF in that run, and it is 3.87 pF since. The transistor run wakes into 1 mA and parks at code 3, and the model starts from its state 2.2 us into the run. VOUT leaves the window 76 ns into the ramp in both, and falls by 58.6 mV on the transistors and by 55.2 mV on the model. Until VLO reaches its floor, PARK leaves "below" to the amplifier's slew boost, so VOUT swings around the lower edge of the window. The first unit is added 401 ns into the ramp on the transistors and 360 ns on the model.

Wake-up
~~~~~~~

.. image:: img/wakeup_typical.png

VOUT from the PD release at 5 mA, with the 2% band and the 2 us limit, from the wakeup run at typical of the clean-clone CI run of commit 4d5dc8d (the circuit of CI f23135e, with the same 1.92 us). VOUT first enters the band 0.25 us after the release, as TRACK reaches the load. From 0.6 us it leaves the band upwards in short peaks of up to 1.045 V (at 1.13 us) and comes back each time, and its last exit is a dip to 0.980 V at 1.91 us. The wake-up deck saves VOUT alone, so the code is not read in this run. In the regulation run at typical of the same CI run, which saves the code, such peaks above 1.02 V come after the 5 mA edge once the unit that PARK adds on the floor timer at 3.95 us is on (VOUT 1.014 V, VLO 0.30 V), and twice more within 0.15 us with no further step.

Array layout
~~~~~~~~~~~~

.. image:: img/codra_array_layout.png

codra_array as drawn by layout/codra_array.tcl in Magic, plotted by ``make layout-png`` with diffusion, poly, the well and Metal1 to Metal3. It covers 6352.1 um² and holds 856.5 fF of extracted wiring capacitance (CI f23135e).
