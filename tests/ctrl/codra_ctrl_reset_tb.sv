// Reset test of the CODRA controller: no output may be unknown after reset or after a PD release.
`timescale 1ns/1ps

module codra_ctrl_reset_tb;

  logic        clk_source = 1'b0;
  logic        clk;
  logic        pd;
  logic        below;
  logic        above;
  logic        at_floor;
  logic        at_ceiling;
  logic [31:0] en;
  logic        on;
  logic        aen;
  logic        parked;

  int unknowns = 0;
  int samples  = 0;
  int seed     = 32'h5eed0c0d;

  codra_ctrl dut (.*);

  // CLOCK AND GATE
  always #5 clk_source = !clk_source;

  codra_clock_gate gate (.clk_source, .pd, .clk);

  // HELPERS
  function automatic int random_below(int limit);
    seed = seed ^ (seed << 13);
    seed = seed ^ (seed >>> 17);
    seed = seed ^ (seed << 5);
    return int'({1'b0, seed[30:0]} % limit);
  endfunction

  // A reduction XOR is unknown when any bit is.
  task automatic sample(input string where);
    samples++;
    if ((^{en, on, aen, parked}) === 1'bx) begin
      unknowns++;
      if (unknowns <= 10)
        $display("UNKNOWN at %0t %s: en %b on %b aen %b parked %b", $realtime, where, en, on, aen, parked);
    end
  endtask

  task automatic unknown_inputs;
    below      = 1'bx;
    above      = 1'bx;
    at_floor   = 1'bx;
    at_ceiling = 1'bx;
  endtask

  // Known decisions and flags that drift, as the comparators and clamps give them.
  task automatic known_inputs;
    if (random_below(6) == 0) begin
      below = 1'(random_below(2));
      above = below ? 1'b0 : 1'(random_below(2));
    end
    if (random_below(20) == 0)
      at_floor = 1'(random_below(2));
    if (random_below(20) == 0)
      at_ceiling = 1'(random_below(2));
  endtask

  // Holds PD for a while with every input unknown, sampling the outputs on
  // the free clock, then releases it between edges.
  task automatic reset_and_release(input real hold_ns);
    #(0.05 * random_below(200));
    pd = 1'b1;
    unknown_inputs();
    #0.5;
    sample("right after PD rose");
    #(hold_ns);
    sample("at the end of power-down");
    @(posedge clk_source);
    #(0.1 * random_below(95));
    pd = 1'b0;
    below      = 1'b0;
    above      = 1'b0;
    at_floor   = 1'b0;
    at_ceiling = 1'b0;
    #0.5;
    sample("right after the release");
    repeat (120) begin
      @(posedge clk_source);
      #1 known_inputs();
      @(negedge clk_source);
      #1 sample("after a falling edge");
    end
  endtask

  // STIMULUS
  initial begin
    unknown_inputs();
    pd = 1'bx;
    #3;
    pd = 1'b1;
    #0.5;
    sample("after the first reset");
    #40;
    reset_and_release(20.0);
    for (int trial = 0; trial < 24; trial++)
      reset_and_release(0.3 + 0.5 * random_below(60));
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
