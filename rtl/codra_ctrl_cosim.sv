// Vector wrapper of the controller for d_cosim in ngspice.
`timescale 1ns/1ps

// The outputs are split in two vectors because d_cosim's Icarus interface
// drops every bit above bit 31 of a vector port.
module codra_ctrl_cosim (input logic [5:0] din, output logic [31:0] en, output logic [2:0] status);

  logic on;
  logic aen;
  logic parked;

  codra_ctrl ctrl (
    .clk        (din[5]),
    .pd         (din[4]),
    .below      (din[3]),
    .above      (din[2]),
    .at_floor   (din[1]),
    .at_ceiling (din[0]),
    .en         (en),
    .on         (on),
    .aen        (aen),
    .parked     (parked)
  );

  assign status = {parked, aen, on};

endmodule
