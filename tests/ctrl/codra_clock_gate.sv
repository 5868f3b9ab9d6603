// Latch-based clock gate of the controller benches, like the kit's clock-gate cell.
`timescale 1ns/1ps

module codra_clock_gate (input logic clk_source, input logic pd, output logic clk);

  logic gate_open = 1'b0;

  // The gated clock stops low and restarts with a whole high phase.
  always @(clk_source or pd)
    if (!clk_source)
      gate_open = !pd;

  assign clk = clk_source && gate_open;

endmodule
