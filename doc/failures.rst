Design failures
===============

Each entry is a failure met while building CODRA, with its cause and the fix.

Controller outputs lost in cosimulation
---------------------------------------

The controller bench (benches/ctrl_cosim.sp) hung once the code began to move, and ``on`` never rose while ``en0`` did. The wrapper had one 35-bit output vector, and d_cosim's Icarus interface drops every bit above bit 31 of a vector port (a 33-bit probe module lost its top bit, a 32-bit one did not). The outputs are now two vectors, ``en[31:0]`` and ``status[2:0]``; ngspice-45 with Icarus 13 maps both MSB first, in declaration order.

Every clock edge counted twice
------------------------------

With the first fix in place, ``aen`` rose one edge early and BIAS lasted four cycles instead of eight. The input bridge had ``in_low`` at 0.45 VDD and ``in_high`` at 0.55 VDD, so a clock edge passed through the unknown state, and Icarus takes both 1 to X and X to 0 as falling edges. The bridge now has one threshold at VDD/2, as a flip-flop input does.

Measures on parameters inside .control
--------------------------------------

``meas ... when v(pd) = {vdd/2}`` fails inside a .control block, because parameters are not expanded there, and the controller bench printed nothing. The threshold now comes from the saved supply node (``let half = v(vin)[0] / 2``).

Amplifier clamps loading VLO
----------------------------

The first amplifier clamped VLO with differential pairs tied to the floor and ceiling levels. Their exponential leakage reached 0.2 to 0.3 V past the clamp level, which cut the gain to 20 dB and added 13 mV of offset. Both clamps are now compliance limits in series with the output (the sink returns to a rail near 0.1 V, and the source passes through a copy of the NAND pull-down), and the flags sense VLO on a gate.

Narrow NMOS ratios
------------------

Output mirror ratios built from narrow long NMOS devices carried about 40% less current than their W/L share, which gave 27 mV of systematic offset. The ratios are now made of repeated unit devices, with a cascode on the diode side that matches the output's drain voltage, and the systematic offset is -0.2 mV at typical.

Output resistance of the sink
-----------------------------

A plain NMOS of L = 32 um gives only about 10 MOhm at 0.6 uA, which held the amplifier gain at 41 dB. A cascode on the sink lifts it to 52.6 dB at typical.

Comparisons in ngspice control blocks
-------------------------------------

``>`` inside a .control block is output redirection, so the amplifier bench's flag figures printed voltages and wrote files. Comparisons use ``gt`` and ``lt``.

Comparator decided 1 mV the wrong way
-------------------------------------

The latch's drain swing coupled back into the high-impedance preamplifier outputs and reversed a 1 mV input. The fix that stayed is the one for the hysteresis below, which keeps the latch load constant.

Comparator hysteresis of 3.6 mV
-------------------------------

The NAND SR latch loaded the StrongARM outputs with a gate capacitance that depended on its state. An inverter on each latch output now drives a NOR SR latch, and the hysteresis is 0.7 mV including the bench's ramp step.

Comparator kickback of 2 mV at the tap
--------------------------------------

The latch kick swung the preamplifier outputs by about 0.3 V, below the cascode sources, so the input pair's drains moved. A weaker cascode (0.3/3), no neutralisation devices and half-width latch inputs bring it to 0.34 mV at typical.

ngspice functions of two arguments
----------------------------------

``max(a, b)`` and ``min(a, b)`` in a .control block resolved to a user function and not to the larger value, and vectors of a first run were lost after ``alterparam`` and ``reset``. The comparator bench uses ``vecmax`` and ``vecmin`` on vectors and passes the trip points on with ``set``.

Amplifier slew of 0.02 V/us
---------------------------

The first amplifier set its crossover with about 0.6 uA into 29 pF on VLO, so VLO took 15 to 28 us to cross its range, against about 0.3 us for wake-up and load steps. A slew boost now sources or sinks 60 uA into VLO while the comparators report VOUT above or below the window, and VLO crosses its range in 0.27 to 0.32 us at the three corners. With VOUT inside the window the boost is off, and the linear path is unchanged.

Supply rejection of 27 dB at 1 kHz
----------------------------------

With four 7.35 pF capacitors from VLO to VSS, the parked-code bench gave 26.8 dB at 1 kHz and 5 mA at typical, with a loop gain of 44 at 1 kHz. The switches run in triode at 0.2 V of dropout, so without loop gain VOUT follows VIN. Two capacitors, returned to VIN, double the crossover (PM still 75 degrees at 0.5 mA) and let the switch gates follow the ripple above the amplifier's bandwidth. The bench then gave 41.9 dB at 5 mA.

Parked bench with the slew boost on
-----------------------------------

Once the amplifier took the comparators' decisions, the parked-code search failed to settle at 0.5 mA, with a loop gain of 0.08 at 1 kHz. With the clock stopped, the comparators' SR latches came up in either state in the operating point, and a high decision held the boost on. The bench now sets both decisions low with .nodeset, which is the state that holds while the controller is parked.

KLU with the kit's OSDI devices
-------------------------------

The KLU solver, tried to speed up the closed-loop decks, reported singular matrices at the internal nodes of rppd (r3_cmc) and PSP devices, and the loop-gain measure found nothing. The decks stay on the default sparse solver.

Regulation run lost to a probe name
-----------------------------------

The first whole regulation run took 2214 s of CPU and then failed, because it saved ``v(xdut.vlo)`` while VLO sits one level down, in ``xdut.xcore``. The deck now probes ``xdut.xcore.vlo``. The time of that run gave the CPU cost of the closed loop, about 185 s a microsecond at typical.

Loops hunting with a strong slew boost
--------------------------------------

With a 60 uA boost on 14.7 pF, VLO moved about 40 mV a clock cycle, so a decision of one cycle swung the array current by more than the load. The wake-up and load-step runs at typical hunted at about 0.2 V around 1.0 V with a period of 130 to 270 ns. Three wake-up runs at 5 mA compared the boost: without it the loops hunt around the window, with 20 uA VOUT parks 17 mV low and creeps back, and with 10 uA the code parks at 7 with VOUT at 1.002 V from 1.4 us. The boost is now 10 uA.

Hunting at light load
---------------------

With the 10 uA boost, the regulation run at typical held 0.998 V at 5 mA and 0.992 V at 10 mA with no PARK exit, but at 0.5 mA VOUT cycled between 0.91 and 1.09 V every 0.5 us (error_mv 91.8), the load-step run hunted at 1 mA (undershoot_mv 170) and the quiescent run swung between 0.81 and 1.19 V at 0 mA. Two causes were seen in the waveforms:

- Each "below" decision in PARK used to add a unit at full drive while the boost also pulled VLO to the floor. A unit at the floor carries more than 1 mA at typical, so at light load every step overshot the window. PARK now steps up on "below" only with at_floor set, which brought the park exits inside the settled windows to zero but did not stop the cycle.
- The cycle needs no controller. The fixed-code bench (benches/kick.sp: code 3, 0.5 mA, the comparators and the boost live, the clock running) sits still at 0.9994 to 0.9998 V from its operating point, but a 1 mA load pulse of 100 ns sends it into the same 0.90 to 1.09 V cycle, which lasts to the end of the run. The loop is bistable.

The boost is a relay whose output is integrated twice, on the VLO capacitors and on Cout. At 0.5 mA the units run in weak inversion with little output conductance, so the plant is close to a double integrator, and a relay with the comparators' delay around it cycles. At 5 mA the units are in triode and their output conductance damps Cout, which is why the heavier loads held. A describing-function estimate with the 17.5 mV window, gm of about 14 mS, 1 mS of output conductance and 15 ns of delay puts the cycle near 2.6 MHz with about five times the gain that it needs, close to the 2 MHz seen.

A resistor in series with the VLO capacitors gives the boost a proportional part, whose phase lead removes the crossing. Each attempt below is the fixed-code bench with the 1 mA kick, run on a copy of the amplifier that differs only in the boost or the resistor, and read as the VOUT range from 1 to 3 us:

.. list-table::
   :header-rows: 1

   * - attempt
     - corner
     - VOUT from 1 to 3 us
     - result
   * - 10 uA boost, no resistor
     - typical
     - 0.904 to 1.088 V
     - cycles
   * - 3 uA boost, no resistor
     - typical
     - 0.943 to 1.054 V
     - cycles
   * - no boost
     - typical
     - 0.993 to 1.066 V
     - settles after 1.7 us, but the kick took VOUT to 0.69 V
   * - code 1 instead of 3, 10 uA boost
     - typical
     - 0.953 to 1.033 V
     - cycles
   * - 10 uA boost, 2.1 kOhm
     - typical
     - 0.974 to 1.034 V
     - settles late
   * - 10 uA boost, 3.1 kOhm
     - typical, slow_cold, fast_hot
     - 0.985 to 1.009 V, 0.984 to 0.999 V, 0.956 to 1.065 V
     - settles, settles, cycles at fast_hot
   * - 10 uA boost, 5.2 kOhm
     - typical, fast_hot
     - 0.998 to 1.001 V, 0.974 to 1.033 V
     - settles, cycles at fast_hot
   * - 10 uA boost, 8.2 kOhm
     - typical, slow_cold, fast_hot
     - 0.994 to 1.000 V, 1.000 to 1.017 V, 0.972 to 1.045 V
     - settles within 1.5 us at every corner

The resistor is now 8.2 kOhm (zero near 1.3 MHz, an 80 mV step from the boost). With 3.1 kOhm the regulation run at typical met the row with 10.1 mV, and with 8.2 kOhm with 13.7 mV (``signoff sim signoff/codra.toml regulation --corner typical``), with no PARK exit. At 5 mA (code 7) and 10 mA (code 14) the fixed-code bench with a 2 mA kick settles at typical with 8.2 kOhm. The load-step run at typical fell from 170 to 52.7 mV, and the wake-up at fast_hot settles in 1.29 us. At 0 mA the loops still wander (quiescent run, 0.97 to 1.18 V), which stays listed.

Parked-code search failing at slow_cold
---------------------------------------

In the accuracy bench, some slow_cold mismatch samples ran past the bench's 10 minutes. The search for 10 mA started at code 0 with an ideal 10 mA sink on VOUT, which pulls VOUT far below 0 V while nothing drives it, and the operating points at codes 0 to 2 failed through gmin and source stepping. The load now falls with VOUT below 0.8 V, as in the closed-loop benches, and each load starts from the code parked at the lighter load before it, as the controller does after a load step. Sample 1 at slow_cold, which failed before, now parks at 2, 14 and 27.

The sign-off run that followed still lost 10 of the 60 samples (8 at typical, 2 at fast_hot) to the time limit. Their operating points, started from zero, failed gmin and source stepping and fell back to ngspice's transient operating point, which took minutes each. A starting guess of VOUT at 1.0 V and VLO at 0.35 V (.nodeset) removed every fallback in typical samples 1 to 5, which now finish in about 3.5 minutes. With it the bench over the three corners finished every typical and fast_hot sample, but slow_cold samples 1, 12, 15 and 19 still failed, sample 19 in its very first operating point. With ``.option rshunt=1e12`` (1 TOhm from every node to ground, 1 pA at 1 V) each of the four converged without a fallback, with errors of 2.9, 1.1, 1.8 and 2.5 mV. The whole bench then finished all 60 samples in about 11 minutes on 8 cores, with no fallback and a worst error of 7.58 mV (fast_hot sample 5).

Undershoot of the 1 to 5 mA load step
-------------------------------------

Open, and listed. Three attempts at typical with ``signoff sim signoff/codra.toml load_step --corner typical``:

- 10 uA boost, no damping resistor: 170 mV, with the loops hunting at 1 mA before the step.
- 8.2 kOhm damping resistor: 52.7 mV. VOUT falls 44 mV within the first 100 ns of the ramp and then swings between 0.947 and 1.04 V until the ramp ends, settling at 1.0001 V.
- The same with PARK stepping up at once on "below", as first planned (a copy of the controller, not committed): 95.1 mV. Each "below" added a unit while the boost pulled VLO down, the code overshot, and the loops hunted between codes through the ramp.

The controller keeps the rule that steps up in PARK on "below" only with at_floor. With 3-sigma offsets planted (``make offsets``) the undershoot is 61.9 mV.

Power-down operating point at slow_cold
---------------------------------------

After the damping resistor went in, the powerdown bench at slow_cold stopped with "Transient op failed, timestep too small" at the clock gate's enable (``run``), although nothing in power-down depends on the resistor. The bench now gives ngspice a starting guess with every node that power-down holds low (``run``, VOUT and VLO), and the slow_cold run reads 1.10 uA.

Loop-gain search at slow_cold and 10 mA
---------------------------------------

The first clean-clone CI run with the starting guess and the shunt lost the phase-margin run at slow_cold and 10 mA. With one load given, the search still began at code 0 with 10 mA, and the operating point at code 2 (VOUT far below the window) failed through every fallback, so the run reached its time limit. The search now climbs through 0.5 and 5 mA first, as the accuracy search does, and reports only the load given.

CPU bench measured past its end
-------------------------------

The first ``make cpu`` run failed on its own figure: ``meas ... at = 1.1u`` sat on the last time point of a 1.1 us run and found nothing. The measure now reads VOUT at 1.05 us.

Relay cycle at fast_hot and 10 mA
---------------------------------

In the sign-off run of commit 5130ea4, the regulation bench at fast_hot parked the code at 7 for 10 mA while VOUT cycled between 0.94 and 1.06 V with a period of 60 ns, and VLO between 0.30 and 0.46 V (function 59.2 mV). VLO never reaches the floor, so PARK holds. The fixed-code bench at code 7 and 10 mA (``kick``, a copy with the load and the kick as parameters) shows the same cycle without the controller. A 1 mA kick settles (3.1 mV over the last microsecond), but a 3 mA kick or a 5 mA dip starts a cycle of 114 mV that lasts to the end of the run, with the schematic array and with the extracted one (118 mV). The slew boost's 10 uA flows through the 8.2 kOhm damping resistor, whose time constant with the VLO capacitors is 120 ns. Within one decision of a few tens of nanoseconds the boost only charges the gate load on VLO, so VLO moves about 5 mV/ns, and at 10 mA seven units at fast_hot turn that into milliamps.

Attempts, each on a copy of one block, with ``signoff sim`` on build configurations that replace that block's schematic:

.. list-table::
   :header-rows: 1

   * - attempt
     - fixed code, 10 mA, 3 mA kick (fast_hot)
     - fixed code 3, 0.5 mA, 1 mA kick
     - closed loop
   * - 3, 6 and 12 pF from VLO to VSS
     - 3.4, 2.1 and 4.1 mV, settles
     - 72.7 and 123.6 mV at fast_hot (3 and 6 pF), 12.0 and 34.1 mV at typical, cycles
     - not run
   * - boost 5 uA in both directions
     - 3.0 mV, settles (a 5 mA dip too)
     - 5.9, 0.5 and 3.7 mV at fast_hot, typical and slow_cold, settles
     - regulation at fast_hot 16.2 mV with no PARK exit, load step at typical 84.9 mV, wake-up at slow_cold 2.76 us
   * - boost 5 uA raising VLO, 10 uA lowering it
     - 3.1 mV, settles (0.14 mV after a 5 mA dip)
     - 11.9 and 4.6 mV at fast_hot and typical, settles
     - load step at typical 65.2 mV; regulation at fast_hot stopped with a time step too small at the controller's output bridge at 7.19 us

A weaker boost damps the cycle at 10 mA but slows the load step, and the capacitor on VLO brings back the light-load cycle that the resistor removed. After the comparator got its two-stage preamplifier (commit 962ae7f), the committed kick bench at code 7, 10 mA and a 3 mA kick (``signoff sim benches/records.toml kick --corner fast_hot --at code=7 --at iload=0.01 --at kick=3e-3``) settles, with 3.3 mV over the last microsecond, so the boost stays at 10 uA.

Supply rejection held by the loop's DC gain
-------------------------------------------

At 5 mA the parked-code bench gives 29.1, 26.5 and 26.6 dB at 1 kHz (typical, slow_cold, fast_hot, sign-off run of commit 5130ea4), against 30 dB. The loop gain at 1 kHz is 53 at typical with a crossover of 108 kHz, so the dominant pole sits near 1.8 kHz and the DC loop gain is only about 60. VLO parks just above the floor (0.32 V at typical, where the floor is 0.30 V), so the switches run in deep triode with gm/gds near 0.2 and the amplifier's output cascode is close to leaving saturation. Attempts, with ``signoff sim`` on copies of one block:

- One of the two compensation capacitors (7.35 pF) at typical: 29.3 dB, crossover 273 kHz, loop gain 56 at 1 kHz.
- Four capacitors (29.4 pF) at typical: 28.3 dB, loop gain 40 at 1 kHz. The rejection hardly follows the compensation, so it is set by the DC gain.
- The floor raised from 0.30 to 0.45 V (165 to 248 kOhm in codra_bias), so that at_floor adds units until VLO parks higher: 45.1, 43.3 and 29.3 dB, with a loop gain of 217, 229 and 254 at 1 kHz. At fast_hot the rejection stays low although the loop gain is high, so the ripple enters the amplifier itself there, which fits the leakage of the enabled drivers into VLO (about 0.1 uA at fast_hot). In the closed loop, with the boost at 5 uA raising VLO, the higher floor made the loops hunt between codes: 137, 75 and 222 mV of regulation error with 7 and 13 PARK exits at typical and slow_cold.

The floor stays at 0.30 V and the row stays on signoff/pending with these attempts.

Power-down operating point of the closed-loop benches
-----------------------------------------------------

A wake-up run at slow_cold on a copy of the bias block stopped in its first operating point with a singular matrix at divider tap 72. In power-down the divider string is open, so its taps float, and the committed blocks had converged there by chance. The regulation, load-step, wake-up and quiescent benches now put 1 TOhm on every node (``.option rshunt=1e12``, 1 pA at 1 V), as the parked-code bench does, and that wake-up run then finished (2.77 us).

Comparator offset of 2.5 mV at 1 sigma
--------------------------------------

The first comparator gave 2.5 mV at 1 sigma on the new comparator bench (24 values from 12 samples at typical). We split it by running the samples with mismatch on one group of devices at a time (mm_ok = 0 on the rest, 8 samples and both comparators each):

.. list-table::
   :header-rows: 1

   * - devices
     - 1 sigma
   * - latch cross-coupled pairs (1/0.2 and 0.6/0.2)
     - 1.87 mV
   * - preamplifier loads (PMOS 0.3/6.8)
     - 1.06 mV
   * - latch input pair (1/0.5)
     - 0.96 mV
   * - preamplifier pair (8/5)
     - 0.84 mV
   * - reset switches, SR latch, cascodes
     - 0.15 to 0.19 mV each

The preamplifier's gain was only about 7, so the latch's own offset of about 15 mV came through almost whole. The loads were the second cause: the kit draws width and length errors of 4 nm and 2 nm at 1 sigma for every device, whatever its area, so a 0.3 um load varies by 1.3% in width alone. Four times the latch area halved the latch's share (0.92 mV) for about 3 uA more, and lowering the latch inputs to 0.7 V brought it to 0.69 mV, but neither left room for the pair and the loads.

The preamplifier now has two stages. The first has a large NMOS pair, poly loads of 230 kOhm and a cascode, and the second an 8/2 pair with PMOS triode loads that set the latch inputs near 0.85 V. With a 40/4 first pair the gain was about 80 at typical, 115 at slow_cold and 30 at fast_hot, and the kick at the taps fell from 0.28 to under 0.15 mV. In the first version the samples with one group at a time gave 0.51 mV for the first pair, 0.54 mV for the second stage, 0.42 mV for the latch and 0.84 mV for the cascode, which left only 0.11 V across the pair. A wider cascode (0.5/1) and more gain in the second stage brought the whole to 0.585 mV (24 values at typical). With the 20/4 first pair that the phase margin asked for (next entry), the offset row (``signoff sim signoff/codra.toml cmp``) gives a mean and 3 sigma of -2.42 to +1.68 mV at typical, -2.16 to +1.54 mV at slow_cold and -2.94 to +2.09 mV at fast_hot, with a mean of -0.3 to -0.4 mV at every corner. The two stages take about 35 ns to settle, which shows as 3.5 to 4.2 mV of hysteresis in the ramp at 0.5 mV a cycle. VOUT moves under 1 mV in that time.

Loop phase margin lost to the comparator inputs
-----------------------------------------------

With the 40/4 first pair (160 um2 on each divider tap and on VREFF), the loop-gain bench at fast_hot and 0.5 mA gave 48.4 degrees, against 54.9 degrees with the first comparator in the same deck. The gates load fb_lo and fb_hi, one segment either side of the amplifier's tap, and add to the tap capacitance that the divider's feed-forward capacitor is sized against. In the same deck a 20/4 pair gave 52.6 degrees and a 12/4 pair 54.5 degrees. The pair is now 20/4 (0.62 mV at 1 sigma), which keeps the offset row with margin and costs about 2 degrees. A feed-forward capacitor sized for this load was not tried.

Single preamplifier stage without headroom
------------------------------------------

A single stage with 0.5 V across its loads reached a gain of 10 to 12, but then the latch inputs sit at 0.6 V at slow_cold and leave no room for the cascode. Without the cascode the first pair's gate-drain capacitance carried the latch kick to the taps, 3.1 mV at the tap and 1.1 mV at VREFF, and the 1 mV resolve test saw the wrong sign. A wide cascode in its place ran in triode (37 mV across it) and kicked as much.

Ramp trip points that did not match VOUT
----------------------------------------

With the large first pairs on VREFF and the taps, the ramp moves VREFF and the taps through the gate capacitance, so the VOUT at a trip point differed by up to 2.3 mV at the input between the rising and the falling ramp. The resolve test then set some inputs on the wrong side of the trip point. The bench now takes the trip points at the pins, and sets VOUT for the test from the taps and VREFF measured while VOUT is still held.

Upper comparator not settled after the jump
-------------------------------------------

VOUT moves 37 mV from the lower to the upper trip point in both runs, a 25 mV step at the taps. It reached VREFF through the preamplifier gates, and in the resolve run the input was still 4.8 mV short 100 ns later. In the ramp run at fast_hot, sample 14 started the upper ramp 2.5 mV off, and with 2.5 mV of lag the upper comparator flipped back only after the end of a 6 mV ramp. The upper tests now start 270 ns after the step, and the upper ramp 400 ns after it, over 8 mV.

Preamplifier turn-on kick
-------------------------

With the clock detector idle in the operating point, the preamplifiers turned on at the first clock edge and kicked VREFF and the taps by 6 to 9 mV, which took 300 ns to decay through the VREFF filter and the divider. The bench starts the detectors discharged (.ic), as after a running clock.

Amplifier offset and gain at fast_hot
-------------------------------------

The enabled array leaks about 0.12 uA into VLO at fast_hot, with a slope of about 0.13 uS. The offset that this gives is the leakage over the transconductance into VLO (about 13 uS), and the gain is that transconductance over the leakage slope and the output stage's own conductance. Without the array the amplifier gives 52.7 dB and 0.25 mV at fast_hot, so its own output stage already sits near 50 dB. The transconductance cannot rise alone, because with the 14.7 pF it sets the crossover of the analog loop. The attempts so far, each on the amplifier bench with the array:

.. list-table::
   :header-rows: 1

   * - attempt
     - offset, typical / fast_hot / slow_cold
     - gain, typical / fast_hot / slow_cold
     - result
   * - first amplifier
     - -0.18 / -9.48 / -0.15 mV
     - 52.7 / 38.3 / 52.3 dB
     - misses both rows at fast_hot
   * - slow path of nine units on each side, gate filters of about 80 us
     - 0.13 / 0.81 / -0.10 mV
     - 54.4 / 50.5 / 52.6 dB
     - rejected: after the amplifier saturates the slow path holds up to 11 uA for about 100 us, and VLO stayed on its floor against the slew boost
   * - the same, built of single wide devices
     - 26 mV at every corner
     - 57.2 / 48.9 / 59.8 dB
     - a wide NMOS carries more than nine 2 um units
   * - PMOS cascode on the source side
     - 6.6 / 6.5 / 7.6 mV
     - 55.1 / 50.7 / 52.8 dB
     - the source side was not what limited the gain
   * - first amplifier, NAND pull-ups 0.64 um long in the array
     - -0.12 / -1.18 / -0.15 mV
     - 52.9 / 45.7 / 52.3 dB
     - kept: the offset row is met at every corner (-3.27 to 1.26 mV at fast_hot), the gain is still short

The figures of the last row and of this paragraph come from a copy on top of commit b23968a: the amplifier bench (``signoff sim signoff/codra.toml ea --corner CORNER``, 20 samples), and two decks outside the project, one with a schematic unit and one with the drawn array, every unit enabled and VLO held at 0.45 V. A schematic unit held at VLO = 0.45 V gives the split at fast_hot. Its two pull-ups carry 3.58 of the unit's 3.88 nA but only 2.59 of its 3.86 nS. The rest is gate tunnelling, 0.25 nA and 0.98 nS in the switch and 0.04 nA and 0.30 nS in the pull-down stack, and it rises steeply with the oxide voltage. A longer pull-up takes off most of its current and nearly all of its slope (0.16 nA and 0.008 nS a device at 0.64 um against 1.79 nA and 1.29 nS), and at 0.64 um its contacts fall on every second switch column. The drawn array then drives 18.1 nA and 35.6 nS into VLO at fast_hot instead of 122.5 nA and 117.6 nS. The gate covers 90% of its swing to VIN 0.87 to 1.06 ns after EN or ON falls (0.16 to 0.32 ns at 0.13 um), and the array current at the floor has not moved.

The gate tunnelling stays, and with the output stage's own 29 nS it holds the gain near 46 dB. For 50 dB at fast_hot the output stage needs about seven times less conductance, or 1.6 times the transconductance with the 14.7 pF scaled alike to keep the crossover.

The psrr bench (``signoff sim signoff/codra.toml psrr --corner CORNER`` on the same copy) gives 23.2 dB at fast_hot and 5 mA with the long pull-ups against 26.6 dB before, at the same code and VLO (29.0 and 26.5 dB at typical and slow_cold, as before). The bench holds EN and ON on sources to ground, so VIN's ripple reached VLO through the transconductance of the short pull-ups (about 36 nS each at fast_hot), which the controller's drivers on VIN would not give. With EN and ON following VIN in a copy of the bench, the short and the long pull-ups give 22.7 and 22.9 dB.

Late decisions voided the run
-----------------------------

With the planted clock fault the ramp check printed its finding as an error line, and signoff voids a run on such a line, so the resolve row was not measured and the fault was not caught by a figure. The late-decision finding now prints without the word, the offset is then left out, and the resolve run measures the late delay (5.40 to 5.76 ns at the three corners).

Gate via pads without a cut
---------------------------

The first LVS run found every EN and ON input open (``port en0 lacks 1 sg13_lv_nmos gate, 1 sg13_lv_pmos gate``), and DRC found 64 Metal1 pads under the 0.09 um² minimum (M1.d). Magic fills a Via1 area with 0.19 um cuts inside a 5 nm border, so the 0.19 um wide areas drawn on the gate pads gave no cut at all, and the pads came to 0.084 um². Via areas are now 0.20 um and the pads reach 0.25 um below the via.

Cells left by an earlier run
----------------------------

After a via had been moved, DRC still found four Metal1 spaces of 0.17 um (M1.b) at the dummies' gate-bar vias. Magic's ``load`` reads a cell that is already on disk, and the script painted the new geometry over the old, so the via kept its old extent as well. The script now deletes its own cells before it draws them.

Well tie against the switch pSD
-------------------------------

With the VIN well tie 0.30 um above the switch diffusion, Magic's GDS writer reported 36 problems, without a reason, along a 30 nm strip between the tie and the switch's pSD (which reaches 0.30 um past the gate). KLayout's deck passed that layout, but the tie was moved 0.5 um clear and the writer is silent.

Strap drop at the floor
-----------------------

Sign-off extracts capacitance only, so the floor-current row does not see wire resistance. With ``parasitics = "rc"`` in a copy of the configuration, the first straps (Metal3 only, 4 um Metal4 end joins) gave 15.18 mA at ss, 1.14 V, 85 C against 16.58 mA without resistance, since both rows draw their current along the straps from the port at the left end and the bottom row also through the end joins. The straps are now Metal3 to Metal5 in parallel and the VIN and VOUT joins are 6 um of Metal5, which gives:

.. list-table::
   :header-rows: 1

   * - corner
     - capacitance only (mA)
     - with wire resistance (mA)
   * - typical
     - 31.74
     - 29.53
   * - slow_cold
     - 16.97
     - 16.04
   * - slow_cold at 85 C
     - 16.58
     - 15.69
   * - fast_hot
     - 68.18
     - 62.07

At slow_cold the switches then see 130 mV on average instead of 140 mV. The far unit loses 5.9 mV on VIN and 4.6 mV on VOUT along the straps, and the rest drops in each unit's contacts, vias and Metal2 stripes. Feeding VIN and VOUT from the top metals above the straps, rather than at one end, would shorten the strap part.

The bias bench stops at every corner
------------------------------------

Every bias run, the typical corner too, ends with the ngspice error "Too few parameters for subcircuit type codra_ea (instance: xxea)" and prints no figure. The amplifier gained the ports ``below`` and ``above`` for its slew boost, and the bias bench still instantiates it with the older list of eleven nodes. The first crossings record took the bias figures from a copy of the deck with both ports tied to ground (boost off). The bench now holds both decisions low on its ``xea`` line.

A dry run of the target starts the sub-make
-------------------------------------------

``make -n crossings`` printed the commands and then tried to write commit.txt into a folder that did not exist yet. Make runs a recipe line that holds ``$(MAKE)`` even under ``-n``, and that line also writes the wall time and the list of figures. Nothing was simulated and nothing was written. A dry run should be read for its commands only.

The comparator bench changed during the first run
-------------------------------------------------

The comparator bench was being rewritten while the crossings ran. The first run started at 04:29 on the committed deck, which we checked by comparing the control section of every comparator run.sp against the committed file. A typical reference run made at 04:37 picked up the rewritten deck (it prints ``least_overdrive_mv`` and no ``pd_ua``), so it was discarded, and the final crossings and reference runs were made at 05:37 on one version of every file.

The array's current into VLO, first attempt
-------------------------------------------

The deck that measures the array's current into VLO at 0.45 and 0.46 V (outside the project) stopped with "RHS invalid" and "&g_ns: no such variable". A second ``op`` opens a new plot, and a vector of the first plot is no longer in scope. The first current is now kept in a control variable with ``set``, as the amplifier bench does for its floor voltage.

The amplifier's current into VLO printed nothing
------------------------------------------------

A copy of the amplifier bench with a 0 V source in series with the array's VLO pin printed an empty ``array_vlo_na``. The bench's ``save`` line keeps only the nodes that its figures use, so the source's branch current was never stored. The current was taken from the separate array deck above instead.

The drawn array has no hierarchical device names
------------------------------------------------

Once the sign-off configuration simulated the extracted array, the crossings configuration got the same ``[[cell]]`` entry, and the array deck that reads the pull-up current stopped with "no such device or model name n.xarray.xu0.xpu_en.nsg13_lv_pmos". Magic extracts the array flat (X0, X1 and so on), so a unit's devices can't be named. The extracted run reads only the total current and conductance into VLO, and the split between the pull-ups and the switch gates comes from the schematic array.

The amplifier's falling slew at typical
---------------------------------------

With the extracted array, ``signoff sim signoff/codra.toml ea --corner typical`` prints ``slew_down_us = 2.82`` and ``boost_ua = 2.37``, against 0.674 and 29.1 on the schematic array. The falling slew itself has not changed. at_ceiling stops the boost at 1.84 us, VLO drops 41 mV in 18 ns and crosses the 90% level, and the bench's ``meas`` of the falling start has no delay, so it fires there instead of after the step at 4 us. A ``td`` at the falling step would measure the slew itself; the bench is not mended yet, so the typical column of the crossings note carries the figure with this explanation.

The comparator bench no longer prints its idle current
------------------------------------------------------

The rewritten comparator bench (uncommitted, blob 535082f) has no ``pd_ua``, so the final crossing runs have no comparator figure for the power-down budget. The first run, on the committed bench, has it for every crossing, and the note quotes that run for it.

Closed loop after the two-stage comparator and the extraction
-------------------------------------------------------------

CI's clean-clone run of commit 673e278, the first with both the two-stage comparator and the extracted array, gave a regulation error of 54.1 mV at typical (13.7 mV on commit 5130ea4), 12.4 mV at slow_cold and 125.7 mV at fast_hot, and undershoots of 135.1, 84.3 and 201.2 mV. The wake-up run at fast_hot ended outside the 2% band. The waveforms have not been read yet, so the cause is not known. The two-stage preamplifier adds about 35 ns to every decision, which lengthens the delay around the slew-boost relay. The first step is a regulation run with the first comparator on the extracted array, which separates the two changes.

We read the waveform of the regulation run at typical at 0.5 mA. The code stays parked at 3, and VOUT falls 25 to 40 mV under the window before the sink boost acts. Each decision comes 60 to 70 ns after VOUT passes a window edge, because the preamplifier's first pole (about 44 ns) lags a slow input by about its time constant. The boost then moves the array current by about 0.5 mA at once, which carries VOUT through the window in under 20 ns, and the relay cycle of the hunting at light load is back with that delay in the loop. The divider's lag is not the cause. The light-load bench (``signoff sim benches/records.toml light_load --corner typical``, 3 us into 0.5 mA, error and code over the last microsecond) on build configurations that replace one block gave:

.. list-table::
   :header-rows: 1

   * - circuit (working tree on top of commit cb5a7c1)
     - error
     - peak to peak
     - code
   * - as landed
     - 54.1 mV
     - 104.0 mV
     - 3
   * - feed-forward capacitor 6.6 pF
     - 51.2 mV
     - 100.6 mV
     - 3
   * - as landed, reltol 1e-3 instead of 1e-4
     - 76.4 mV
     - 147.5 mV
     - 4
   * - new TRACK exit and divider with 3.56 pF
     - 66.5 mV
     - 129.1 mV
     - 4
   * - the same with a preamplifier of a third of the load resistance and three times the tail current
     - 0.5 mV
     - 0.9 mV
     - 3

The fix is the faster preamplifier, held by the comparator's latency row. The run with reltol 1e-3 took half the CPU but parked at another code, so the closed-loop benches keep 1e-4.

Operating points lost with the two-stage comparator
---------------------------------------------------

In the same run the powerdown bench at slow_cold failed its operating point (transient operating point, time step too small), and accuracy sample 4 at slow_cold failed the operating point at 5 mA after the 0.5 mA search had parked at code 2. Both converged on commit 5130ea4, with the first comparator and the schematic array. The powerdown bench has no 1 TOhm shunt yet, unlike the closed-loop benches, so the shunt is the first thing to try there.

The powerdown bench now includes the 1 TOhm shunt of the closed-loop benches, and its slow_cold run reads 1.10 uA (``signoff sim signoff/codra.toml powerdown --corner slow_cold``, 584 s of CPU). The parked-code search now changes the code and the load through their sources with ``alter`` and no ``reset`` (each point still starts with gmin stepping). With it, slow_cold samples 1 to 4 finish (worst 3.28 mV, sample 4 at 1.44 mV) in 604 s of CPU for the four.

Divider taps lagging a VOUT step
--------------------------------

The feed-forward capacitor (2.1 pF) was sized for the 0.9 pF of tap capacitors alone. The comparator preamplifier pairs and the amplifier pair add their gates to the taps, so the first divider step bench (benches/divider_step.sp, ``signoff sim signoff/codra.toml divider_step --corner typical``) found every tap 14.5 to 15.4% short of its resistive share 10 ns after a 20 mV VOUT step. The capacitor is now 3.56 pF, which puts the taps within 1.22% at every corner (doc/records.rst).

The two-stage comparator (three first-stage tails, a 4/1 second pair) added gate load on the taps again, and the clean-clone CI run of commit 347585f read 3.72% at fast_hot against the 2% of the divider_tap_step row. The capacitor was not resized when the comparator changed. It is now 3.87 pF (50.8 um), which gives 0.37%, 1.33% and -1.33% at typical, slow_cold and fast_hot in the divider step bench (doc/records.rst). Whenever a block that loads the taps changes, the divider step bench is rerun with it.

Controller decisions late for the falling edge
----------------------------------------------

The first routed controller (ORFS ``make finish`` with flow/config.mk on the working tree on top of commit cb5a7c1, the comparator decisions arriving 4 ns after the rising edge) missed setup by 0.78 ns in the flow's own report at the kit's slow corner. The path ran from ``above`` through an input buffer and eight gates to a code register, because the decision was one block of logic with the comparator readings at its start. Each register's next value is now worked out from the registers for each reading (below, above, inside the window), and the reading selects one at the end, and the flow buffers only the output ports. ``make flow`` then gave -0.21 ns with the 5% derate, because synthesis still shares one select across the 32 enables and puts three gates ahead of its fan-out (a tighter ``abc -D 1000`` gave the same netlist). The comparators now get 3.5 ns of the half cycle, which the comparator_budget row holds (they resolve in 0.41 to 0.99 ns at every corner and crossing), and the slack is +0.30 ns.

Controller clock root over its fanout limit
-------------------------------------------

With 100 um between clock buffers, the tree of the routed controller had no buffer between its root and 16 leaf buffers, against the kit's fanout limit of 8. At 50 um the tree gets a middle level, and the limit checks at the slow and fast corners are clean.

Comparator latency of the two-stage preamplifier
------------------------------------------------

The latency row of the comparator bench asks for a decision within 15 ns of the input passing 2 mV beyond its trip point on a 0.6 mV/ns ramp. The committed comparator takes about 50 ns at typical, because its first stage puts 230 kOhm against the 16 um2 gates of the second stage (first pole near 44 ns) and the second stage's triode loads add about 8 ns. A ramp tracks each pole with a delay of its time constant, and the wait for the next clock edge uses up to 10 of the 15 ns, so the two stages together must stay near 7 ns. Three copies of the comparator were run on the bench (doc/records.rst):

- Three times the first-stage current into a third of the load, and twice the second-stage current, gave 25 ns at about 15 uA a comparator. The doubled triode loads kept their channel capacitance on the latch inputs.
- A 4/1 second-stage pair cut the first stage's load to about a third and gave 15.7 and 16.7 ns (typical, slow_cold).
- One 0.3/3.5 load a side in the second stage gave 13.2, 14.3 and 12.5 ns on the four-phase sweep, but 15.8, 16.8 and 15.1 ns once the phases between are counted, and the offset row missed at fast_hot with -4.11 to 3.45 mV. The smaller second-stage pair is divided by a first-stage gain that fell with the lower load.

The second attempt is the committed comparator. Its bench (``signoff sim CONFIG cmp --corner CORNER`` on a build configuration with the copy, working tree on top of commit c33b601) meets the offset row at every corner (-2.79 to 2.29, -2.59 to 2.05 and -2.91 to 2.74 mV at typical, slow_cold and fast_hot, 20 samples each), the 4 ns resolve row (0.66, 0.92 and 0.47 ns) and the 3.5 ns budget, and gives 15.7, 16.7 and 15.0 ns of latency, so the latency row stays listed. The third attempt's closed loop at 0.5 mA (light-load bench at typical) settled within 0.5 mV. The next step for the latency is more first-stage current with a larger input pair, within 20 uA a comparator, which adds gate load on the taps.

Model agreement refused
-----------------------

The model bench (``signoff sim signoff/codra.toml model --corner CORNER``, run through model/model_bench.tcl on the working tree on top of commit cb5a7c1) refuses the comparison at typical and fast_hot, so model_agreement has no value there. Parked at 1 mA with the rules as built, the transistors cycle in PARK at a fixed code before the step: 0.931 to 1.071 V at code 4 (typical) and 0.872 to 1.132 V at code 3 (fast_hot), with "below" and "above" decided in every few hundred nanoseconds and the boost driving VLO through the 8.2 kOhm resistor. This is the kick of design review fault 17: the resistor's step on VLO times the array's gm, held for the comparator's latency of about 30 ns, carries VOUT across the 36 mV window. The model, with the same parameters from its block simulations, shows the same cycle at typical (0.930 to 1.072 V). Since the two-stage comparator went in, the 8.2 kOhm damping no longer holds the light-load loop, and the undershoot of a step started from such a cycle depends on its phase.

The model's undershoot started from the transistors' state at 2.2 us, compared although the bench refuses it, differs by 18.1% at typical; this figure is not the row's and depends on the cycle's phase. At slow_cold the transistors park quietly (1.003 to 1.010 V), so the comparison can run there, but its block simulations stopped in the array sweep (a grid-size slip in the script, since mended) and no figure was made. The fix is in the loop (the fixed fast help of Loop dynamics, candidate d, or a smaller kick), not in the bench.

With the two-stage comparator the transistors park quietly at 1 mA before the step at every corner, and the bench on commit f683567 compares all three (5.84, 1.90 and 3.82% at typical, slow_cold and fast_hot, doc/records.rst).

Regulation plateaus too short for the floor timer
-------------------------------------------------

With the faster preamplifier of the third comparator attempt and the controller's 32-cycle floor timer, the regulation bench (``signoff sim CONFIG regulation --corner CORNER`` on a build configuration with that comparator, working tree on top of commit c33b601, 8 us runs of 3203 to 3323 s of CPU) held 0.5 mA within 0.5 mV at typical and slow_cold, and gave 11.1 mV at fast_hot (125.7 mV in CI on commit 673e278). At typical it gave 70.8 mV and at slow_cold 31.7 mV with 4 PARK exits. In both the 100 ns load edge leaves TRACK parked a few units short, and PARK adds the rest one at a time on the floor timer, at least 32 cycles apart. At slow_cold the code climbed from 18 to 25 over the 2.5 us after the 10 mA edge, so the settled windows 1.5 us after each edge caught the climb. At typical the climb at 10 mA passed through a relay cycle between 0.93 and 1.05 V that ended about 2 us after the edge. The bench now holds the 5 and 10 mA plateaus 3 us before their windows (10.6 us in all). The closed loop with the committed comparator, which is about 3 ns slower than that attempt, was not run at 5 and 10 mA before CI.

Model bench's tap deck at slow_cold
-----------------------------------

In the clean-clone CI run of commit 347585f the model bench at slow_cold stopped in its tap-step block simulation: the transient operating point failed with a time step too small at the clock node, so the bench printed no figure there. The closed-loop benches met the same failure at slow_cold before they got the 1 TOhm node shunt, which the tap deck lacked. The deck that CI wrote, rerun by hand with ``.option rshunt=1e12`` added (ngspice with the kit's start-up file), finished without an error, so model/extract.tcl now writes the shunt into it. The whole model bench has not been rerun with it.

Relay cycle at 10 mA and fast_hot
---------------------------------

The clean-clone CI run of commit 347585f gave 63.7 mV of regulation error at fast_hot. The regulation bench at fast_hot on commit b23968a (``signoff sim signoff/codra.toml regulation --corner fast_hot``, 10.6 us, about 80 minutes of CPU) gave 63.6 mV, and its waveform shows where it comes from:

- At 0.5 mA the code parks at 2, VLO sits at 0.755 V, above the 0.735 V ceiling flag, and VOUT stays within 0.9855 to 1.0031 V.
- At 5 mA the code parks at 4 and VOUT holds within 0.9984 to 0.9996 V.
- At 10 mA the code climbs from 4 to 7 within 200 ns of the edge and parks there. From then to the end of the run, 4 us later, VOUT cycles between 0.937 and 1.054 V with a period of 60 ns, and VLO between 0.309 and 0.464 V, with the code fixed.

The 10 mA cycle is the relay cycle of design review rows 14 and 17 at heavy load. At fast_hot seven units carry about 1.4 mA each, so the boost's step on VLO through the damping resistor moves the array current by more than the window holds within a comparator latency. The damping and the boost are chosen with the loop's rules on the model, which must show no cycle at 10 mA at every corner.


PARK up-step candidates rejected on the model
---------------------------------------------

The candidate rules for the PARK up-step were run on the model with ``make model-rules`` (doc/records.rst, PARK up-step rule on the model), with the block parameters of the model bench at the three corners. Each was tried with the boost at 10, 5 and 2.5 uA and the damping resistor at 1, 0.5 and 0.25 of its value, and the floor moved up by 0.05 and 0.1 V. Undershoot in mV, nominal with the worst over the 3-sigma offset signs in parentheses.

.. list-table::
   :header-rows: 1

   * - rule
     - typical
     - slow_cold
     - fast_hot
     - cause
   * - as built, boost 10 uA
     - 50.1 (54.9)
     - 44.8 (57.5)
     - 54.1 (68.9)
     - the step waits for VLO to reach the floor, and the loops hunt at 1 and 5 mA after a release
   * - as built, damping 3.9 kOhm
     - 37.0 (44.9)
     - 33.8 (43.9)
     - 38.0 (49.3)
     - wake-up at slow_cold 2.83 us with offsets, 16 to 19 mV of error after the 0.5 mA pulse
   * - (a) two "below" in a row, boost 10 uA
     - 144.6 (163.0)
     - 33.6 (90.9)
     - 182.4 (203.4)
     - hunts, code ratchets to 32
   * - (a) boost 2.5 uA
     - 35.9 (53.7)
     - 39.8 (46.9)
     - 41.3 (52.2)
     - 47 to 54 mV with offsets, 14 to 72 mV peak to peak at 0 mA (81 mV with offsets)
   * - (b) tap 58, a step a loop latency, boost 10 uA
     - 47.5 (150.8)
     - 40.5 (52.3)
     - 182.8 (199.3)
     - hunts at typical with offsets and at fast_hot
   * - (b) boost 5 uA
     - 45.0 (53.3)
     - 44.5 (57.3)
     - 46.8 (66.1)
     - 53 to 66 mV with offsets, and fast_hot hunts after the step with offsets (161 mV)
   * - (c) edge near -26 mV, boost 10 uA
     - 148.3 (163.6)
     - 38.4 (42.5)
     - 182.6 (200.0)
     - hunts
   * - (c) edge near -26 mV, boost 2.5 uA, a step every 3 cycles
     - 37.8 (53.7)
     - 42.2 (53.2)
     - 41.3 (52.2)
     - 52 to 54 mV with offsets, and it needs a third comparator and a 160-segment divider
   * - (d) fast help 300 uA, boost 10 uA
     - 122.2 (206.6)
     - 59.9 (176.3)
     - 188.1 (239.8)
     - hunts, wake-up not reached in 4.9 us at typical and fast_hot

The loop latency for (b) and (c) was tried as 2, 3 and 4 cycles between steps, with no better figure than the rows above. (b) and (c) place the third comparator in the model with the same preamplifier and offset as the lower one, on a tap of 58/56 (b) and 115/112 (c) of the amplifier's tap.

With the boost at 10 uA every rule that steps on "below" without at_floor hunts. The boost's first effect is its current through the damping resistor, 80 to 125 mV on VLO, which the array's gm turns into milliamps at the higher codes, so each unit added at full drive lifts VOUT over the window, "above" kicks VLO back up, and VOUT falls under the window again. The code only climbs, because a down-step needs at_ceiling. A fast help of 300 uA moves VOUT by about 23 mV in the 20 ns that a decision stays set after VOUT returns, more than half the window, and with 300 to 400 uA the 0.5 mA cycle is back (error after the pulse 17 to 21 mV, 38 mV peak to peak at 0 mA).

A fast help with the rule as built (no step on the first "below") gave 41.8 to 60.2 mV nominal and a wake-up of up to 2.43 us. Its waveforms were not read. Moving the floor up by 0.05 or 0.1 V changed no undershoot by more than 0.1 mV and slowed the wake-up (up to 2.6 us with the damping halved).

Model beyond the array sweep at slow_cold
-----------------------------------------

The first rule runs gave an overshoot of 0.76 to 8.1 V after the 10 to 0.5 mA release at slow_cold, above VIN. The model's unit table stops at VOUT = 1.1 V there (VIN is 1.14 V), and the interpolation held the last row's current for any higher VOUT, so the array kept sourcing. Above the table the unit is now taken as a resistor whose current falls to zero at VIN, and the overshoot is 121 to 132 mV. The model has no figure for the switches' reverse current above VIN, so overshoots that reach VIN are not to be trusted.

Main job without the drawn array
--------------------------------

``make`` on a fresh clone of commit 03e4a46 stopped after 2 s: the regulation bench found no build/layout/codra_array.gds, because the target depended on the controller's build alone and every bench simulates the array's extraction. Every make target that simulates the whole circuit (regulation, signoff, step-down, cpu, offsets, model-params) now depends on the layout too. On a fresh clone of commit b23968a ``make`` then took 4210 s of wall time and 4059 s of CPU and gave 5.7 mV of regulation error at typical.

Ripple row reading a settling tail at slow_cold
-----------------------------------------------

The stretch row ripple (peak-to-peak VOUT over the 5 mA window, 5.5 to 6.5 us) read 4.43 mV at slow_cold in the clean-clone CI runs of commits 347585f and f683567, and 5.51 mV in that of commit f23135e, after the 3.87 pF divider and the 0.64 um pull-ups came in. The waveform of that run shows no ripple. After the 5 mA edge at 3.1 us the floor timer adds units until 4.5 us (code 14), each step lifts VOUT to about 1.017 V, and the amplifier then pulls VOUT down with a time constant near 1 us, from 1.0113 to 1.0058 V across the window. The row therefore reads how far the climb's tail reaches into the window, and any change that moves the last floor-timer step by a few cycles moves it. Regulation runs at slow_cold on copies of commit 6427711 with each change taken back (``signoff sim signoff/codra.toml regulation --corner slow_cold``, about 65 minutes of CPU each) gave 4.37 mV of ripple with the 3.56 pF divider, but with 37.3 mV of regulation error and 2 PARK exits, and 5.57 mV with the short pull-ups. The divider moved the climb, and taking it back breaks the park_exits and divider_tap_step rows.

The plan's regulation bench holds each plateau until it has settled and measures it over the following microsecond, and at slow_cold the 5 mA plateau had not settled by 5.5 us. The tail falls with a time constant near 2 us, not 1 us (3.7, 3.1 and 2.4 mV in successive half microseconds from 5 us). The bench now holds 5 mA until 8 us, measures it from 7 to 8 us and the 10 mA plateau from 11.1 to 12.1 us, and runs to 12.1 us (commit 94d0f17). At slow_cold (``signoff sim signoff/codra.toml regulation --corner slow_cold`` on that commit, 84 minutes of wall time with seven other runs on the 8 cores) it gives 2.52 mV of ripple, 8.76 mV of regulation error and no PARK exit, with codes 4, 14 and 29 as before. The window still holds the last of the same tail (1.0039 to 1.0013 V), so the figure bounds the ripple from above. The slow settling itself is a property of the linear loop after each floor-timer step and is unchanged, and the closed-loop runs cost about 14% more CPU.

Fast help cycling at full code on the model
-------------------------------------------

The fast help of 150 uA with the boost at 2.5 uA passed every rule case on the model, but the 1 ms profile at fast_hot cycled by 159 mV at 7.5 mA (doc/records.rst). The up-step on the first "below" drove the code to 32, where the ceiling flag never fires and the array's gm of 62 mA/V turns the boost's step on the damping resistor into 1.1 mA. Withholding the up-step while at_ceiling and the damping at 0.875 of its value end the cycle on the model, and the profile's worst error (17 to 19 mV at slow_cold and fast_hot) is then set by the supply ripple on the heavy plateaus. The rule cases alone were not enough to choose a rule, so a candidate must also hold the profile before it is built.

Offsets planted in the mild direction
-------------------------------------

``make offsets`` plants the amplifier's 4 mV so that VOUT regulates low, on the belief that this deepens the undershoot. The load step with it on commit e71987b gave 48.6 mV at typical, below the 57.8 mV without offsets, with VOUT settled at 0.9957 V. On the model the undershoot is worst with the amplifier regulating VOUT high. The script's direction has not been changed or rerun yet, and the row is listed on signoff/pending.


Wide single-finger PMOS in the kit model
----------------------------------------

A single sg13_lv_pmos finger wider than about 16 um carries less current as it gets wider. At L = 0.5 um, VSG 0.5 V and VSD 0.6 V at typical, 16 um gives 26 uA, one 32 um finger 5.5 uA, and four 8 um fingers (or ng=4) 56.8 uA. The sink boost's stop pair (xbk_a, xbk_b, 32 um) is the only device of the project in that range. Drawn with ng=4, the ea bench at typical gave the same gain (52.91 dB) and offset, and moved the floor after the sink boost from 0.15194 to 0.15179 V and the falling slew from 2.816 to 2.801 us (``signoff sim signoff/codra.toml ea --corner typical`` with and without the change on commit c4310a0), because the pair runs in weak inversion. The change was taken back before the session's clean-clone CI run, so that the circuit there is the one of the last green run, and waits on the pending list for the next change of codra_ea (it is in on branch fast-help).

Fast help on transistors
------------------------

The rule chosen on the model, built with its blocks on branch fast-help (commit a323a9b, doc/records.rst), failed on transistors at every corner: wake-up in 2.03, 2.28 and 2.46 us, and 57.1, 46.9 and 113.0 mV of undershoot (typical, slow_cold, fast_hot), against 0.30, 0.60 and 1.06 us and 33.4, 31.5 and 37.5 mV on the model. The waveforms show two causes, and neither is in the model.

- The code ramp of the wake-up overshoots. In the load-step runs VOUT reaches 1.141, 1.068 and 1.251 V, and in the wake-up runs at fast_hot 1.120 V. Only the source boost lowers the array's current then, by lifting VLO from the sink's rail, and at 2.5 uA that takes 1.5 to 2 us, against about 0.5 us at 10 uA. The sink help (150 to 200 uA) is smaller than the surplus of the array, so VOUT falls at only 20 to 80 mV/us. At fast_hot the load step starts while VOUT is still falling from 1.25 V, and the ramp then holds a relay cycle of about 130 ns between 0.964 and 1.048 V until 3.47 us.
- Once VOUT is back, it sits at the upper edge of the window (1.016 V at typical and slow_cold) instead of at 1.0 V. VLO stays at the floor, so the floor timer adds a unit every 32 cycles or so; each unit lifts VOUT over the window, and the sink help pulls it back inside within a few nanoseconds, before the source boost has moved VLO. The amplifier's linear path (about 0.6 uA) is left to lift VLO, which takes microseconds.

The model's rule cases report a wake-up within 2% of 1.0 V but not the overshoot of the ramp, and the model bench compares only the load step, from the transistors' state after the wake-up. The next attempt compares the model with the transistors on the wake-up first, and then tries a source boost that stays at 10 uA while the sink boost is cut. The branch is kept for that; main keeps the rule as built.

Asymmetric boost on the model and on transistors
------------------------------------------------

Commit 95baf3d on branch fast-help (the fast help, the up-step on the first "below" unless at_ceiling, and the slew boost at 2.5 uA each way) put the source half of the boost back to 10 uA and kept the sink half at 2.5 uA. The model bench's block simulations then gave 9.74, 9.13 and 10.38 uA of source boost (typical, slow_cold, fast_hot), and ``make model-rules`` gave undershoots of 33.4, 31.5 and 151.3 mV and wake-ups of 0.35, 0.60 and 0.56 us. ``make model-profile`` cycled by 299.8 mV at fast_hot. On the model the 1 to 5 mA step at fast_hot gives 151.3 mV (162.6 mV with offsets) and ends at code 32 in a relay cycle of 0.85 to 1.08 V: each "above" lifts VLO by about 64 mV through the damping resistor, VOUT falls under the window, and the first "below" adds a unit, so the code ratchets up. Typical and slow_cold are unchanged on the model, apart from a 94.8 mV cycle at typical at 5 mA approached from 10 mA with offsets of 3, -3 and -4 mV.

On transistors (the wake-up decks that signoff sim wrote, run with ngspice directly with VLO, the flags and the enables saved) the wake-up at fast_hot shows both halves of that. The ramp overshoots to 1.106 V at 325 ns (code 3), and the 10 uA source lifts VLO from 0.046 to 0.32 V and brings VOUT inside the window by 586 ns, against 1.5 to 2 us with 2.5 uA. After that every "above" kicks VLO up by 60 to 80 mV and VOUT drops to 0.96 to 0.99 V. After the floor timer's step at 1.14 us (code 4, VOUT 1.082 V) the swings grow, the first "below" at 1.43 us steps the code up, and the code climbs from 5 to 18 by 2.6 us with VOUT between 0.90 and 1.10 V, so the run ends outside 2%. At typical (2.05 us) and slow_cold (2.29 us) the ramp stops under the window (code 4 at 0.98 V, code 6 at 0.95 V). VLO then stays near the floor, and the floor timer adds a unit every 340 to 610 ns. Each unit lifts VOUT to 1.024 to 1.042 V, and "above" chatters until the next step, which sets the wake-up: the last exits from 2% are at 2.15 and 2.39 us. At typical the comparator reported "above" with VOUT at 0.957 to 0.987 V between 336 and 436 ns; VREFF was not saved, so the cause was not read. The load step at fast_hot was stopped unfinished after 85 minutes and gave no figure, and the load step at typical was not run.

The source boost at 10 uA removes the slow recovery from the ramp's overshoot but brings back the hunting of a 10 uA boost with the up-step on the first "below", at fast_hot on both the model and the transistors.

Step-down operating point at slow_cold
--------------------------------------

``make step-down CORNER=slow_cold`` on commit 6b33115 stopped at once with "Transient op failed, timestep too small", and the deck gave no figure. The step-down deck was the one closed-loop deck without benches/shunt.inc, so the divider's open taps in power-down had no DC path, as the regulation and model decks had found before. The deck includes it since commit 306bbc4, and the runs at slow_cold and fast_hot then finished (doc/records.rst, Load steps down to 0.5 and 0 mA). The typical run found its operating point without the shunt.

Model bench lost the controller in a checkout path with capitals
----------------------------------------------------------------

``.ci/run`` on a clone in a ``mktemp -d`` folder (``/tmp/tmp.ZTRZ1Uq38v/x``, commit 766860b) failed the model_agreement row at all three corners: the transistor step's ngspice printed "/tmp/tmp.ztrz1uq38v/x/build/rtl/codra_ctrl.vvp: Unable to open input file" at typical and hung at the start of the transient at slow_cold, both threads of the d_cosim shim waiting on each other, until the bench's 60-minute time-out. ngspice lowercases d_cosim's ``sim_args``, and the model bench wrote the controller's image there as an absolute path; signoff's own decks link the image into the run folder under a lower-case name and were not hit. The model bench now does the same (model/extract.tcl, ``rooted``). A 20 ns cut of that transistor-step deck run from ``/tmp/CapsTest/X`` loaded the controller and finished with the link, and printed the same error with the absolute path. Earlier CI runs used clones in lower-case paths.

PARK keeps the heavier load's units after the load falls
---------------------------------------------------------

PARK removes a unit only with at_ceiling, and that flag turns where the NAND pull-down stops passing VLO (0.74, 0.60 and 0.94 V at typical, slow_cold and fast_hot, where a unit carries 2.5 to 3.3% of its current at the floor flag). After the load falls, the amplifier lifts VLO only as far as the lighter load needs, which stays well under that point, and with fast transistors at 1.14 V and 85 C the amplifier cannot reach it at all. The code that the heavier load needed therefore stays. The benches that climb in load park near the lowest code that carries each load, so until the load-fall bench and the parked-code search after 10 mA were added nothing read the fault. The load-fall bench (``signoff sim signoff/codra.toml load_fall``, the deck of commit 0a5f429, with xtrtol 5 at slow_cold and 7 elsewhere) and the search (``loopgain_fall``, commit c237b1c) gave:

.. list-table::
   :header-rows: 1

   * - case
     - code kept
     - VLO on the light plateau
     - figure
   * - typical, 10 to 5 mA
     - 14
     - 0.476 V
     - 85.4 mV, VOUT cycling by 164.9 mV
   * - typical, 10 to 0.5 mA
     - 14
     - 0.712 V
     - 73.3 mV, cycling by 101.4 mV
   * - slow_cold, 10 to 5 mA
     - 28, climbing from 26 when the load fell
     - 0.405 V
     - 107.9 mV, cycling by 172.8 mV
   * - slow_cold, 10 to 0.5 mA
     - 28
     - 0.579 V
     - 0.75 mV
   * - fast_hot, 10 to 5 mA
     - 7
     - 0.594 V
     - 105.7 mV, cycling by 203.8 mV
   * - fast_hot, 10 to 0.5 mA
     - 7
     - 0.901 V
     - 38.6 mV, cycling by 68.6 mV, with xtrtol 5 in CI on commit d81e2d6 (1.04 mV with xtrtol 7); the search keeps code 6, with 32.7 deg of phase margin
   * - fast transistors, 1.14 V, 85 C, 10 to 0.5 mA
     - 17
     - 0.765 V
     - 18.8 mV, VOUT held at the window's upper edge by the boost

At 14 units each comparator decision, which moves VLO by the boost's 10 uA through the 8.2 kOhm damping resistor, changes the array current by milliamps within one comparator latency, so VOUT crosses the window and the other comparator fires a few cycles later. At fast_hot the 10 mA code already holds that cycle at 10 mA (Relay cycle at 10 mA and fast_hot), and it goes on at 5 mA.

Attempt 1 gave at_ceiling its own comparator at a park-band edge, a reference 0.47 of the way from vfloor to a PMOS replica's threshold gate voltage, and kept the old comparator for the boost alone (branch ceiling-band, commit f3ea05c, doc/records.rst, Park band for at_ceiling). The flag turns where a unit carries 0.37 to 0.39 of its floor current at all four corners, and in DC searches PARK then keeps code 1 at fast_hot and code 2 at 1.14 V after 10 to 0.5 mA. It does not mend typical from 10 to 5 mA, where code 14 lies inside the band. The kick bench there cycles from code 10 at 5 mA and from code 16 at 10 mA, so PARK would need a band ratio under 1.51 at 5 mA, while with any ratio under 2 it hunts between codes 1 and 2 near one floor unit of load. A band alone cannot meet both, and the boost's step is the second cause. In the closed loop (the same comparator on top of commit b6493cb, branch band-closed-loop, commit 861588c, ``signoff sim`` one corner at a time) the band took the code down to 1 or 2 after 10 to 0.5 mA, with 6.60 mV at typical, 0.36 mV at fast_hot and 2.07 mV at fast_hot and 1.14 V, and the search's phase margin at 0.5 mA after 10 mA read 73.4, 86.2 and 54.1 deg (typical, slow_cold, fast_hot). From 10 to 5 mA at typical the code stayed at 15 and VOUT cycled as before (85.23 mV). That attempt was not run with mismatch, at the other load-fall points, or against the other rows.

Attempt 2 is the fix. It keeps attempt 1's band comparator, rebuilt from its record (commit b9656e7, turning at 0.36 to 0.38 of the floor current at the four corners), and splits the boost's current into legs that en4, en8 and en16 switch off as the code climbs (10, 5, 2.5 and 1.25 uA above codes 0, 4, 8 and 16), so that one decision moves the array current by about as much at every code (commit a7bad85). The kick bench at typical (2 mA for 100 ns, swing over the last microsecond) showed the cause first. Code 12 at 5 mA cycled by 151.7 mV with 10 uA and settled to 4.6 mV with the mirror cut to 5 uA. With the legs it read:

.. list-table::
   :header-rows: 1

   * - corner, load, code
     - swing
   * - typical, 5 mA, 14
     - 1.96 mV
   * - typical, 5 mA, 20
     - 1.10 mV
   * - typical, 10 mA, 24
     - 2.63 mV
   * - fast_hot, 10 mA, 7
     - 2.05 mV
   * - fast_hot, 5 mA, 7
     - 0.40 mV
   * - slow_cold, 5 mA, 28
     - 47.2 mV, the settling from the bench's start

At slow_cold the kick bench starts with VLO at 0.16 V, and the 1.25 uA boost takes 2.4 us to carry it to 0.40 V, after which VOUT settles without a cycle. The load-fall bench and the search after 10 mA on commit a7bad85 (``signoff sim``, one corner and point at a time) gave:

.. list-table::
   :header-rows: 1

   * - case
     - code, heavy and light plateau
     - figure
   * - typical, 10 to 5 mA
     - 14, 14
     - 0.62 mV
   * - typical, 10 to 0.5 mA
     - 14, 2
     - 0.53 mV
   * - slow_cold, 10 to 5 mA
     - 22.6 on average, 24
     - 0.61 mV
   * - slow_cold, 10 to 0.5 mA
     - 22.6 on average, 3
     - 9.37 mV, VOUT moving by 6.8 mV
   * - fast_hot, 10 to 5 mA
     - 7, 7
     - 0.35 mV
   * - fast_hot, 10 to 0.5 mA
     - 7, 1
     - 0.057 mV
   * - fast transistors, 1.14 V, 85 C, 10 to 5 mA
     - 17, 17
     - 3.17 mV
   * - fast transistors, 1.14 V, 85 C, 10 to 0.5 mA
     - 17, 2
     - 2.50 mV
   * - phase margin at 0.5 mA after 10 mA, typical, slow_cold, fast_hot
     - 2, 3, 1
     - 73.4, 83.2 and 54.1 deg
   * - phase margin at 5 mA after 10 mA, same corners
     -
     - 92.7, 95.6 and 87.5 deg

The slow_cold point at 0.5 mA is the closest to its limit. Those runs took 40 to 44 minutes each with six or seven other runs on the cores, and a 3 us copy of the typical deck took 896 s of CPU against 838 s for the circuit before the change.


Attempt 2 was reverted once (commit 2f4db6e), because its regulation run at slow_cold did not finish within the 200-minute guard (163 CPU-minutes when it was stopped, with up to ten runs on the 8 cores). With the legs the floor timer's climb is slower, since after each added unit VOUT stays above the window longer (about 0.5 us a step instead of 0.36 us), and the climb is longest at slow_cold. The closed-loop benches then took the load-fall bench's simulator settings (doc/records.rst, Simulator settings for the closed-loop benches), and with them the same run finished in 54 minutes with 11.05 mV of error, no PARK exit and 2.05 mV of ripple (``signoff sim`` on commit fdf9808), so attempt 2 was restored.


Load-fall runs stopped at slow_cold with xtrtol 7
-------------------------------------------------

The load-fall deck first ran with reltol 1e-3 and xtrtol 7, and both slow_cold runs stopped at 4.146 us on "Timestep too small", with VOUT at 1.014 V, code 24 and no edge near. The cause is the looser truncation tolerance on the XSPICE devices. Copies cut to 4.6 us passed that point with either setting alone and with xtrtol 5, so the deck runs with reltol 1e-3 and xtrtol 5 (doc/records.rst, Load-fall bench settings).

Amplifier bench stops at slow_cold with the boost legs
-------------------------------------------------------

In the clean-clone CI run of commit a61c802 the amplifier bench's nominal run at slow_cold read its DC gain (52.34 dB) and then stopped in the slew transient on "Timestep too small" at node ibias, at 1.84 us, 0.84 us after the bench asserts "above" with every boost leg on (en4, en8 and en16 tied low). ``signoff sim signoff/codra.toml ea --corner slow_cold`` on the same commit stops at the same point. The typical and fast_hot runs finish, and so did the slow_cold run in the CI run of commit d81e2d6, before the legs and the park band.

A copy of the deck that writes ibias, nbias, VLO and at_ceiling (in build/study, not committed, on commit 94c2471) shows what happens first. The boost carries VLO from 0.16 V to 0.61 V by 1.69 us, and from there VLO cycles between about 0.57 and 0.62 V with a period near 65 ns, as the boost's source half stops at its threshold and starts again. Each turn moves nbias, from which the legs are mirrored, by about 20 mV (0.411 to 0.451 V) and ibias with it, and the run stops on the third turn. So the boost's stop hunts at the top of VLO's range at slow_cold and kicks the shared bias node.

A second probe copy (VLO, vcz, vceil, cfb, raise, nbias and ibias, on commit 7f6626c) showed the cause. The stop comparator sensed VLO, and VLO carries the boost's own drop across the 8.2 kOhm damping resistor. Near the ceiling the running boost lifted VLO over vceil, and once the boost stopped VLO fell back under it by that drop (0.620 to 0.585 V within 7 ns at 1748 ns, with vcz at 0.567 V), so the boost restarted about 24 ns later. vcz gained only about 10 mV a turn, so the stop kept re-arming. Each raise edge switched the source mirror's reference (xbs_ref) at its source and kicked nbias by about 30 mV, and the solver failed at node ibias on the third restart. The same relay ran at typical (11 further edges) and fast_hot (17), and on commit d81e2d6 before the legs, without stopping those runs. At typical it made the falling slew read 2.83 us and the boost current 2.84 uA, because the falling edge's start fell inside the relay.

Sensing vcz, the capacitor side of the resistor, which the boost's drop does not move, stops the source half once for each "above" (commit 6f82981). vcz equals VLO at DC, so every DC and AC figure of the ea bench stayed the same (gain 52.915, 52.344 and 45.756 dB at typical, slow_cold and fast_hot), the slow_cold run finished, and the falling slew read 0.642, 0.709 and 0.590 us. VLO then peaks 5 to 15 mV above the DC ceiling before it settles, because the stop waits for vcz. In the clean-clone CI run of commit 5147a3b, with this change and the four-finger array, the regulation run at slow_cold followed another path from 0.9 us into the wake-up (VLO peaked at 0.5115 V instead of 0.5052 V), parked at code 4 at 0.5 mA with VLO about 1.5 mV higher than before, and PARK removed a unit at 2.02 us, inside the settled window. VOUT dipped by 30.9 mV, so the function row read 30.9 mV at slow_cold with one PARK exit, and the wake-up at slow_cold did not settle within its 2.6 us run. The change was taken back (commit 37bef81), so the amplifier bench stops at slow_cold again. Code 4 at 0.5 mA and slow_cold sits inside the park band (a unit carries 0.125 mA against 0.37 of its 0.53 mA floor current), so PARK's step down is due there, and a unit removed at that load takes VOUT out of the window. The kick on nbias comes from switching the boost references at their sources, which design review 16 asks to avoid, and it stays open with the loop's rules.

CI past the landing bound
-------------------------

The landing CI run of commit b24303d, whose circuit and benches were those of e5dbf46, went past 7200 s and did not land, although e5dbf46 itself had landed in 6503 s. On 2026-12-25 and 2026-12-26 this machine took 2.3 to 2.4 times the CPU of earlier runs for the same work (doc/records.rst, Simulator settings for the closed-loop benches). The closed-loop decks and the model bench's transistor step now run with reltol 1e-3 and xtrtol 5, which cut the regulation run from about 165 to about 50 CPU-minutes. The clean-clone CI run of commit a61c802, with the park band and the boost legs as well, still took 8880 s and 1067 CPU-minutes on this machine, so the bound is not met (ci_wall and ci_cpu in signoff/pending).

A profile of the cpu bench at typical (perf, 30 s) put 57% of the time in psp103.osdi and 16% in libm under it, so a closed-loop run costs about what its MOSFET count does, and the extracted array held 432 of the macro's 689 MOSFETs, 288 of them the switches' 2 um fingers. A copy of that deck's extracted netlist with each unit's parallel fingers merged into one device ran 0.4 us in 245 s of CPU instead of 367 s, with the same VOUT to 7 digits. We drew each unit's switch as four single-finger devices of 4.06 um (commits 7189bce and e56f850), each with a source and a drain column of its own, so that every Metal2 stripe still carried a quarter of the unit's current (1.9 mA/um at the fast_hot floor, as before). The extracted array then held 288 MOSFETs and carried 31.72, 17.01 and 67.92 mA at the floor (31.74, 16.97 and 68.18 before). The 10 us load-fall run at slow_cold and 0.5 mA took 39.1 minutes of CPU with this drawing and 47.5 with the old one, each with four to six other runs on the cores, and in the clean-clone CI run of commit 5147a3b, stopped after about 60 minutes, the regulation, load-step and wake-up runs took 28 to 39% less CPU per simulated microsecond than in that of commit a61c802. We first drew one four-finger device, whose two inner source stripes each carried half the unit's current (3.8 mA/um at the floor), and split it for that reason. The drawing moved the closed-loop waveforms at slow_cold: PARK removed a unit inside the regulation bench's 0.5 mA window (PARK's step down at 0.5 mA leaves the window at slow_cold, below), and in the clean-clone CI run of commit 3c120c0, with the boost stop back on VLO, the regulation run at slow_cold stopped on a timestep too small at 12.37 us, in the fall from 10 to 5 mA, and the 0.5 mA load-fall run at 3.16 us. The cause of those stops was not read. The drawing was taken back (commits b6cc5ae and 68bf1d1), so the circuit is again that of commit a61c802.

The benches were cut where a run computed nothing that a row reads: the comparator's offset samples ramp the lower comparator alone, its latency has a run of its own, the accuracy samples skip the small-signal sweeps, the power-down bench stops at 200 ns, and the regulation run ends with the fall to 5 mA, which takes three 10 us load-fall runs out. Each change gave the figures of the CI run of commit a61c802 at typical, where the row reads the same simulation (the commit messages give them).

The landing CI run of commit 1447ae8 went past 7200 s again and did not land. Against commit 472047d (6116 s in its clean-clone CI run) it added the load-fall deck's xtrtol 4, with which the slow_cold load-fall run goes on for its whole 10 us instead of stopping at 2.43 us, and the controller bench, which now builds. Two cuts followed. The parked-code search solves each code once and searches PARK's climb, with the same codes and figures to every digit (README, Simulation cost). The power-down run holds a 1 ns maximum step instead of the 0.1 ns that ngspice takes from its print step, which moved pd_current by at most 0.5% (commit 0400022).

PARK's step down at 0.5 mA leaves the window at slow_cold
---------------------------------------------------------

In the clean-clone CI run of commit 5147a3b the regulation run at slow_cold read 30.9 mV of error and one PARK exit in the 0.5 mA window. A 3 us copy of the deck on commit 37bef81 (the four-finger array with the boost stop on VLO, in build/study, not committed) gives the same 30.937 mV and one exit, so the array's drawing moved it and the boost stop did not. The old drawing gave 11.05 mV in the same bench (``signoff sim`` on commit 77f5103's circuit).

Read from that copy's waveform: the wake-up parks at code 4, and VLO creeps from 0.4375 to 0.4389 V while VOUT settles from 1.0054 to 1.0020 V. At 2.02 us at_ceiling has held for 16 cycles and PARK removes a unit with VOUT inside the window. The removed unit carried about 0.125 mA, so VOUT falls at 0.5 mV/ns while VLO stays at 0.438 V, because the amplifier is far slower. "below" fires after VOUT crosses the window's lower edge, and the sink boost pulls VLO to 0.35 V about 30 ns later, by which time VOUT is at 0.9705 V. A second, smaller dip follows at 2.28 us (0.9787 V), and VOUT then settles at code 3 near 0.997 V.

The old drawing's run held code 4 through the window with VLO at 0.4376 V, just under the flag, so the function row at slow_cold was met by a margin of about 1.5 mV of VLO. Code 4 at 0.5 mA lies inside the park band at slow_cold, and PARK's step down is due there, so a longer plateau or a mismatch sample can take the same step. A unit removed at 0.5 mA takes VOUT out of the window, because nothing acts until VOUT has crossed the lower edge and the decision has passed the comparator's latency. It is not mended. The four-finger drawing was taken back, so the circuit again holds code 4 through the window, but the step down at light load must stay inside the window before any change that moves the slow_cold wake-up can land.

The step is not confined to 0.5 mA or slow_cold. On the shed bench (3 mA falling to 0.5 mA at 1 mA/us, signoff sim on commit d8eb994) every step down that PARK takes leaves VOUT at 0.968, 0.973 and 0.930 V at typical, slow_cold and fast_hot. The fall holds VOUT near 1.022 to 1.026 V, so most steps are taken on "above" after 4 cycles of at_ceiling. At slow_cold two steps are taken in the hold at 0.5 mA on the 16-cycle rule, with VOUT at 0.996 and 0.995 V, and fall to 0.973 and 0.970 V. At fast_hot, where a unit at the band edge carries 648 uA, the steps from code 3 to 2 and 2 to 1 fall to 0.930 and 0.933 V. The shed_dip row reads these steps and is on signoff/pending. A first feedforward, buckets shared onto vcz after the step (recorded runs, Step down by PARK: feedforward studies), lifted the lowest VOUT to 0.985, 0.993 and 0.943 V. It missed at fast_hot because a step taken on "above" leaves the source boost on for 10 to 16 ns after it, and at code 4 and typical it lifted VOUT to 1.0317 V, because one bucket size serves codes 1 to 4. It stayed on its study branch.

Attempt 2 (study branches shed-bucket to shed-bucket7, commits 892a838 to 1969d9a, not on main; figures in recorded runs, Step down by PARK: feedforward studies) holds a bucket at vfc, a copy of vfloor at ten times its current, and shares it with vcz for about 30 ns from the fall of parked, so VLO moves by (vcz - vfloor) Cb / (Cc + Cb) within about 10 ns of the step, before VOUT leaves the window. Legs selected by en1, en2, en3, en8 and en16 give Cb for the code after the step, and the steps to codes 2 and 1 need more than 0.7/n. With 11.5 and 6.3 pF at codes 1 and 2 the shed bench read 9.8 mV at typical and 11.0 mV at fast_hot (slow_cold, whose steps stay above code 2, read 6.8 mV with the same legs there). Holding the source boost off during the pulse made the dips worse, because TRACK then took a second step 30 ns after PARK's. Cause of the take-back: code 4 at 5 mA and fast_hot has two states, a quiet one and the 82 mV relay cycle of the boost's full 10 uA. The regulation run parks there after the 0.5 to 5 mA edge with or without the feedforward, and the share at the wake-up's step down moves its path so that it settles in the cycle (49.2 mV against 15 mV, commit a47f407). Fix: none on main yet; the feedforward waits for that cycle to be mended.

Relay cycle at code 4 and fast_hot
----------------------------------

With the boost legs, codes 1 to 4 kept the boost's full 10 uA, so one decision moved VLO by about 82 mV at once through the 8.2 kOhm damping resistor. At fast_hot a unit carries 1.73 mA at the floor against 0.77 mA at typical, and four units at 5 mA then swing the array current across the comparator window within one comparator latency. Code 4 at 5 mA had two states there, a quiet one and a relay cycle. The relay bench (the core frozen at code 4 and 5 mA, both comparators driving the boost, read from 0.5 to 1 us after its operating point) read 51.0 mV, VOUT between 0.968 and 1.051 V. The wakeup_hold bench (woken into 5 mA with 1 pF on IBIAS and the release 200 ns into the run) parked at code 3, the floor timer added the fourth unit at 1.13 us, and VOUT cycled by 82.6 mV until the run stopped on "Timestep too small" at 3.57 us. The regulation bench reaches code 4 at 5 mA through its 0.5 to 5 mA edge and settles in the quiet state, so the function row did not show the cycle.

Attempts, each a study commit run with ``signoff sim`` one bench at one corner (relay: code 4, 5 mA, fast_hot; wake-up: the wakeup row's bench):

.. list-table::
   :header-rows: 1

   * - attempt
     - relay, code 4
     - wake-up
   * - both halves at 5 uA from code 4 (branch fix-legs, commit 97c2678)
     - 9.58 mV, settling
     - 2.09 us at typical against 1.75 us before; wakeup_hold 2.0 mV at fast_hot
   * - every leg of both halves one code earlier (branch fix-legs-shift, commit c039e9d)
     - the same legs at code 4
     - 1.24 us at fast_hot; not run at typical, where code 4 changes as in the row above
   * - sink half at 5 uA from code 4 (branch fix-legs-snk, commit d28b9c8)
     - 6.16 mV, settling
     - 2.06 us at typical
   * - source half at 5 uA from code 4 (branch fix-legs-src, commit c43bdfc)
     - 4.04 mV, settling
     - 1.75, 2.47 and 1.24 us (typical, slow_cold, fast_hot), against 1.75, 2.47 and 1.39 us before

The wake-up's floor-timer climb at typical passes code 4 and needs the sink half's 10 uA to carry VLO down to the floor after each added unit; the source half at code 4 does not change it. Fix: the source half's 5 uA leg is switched off by en3 (from code 4), and the sink half keeps it to code 4 (en4). The frozen-code runs on the circuit before the fix read 10.5 mV at code 2 and 3 mA, 4.1 mV at code 3 and 5 mA, and 3.8 and 3.9 mV at codes 14 and 15 and 10 mA at fast_hot, and 10.4 mV at code 8 and 5 mA and 13.5 mV at code 16 and 10 mA at typical, each VOUT settling from above with a swing under 4.2 mV. Code 8 at 10 mA and fast_hot, with 5 uA in both halves before and after the fix, did not finish within 60 minutes of signoff sim, so whether it cycles is not known (signoff/pending, relay_map). With the source legs one code earlier at every step (branch fix-legs-srcshift, commit 22de674) that case settles, 12.8 mV with a 5.9 mV swing.

In the clean-clone CI run of commit 472047d, with the fix, the load-fall run at slow_cold (10 mA from the release, falling to 0.5 mA) stopped on "Timestep too small" at 2.426 us, and ``signoff sim`` on the same commit stops at the same time. Its waveform up to the stop climbs through code 4 at 0.31 us with VOUT at 0.36 V, where only the sink half runs, and VOUT first passes the window at code 17, where both halves carry the same 1.25 uA as before the fix. The stop is in the wake-up into 10 mA, 2.6 us before the fall that the fall_error row reads. In the CI runs of commits c28f1ae and 42898a6 the same run finished with 9.37 mV.

Fix: the load-fall deck alone runs with xtrtol 4. On the circuit of commit 431e658 with that setting (branch study-lf-x4, commit 2c68902, ``signoff sim`` one corner a run, not a CI run) the fall_error row read 0.53, 10.19 and 0.17 mV (typical, slow_cold, fast_hot) and fall_error_low_supply 1.84 and 3.17 mV (0.5 and 5 mA at 1.14 V), each met; xtrtol 3 gave 9.36 mV at slow_cold (branch study-lf-x3, commit ce350f7).

Relay bench at code 8 and 10 mA made no progress
------------------------------------------------

The relay bench at fast_hot, code 8 and 10 mA did not finish within 60 minutes of ``signoff sim``, while code 4 at 5 mA takes about 7 minutes. ``rusage all`` on a 40 ns copy of the deck put 392 of its 443 s in the matrix factor: ngspice's default solver had reordered the matrix into 107862 fill-in non-zeroes against 15256 in the circuit. Fix: the frozen-code study ran that case with ``.option klu`` in a copy of the deck, which took 375 s for the whole microsecond (recorded runs, Frozen codes on the relay bench). The relay bench and the CI decks keep the default solver, whose fill-in stays under 3000 on the decks that were checked, so the same stall can come back at another code or after a netlist change, and a time-out then gives the row no value.
