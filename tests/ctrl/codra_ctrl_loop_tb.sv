// Closed-loop bench of the CODRA controller around the real-number model, for Icarus and Verilator.
`timescale 1ns/1ps

module codra_ctrl_loop_tb;

  logic clk_source = 1'b0;
  logic clk;
  logic pd;
  real  iload_ma   = 0.0;
  real  vin_v      = 1.2;
  real  vout_v;

  int failures = 0;
  int checks   = 0;

  codra_model model (.clk(clk), .pd(pd), .iload_ma(iload_ma), .vin_v(vin_v), .vout_v(vout_v));

  codra_ctrl_monitor monitor (
    .clk        (clk),
    .pd         (pd),
    .below      (model.ctrl.below),
    .above      (model.ctrl.above),
    .at_floor   (model.ctrl.at_floor),
    .at_ceiling (model.ctrl.at_ceiling),
    .en         (model.ctrl.en),
    .on         (model.ctrl.on),
    .aen        (model.ctrl.aen),
    .parked     (model.ctrl.parked)
  );

  // CLOCK AND GATE
  always #5 clk_source = !clk_source;

  codra_clock_gate gate (.clk_source, .pd, .clk);

  // HAND-OFF RECORDS
  // What the controller saw on each sample of the wake-up, for the cases of
  // the design review's hand-off faults.
  logic sample_below;
  logic sample_above;
  int   below_then_above = 0;  // TRACK samples that read above right after below
  int   floor_at_park    = 0;  // PARK entries with at_floor still set
  int   up_steps_above   = 0;  // PARK up-steps taken with VOUT above the window
  int   code_before      = 0;
  logic was_parked       = 1'b0;
  logic was_on           = 1'b0;
  logic last_below       = 1'b0;

  always @(negedge clk) begin
    sample_below = model.ctrl.below;
    sample_above = model.ctrl.above;
    #0.2;
    if (!pd) begin
      if (was_on && !was_parked && last_below && !sample_below && sample_above)
        below_then_above++;
      if (model.ctrl.parked && !was_parked && model.ctrl.floor_sync[1])
        floor_at_park++;
      if (was_parked && $countones(model.ctrl.en) > code_before && sample_above && !sample_below)
        up_steps_above++;
      code_before = $countones(model.ctrl.en);
      last_below = sample_below;
      was_parked = model.ctrl.parked;
      was_on     = model.ctrl.on;
    end
  end

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s (code %0d, parked %b, VOUT %.4f V)", $realtime, message,
               $countones(model.ctrl.en), model.ctrl.parked, vout_v);
    end
  endtask

  task automatic wake(input real load_ma, input real settle_ns);
    pd = 1'b1;
    iload_ma = load_ma;
    #200;
    @(posedge clk_source);
    #3 pd = 1'b0;
    #(settle_ns);
  endtask

  // STIMULUS
  initial begin
    pd = 1'bx;
    #1 pd = 1'b1;

    // wake-up into 5 mA
    wake(5.0, 3000.0);
    check(model.ctrl.parked, "not parked 3 us after the release at 5 mA");
    check(vout_v > 0.98 && vout_v < 1.02, "VOUT outside 2% 3 us after the release at 5 mA");

    // wake-up into 0.5 mA, steps to 5 and 10 mA and back down to 0 mA
    wake(0.5, 3000.0);
    check(model.ctrl.parked, "not parked 3 us after the release at 0.5 mA");
    for (int index = 0; index < 100; index++)
      #10 iload_ma = 1.0 + 0.04 * (index + 1);
    #2000;
    for (int index = 0; index < 10; index++)
      #10 iload_ma = 5.0 + 0.5 * (index + 1);
    #2000;
    for (int index = 0; index < 10; index++)
      #10 iload_ma = 10.0 - 1.0 * (index + 1);
    #3000;
    check(model.ctrl.en[0], "no unit left at 0 mA");

    // supply step at 5 mA
    wake(5.0, 2500.0);
    vin_v = 1.14;
    #1500;
    vin_v = 1.32;
    #1500;

    check(monitor.checks > 1000, $sformatf("the monitor made only %0d checks", monitor.checks));
    check(up_steps_above == 0, $sformatf("%0d PARK up-steps with VOUT above the window", up_steps_above));
    $display("loop_monitor_checks = %0d", monitor.checks);
    $display("loop_parks = %0d", monitor.parks);
    $display("loop_park_exits = %0d", monitor.park_exits);
    $display("below_then_above = %0d", below_then_above);
    $display("floor_at_park = %0d", floor_at_park);
    $display("failures = %0d", failures + monitor.failures);
    $finish;
  end

endmodule
