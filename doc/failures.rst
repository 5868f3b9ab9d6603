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
