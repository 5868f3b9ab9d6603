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

Open. With the 10 uA boost, the regulation run at typical holds 0.998 V at 5 mA and 0.992 V at 10 mA with no PARK exit, but at 0.5 mA VOUT cycles between 0.91 and 1.09 V every 0.5 us (error_mv 91.8), the load-step run hunts at 1 mA (undershoot_mv 170) and the quiescent run swings between 0.81 and 1.19 V at 0 mA. Two causes were seen in the waveforms:

- Each "below" decision in PARK used to add a unit at full drive while the boost also pulled VLO to the floor. A unit at the floor carries more than 1 mA at typical, so at light load every step overshot the window. PARK now steps up on "below" only with at_floor set, which brought the park exits inside the settled windows to zero but did not stop the cycle.
- At 0.5 mA the code parks at 3, and the boost and the linear path swing VLO between 0.48 and 0.64 V. The ceiling flag trips near 0.77 V at typical, above what VLO reaches there, so the down-step that would bring the code to 1 never comes. The boost and the output capacitor form a relay loop with two integrators, which cycles unless the linear path damps it.

The fixes to try next are a ceiling flag threshold that VLO reaches under the boost, a boost that stops a few cycles after the decision changes, and compensation switched with the code.
