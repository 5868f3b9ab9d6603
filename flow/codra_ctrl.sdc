current_design codra_ctrl

# CLOCK
# The gated 100 MHz clock. Every register runs on its falling edge.
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# COMPARATOR DECISIONS
# The comparators fire on the rising edge and their decisions are registered
# on the falling edge, so the comparator and the controller share half a
# cycle. The comparator gets 3.5 ns of it, which the comparator_budget row
# holds, and the controller the rest.
set_input_delay -max 3.5 -clock clk [get_ports {below above}]
set_input_delay -min 0.3 -clock clk [get_ports {below above}]
set_input_transition 0.2 [get_ports {below above at_floor at_ceiling pd}]

# ASYNCHRONOUS INPUTS
# The clamp flags enter through two-stage synchronisers. PD resets every
# register and stops the clock at the macro input, and its release reaches the
# sequence only through its own two-stage synchroniser.
set_false_path -from [get_ports {at_floor at_ceiling pd}]

# OUTPUTS
# A step must have reached the array before the comparators sample again on
# the next rising edge, half a cycle later.
set_output_delay 2.0 -clock clk [get_ports {en[*] on aen parked}]
set_load 0.005 [get_ports {en[*] parked}]
set_load 0.1 [get_ports on]
set_load 0.02 [get_ports aen]
