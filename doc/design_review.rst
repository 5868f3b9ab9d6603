Design review
=============

The plan was reviewed twice by hand calculation before design work, first against the requirements and then again on the plan alone. This table keeps every fault found, its fix and what now covers it. Rows 1 to 10 are from the first review and rows 11 to 13 from the second. Rows 14 and 15 were found in simulation after the slew boost was added, and their fixes went through the same hand calculation. Rows 16 to 20 are from a review of the loop dynamics after the array was drawn, and rows 21 to 24 from a review of the landing that followed it. Rows 27 and 28 were found in simulation. A covering run named "not built yet" is on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A replica floor for VLO sets a unit's saturation current, but at 1.14 V the units run in triode with 0.14 V across them, so 32 units at ss carry 7 to 10 mA. The weakest case is ss, 1.14 V at 85 C.
     - blocks accuracy and function at 10 mA
     - A fixed floor of about 0.2 V; the switch is sized so that 32 units at the floor carry at least 15 mA at ss, 1.14 V at -20 C and 85 C.
     - array_current row (array_dc bench) at every corner; the slow-hot crossing as ``make array-slow-hot``
   * - 2
     - With the floor at VSS, the parked VLO at slow_cold sits within 0.15 V of VSS, the CS stage's gain falls near 1 and PSRR at 1 kHz to about 15 dB.
     - blocks psrr_1k and accuracy
     - Floor of about 0.2 V; at_floor makes the controller add a unit so that VLO parks off its clamps.
     - psrr_1k and phase_margin rows; the loopgain bench prints VLO and the CS stage's gain
   * - 3
     - In power-down the controller kept its clock, and about 48 flip-flops in reset draw about 115 uA.
     - blocks pd_current
     - PD gates CLK at the macro input with sg13g2_lgcp_1; the powerdown bench holds the controller's synthesised netlist as kit-cell transistors with CLK running.
     - pd_current row
   * - 4
     - Leaving PARK took three clock edges, and with 3-sigma offsets the undershoot was 46 to 60 mV.
     - blocks undershoot with offsets
     - Comparators fire on the rising edge, the controller registers and steps on the falling edge; window widened to -17.5/+18.2 mV with taps 55, 56 and 57 of 80.
     - undershoot row; load step with planted 3-sigma offsets (``make offsets``)
   * - 5
     - A 0.3 to 1 MHz unity-gain band leaves 10 to 37 degrees at 0.5 mA, and capping it near 0.3 MHz leaves PSRR at 1 kHz near 27 dB at slow_cold 5 mA.
     - blocks phase_margin or psrr_1k
     - End conditions: PM at least 55 degrees at 0.5 and 10 mA, loop gain at least 35 at 1 kHz and 5 mA; dominant pole at the amplifier output on a grounded capacitor.
     - phase_margin and psrr_1k rows; the loopgain bench prints the unity-gain frequency and the gain at 1 kHz
   * - 6
     - PARK froze a code with steps still in flight and left downward on a timer, so at fast_hot the loops hunt at about 0.7 us and 30 mV.
     - blocks accuracy and function at fast_hot
     - TRACK steps at most once every 3 cycles, PARK is entered from below, a down-step in PARK needs "above" with at_ceiling for 4 cycles.
     - regulation bench prints park_exits inside the settled windows; function rows; the RTL testbench
   * - 7
     - PARK held while the amplifier sat on its floor inside the window, and the error reached 17 mV at slow_cold 5 mA.
     - blocks accuracy
     - at_floor held for 8 cycles counts as "below".
     - accuracy row, whose search follows the controller's rule; the RTL testbench
   * - 8
     - An enabled unit at the ceiling still conducts tens of microamps, so at 0 mA no code regulates and after 10 to 0.5 mA VOUT is pushed up until the code comes down.
     - degrades
     - at_ceiling gives a prompt down-step; the 0 mA behaviour is recorded.
     - the 10 to 0.5 to 0 mA run (``make step-down``)
   * - 9
     - The wake-up terms added to about 2 us at slow_cold.
     - blocks wakeup at slow_cold
     - BIAS of 8 cycles, VREFF time constant at most 100 ns, code ramp alongside the filter.
     - wakeup row at every corner
   * - 10
     - At 1,000 time points a cycle, 18 closed-loop mismatch runs of 9 us exceed CI's time.
     - blocks CI
     - Accuracy with mismatch is a static bench (parked-code search, operating points at three loads); closed-loop runs stay at the nominal corners.
     - CPU time of a closed-loop microsecond, the longest run and the CI run, in the README
   * - 11
     - At a slow corner after 10 to 0.5 mA, the amplifier can rail at the ceiling with VOUT inside the window but 17 to 22 mV high, and no down-step comes because VOUT is not above the window.
     - blocks accuracy after a load decrease
     - In PARK, at_ceiling held for 16 cycles steps the code down even inside the window.
     - the RTL testbench (stuck-ceiling case); the 10 to 0.5 to 0 mA run (``make step-down``)
   * - 12
     - One linear amplifier stage cannot give both a crossover near 0.3 MHz and a 0.3 us VLO slew, so wake-up can exceed 2 us.
     - blocks wakeup or phase_margin
     - The linear path keeps its low transconductance, and a 10 uA slew boost moves VLO only while a comparator reports VOUT outside the window (a 60 uA boost made the loops hunt).
     - ea bench (slew_up_us, slew_down_us); wakeup row; phase_margin row
   * - 13
     - At 0 mA and fast_hot, at_floor adds one unit at full drive, which lifts VOUT far above the window before VLO reaches the ceiling; the quiescent bench does not check VOUT.
     - degrades the 0 mA behaviour
     - A bleeder of about 86 uA in the divider sinks more than one unit carries near the amplifier's ceiling (29.9 uA at typical and 59.8 uA at fast_hot with VOUT 29 mV high, ``unit_ceiling`` runs in doc/records.rst), and PARK never steps below code 1.
     - quiescent bench prints vout_error_mv; the RTL testbench (code 1 case); ``make step-down``
   * - 14
     - The slew boost is a relay whose current is integrated on the VLO capacitors and again on Cout. At 0.5 mA the units run in weak inversion with little output conductance, so after a disturbance the loops cycle between 0.90 and 1.09 V at about 2 MHz with the code parked.
     - blocks function at 0.5 mA and undershoot
     - An 8.2 kOhm resistor in series with the VLO capacitors gives the boost a proportional part (zero near 1.3 MHz).
     - function_typical row (regulation bench); the fixed-code bench with a load kick (``signoff sim benches/records.toml kick``), recorded in doc/failures.rst
   * - 15
     - At fast_hot and 10 mA the boost's current passes the damping resistor, whose time constant with the VLO capacitors is 120 ns, so within one decision it only charges the gate load on VLO. A load kick of 3 mA then starts a cycle of 114 mV at 17 MHz with the code parked.
     - blocks function at fast_hot
     - A 5 uA boost damps it but lengthens the load step, and a capacitor on VLO brings back the light-load cycle of row 14 (three attempts in the design failures). With the two-stage comparator of commit 962ae7f the same kick settles (3.3 mV over the last microsecond), so the boost stays at 10 uA. The regulation bench at fast_hot on commit b23968a cycles at 10 mA with a period of 60 ns from the edge on (design failures, Relay cycle at 10 mA and fast_hot), so the row is open again, with the loop's rules.
     - function row (regulation bench); ``signoff sim benches/records.toml kick --corner fast_hot --at code=7 --at iload=0.01 --at kick=3e-3``
   * - 16
     - The undershoot budgets leave out delays that the circuit has. The step lands on the falling edge, half a cycle after the decision, and the divider's 2.1 pF feed-forward capacitor was sized for the tap capacitors alone, while the preamplifier and amplifier pairs add their gates to the taps. The taps first follow a VOUT step with a ratio near 0.5 and settle in about 90 ns, so the comparator trips near 32 mV.
     - blocks undershoot
     - The feed-forward capacitor is 3.87 pF, sized for every load on the taps with the two-stage comparators. The rest of the time budget (the up-step rule, the boost's idle bias) is open, with the loop's rules.
     - divider_tap_step row (divider_step bench) at every corner; undershoot row; the model bench's times of the first "below" and the first step
   * - 17
     - The boost drives VLO through the 8.2 kOhm damping resistor, so its first effect is a step of about 82 mV on VLO, and the current that step moves grows with the array's gm (0.3 mA at 1 mA, 2.2 mA at 10 mA, 5 mA after a release). A decision stays set for its latency after VOUT returns, so the kick can leave the window.
     - blocks function, wakeup and the 0 mA behaviour
     - Open, with the loop's rules. On the model a fixed fast help of 150 uA with the boost at 2.5 uA keeps every kick case inside 12.8 mV at 0.5, 1, 5 and 10 mA from both sides and at every corner with 3-sigma offsets (recorded runs, PARK up-step rule on the model). It is not built on transistors yet.
     - function and wakeup rows; ``make step-down``; the model at four loads
   * - 18
     - TRACK stepped down on "above" alone and parked only on a sample inside the window, so a full-drive unit that crosses the window between two samples made the code hunt between N and N+1. At wake-up VLO sits on the sink's rail with at_floor set, so PARK added a unit after 8 cycles with VOUT above the window. TRACK could step down to code 0.
     - blocks function and wakeup
     - TRACK parks on the first sample past "below", even one that reads "above", and never reverses. The floor timer needs VOUT not above the window, restarts after each step and runs 32 cycles. TRACK keeps one unit.
     - controller_bench row (hand-off cases); park_exits row; wakeup row
   * - 19
     - At fast_hot the 32 enabled drivers' pull-ups leak into VLO (0.13 uS against the output stage's 12 to 13 uS), which holds the amplifier's gain to 38.3 dB and PSRR at 1 kHz under 35 dB whatever the floor.
     - blocks psrr_1k at fast_hot
     - The pull-ups are 0.64 um long, which takes the array's load on VLO at fast_hot from 118 to 36 nS and the gain to 45.7 dB. What is left is gate tunnelling of the switches and pull-downs, so the gain stays open, and the floor is chosen after it.
     - amplifier_gain and psrr_1k rows at fast_hot
   * - 20
     - Near 45 mV of undershoot each cycle of latency is worth 10 to 13 mV, so a 20% agreement needs the model to put every decision on the same clock edge as the transistors.
     - blocks model_agreement
     - The model carries the preamplifier's poles with clipping, the boost's start-up, the VLO network, the divider's lag and a fine current table, each from its own block simulation, and starts from the transistor run's state before the step.
     - model_agreement row and the model bench's timing figures
   * - 21
     - The regulation error at typical rose from 13.7 to 54.1 mV when the two-stage comparator and the extracted array came in together, and the row was put on the pending list instead of being mended.
     - blocks function_typical
     - The waveform at 0.5 mA shows the boost's relay cycle of row 14, with the comparator reacting 60 to 70 ns after VOUT passes a window edge. The preamplifier now has three times the current into a third of the load (latency 15.7, 16.7 and 15.0 ns from about 50 ns), the regulation plateaus are held until the floor timer has added the last units, and the row is off the pending list.
     - function_typical row; comparator_latency row
   * - 22
     - The rows for VOUT at the power-down release were made stretch rows, because a bench that stopped later voided them.
     - eases a gate
     - They are gates again. A bench that stops before its figure puts its rows on the pending list with that reason.
     - release_regulation, release_load_step, release_wakeup and release_quiescent rows
   * - 23
     - The comparator's resolve row starts with the input already past its trip point, so the preamplifier's settling never reaches a figure.
     - hides a latency of 60 to 70 ns
     - A latency row on the comparator bench, from the input passing 2 mV beyond its trip point to the decision, rising and falling, worst over the clock phase.
     - comparator_latency row at every corner
   * - 24
     - CI's closed-loop runs reached their time-outs on a loaded machine (768 CPU-minutes and 6661 s on commit cb5a7c1), so met rows had no value.
     - blocks every closed-loop row
     - Time-outs at twice the longest run seen, shorter load-step, wake-up and quiescent runs, a parked-code search that continues from the previous parked code and searches its climb instead of solving every code, and CI's CPU total written in the README.
     - CI's CPU and wall time in the README
   * - 25
     - PD's timing against the VIN ramp was unstated, with no power-on reset; typical wake-up misses with 1 pF on IBIAS.
     - misleads users
     - Hold PD high while VIN ramps; typical wake-up marked.
     - Pin notes, no bench ramps VIN; wakeup row
   * - 26
     - After a load falls, PARK keeps the heavier load's units, as at_ceiling turns at the NAND's pass limit.
     - misses function and phase margin
     - at_ceiling at 0.37 of a unit's floor current; boost legs halve above codes 4, 8 and 16.
     - fall_error, fall_error_5ma, fall_error_low_supply, phase_margin_after_fall
   * - 27
     - A unit that PARK sheds at the band edge still carries up to 0.37 of its floor current, and VOUT falls 27 to 70 mV (CI c28f1ae) before "below" and the sink boost act.
     - misses function
     - Not built yet.
     - shed_dip row (shed bench, pending)
   * - 28
     - At codes 1 to 4 the boost's 10 uA moved VLO 82 mV at once; four fast units at 5 mA cycled by 82 mV.
     - misses function
     - The source half halves from code 4.
     - relay_code4, wakeup_hold

Figures of the covering rows
----------------------------

Every figure is from CI's clean-clone run of commit 673e278 (``.ci/run``), on the extracted array. A row listed on signoff/pending is not met.

.. list-table::
   :header-rows: 1

   * - #
     - row or run
     - typical
     - slow_cold
     - fast_hot
   * - 1
     - array_current (array_dc.iout_ma); floor_current on the extracted array
     - 31.7 mA; 31.7 mA
     - 17.0 mA; 17.0 mA
     - 68.2 mA; 68.2 mA
   * - 2, 5
     - psrr_1k at 5 mA (pending)
     - 29.1 dB
     - 26.5 dB
     - 26.6 dB
   * - 2, 5
     - phase_margin at 0.5 and 10 mA
     - 84.6 and 92.1 deg
     - 87.8 and 93.4 deg
     - 52.6 and 91.6 deg
   * - 3
     - pd_current
     - 1.24 uA
     - no value (operating point failed)
     - 5.54 uA
   * - 4
     - undershoot (pending); 3-sigma offsets at typical 61.9 mV (``make offsets``, commit 5130ea4)
     - 135.1 mV
     - 84.3 mV
     - 201.2 mV
   * - 6, 11, 15
     - function (pending) and park_exits
     - 54.1 mV; 0
     - 12.4 mV; 0
     - 125.7 mV; 0
   * - 7
     - accuracy, 20 samples
     - 0.50 to 3.74 mV
     - 0.24 to 4.03 mV (19 of 20 samples)
     - 2.23 to 7.09 mV
   * - 8, 11, 13
     - ``make step-down`` (typical only, commit 48eb780): 187 mV overshoot, 12.0 mV at 0.5 mA, 380 mV swing at 0 mA; iq
     - 239.4 uA
     - not run
     - not run
   * - 9, 12
     - wakeup (pending)
     - 1.24 us
     - 2.14 us
     - no value (VOUT ends outside the 2% band)
   * - 10
     - CI wall time
     - 3724 s (SIGNOFF FAIL on the pending list, mended in commit a470612)
     -
     -
   * - 14
     - function_typical
     - 54.1 mV (pending)
     -
     -
