* In power-down the divider string is open and its taps float, so the operating point met a
* singular matrix at slow_cold. 1 TOhm on every node (1 pA at 1 V) gives each tap a DC path.
.option rshunt=1e12
