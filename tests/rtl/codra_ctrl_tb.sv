// Self-checking Icarus testbench of the CODRA controller.
`timescale 1ns/1ps

module codra_ctrl_tb;

  logic        clk_source = 1'b0;
  logic        gate_open;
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

  int failures = 0;
  int edges    = 0;
  int parks    = 0;
  int exits    = 0;

  codra_ctrl dut (.*);

  // CLOCK AND GATE
  // The gate is latch-based like the kit's clock-gate cell, so the gated
  // clock stops low and restarts with a whole high phase.
  always #5 clk_source = !clk_source;

  always_latch
    if (!clk_source)
      gate_open = !pd;

  assign clk = clk_source && gate_open;

  // PARK BOOKKEEPING
  always @(posedge parked) parks++;
  always @(negedge parked) if (!pd) exits++;

  // HELPERS
  function automatic int code_of(logic [31:0] value);
    return $countones(value);
  endfunction

  // Icarus 13 returns 1 from $isunknown on a known concatenation, so the
  // outputs are checked through a reduction XOR instead.
  function automatic bit known(logic [34:0] value);
    return (^value) !== 1'bx;
  endfunction

  function automatic bit thermometer(logic [31:0] value);
    return value == 32'((64'd1 << $countones(value)) - 1);
  endfunction

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s (code %0d, on %b, aen %b, parked %b)",
               $time, message, code_of(en), on, aen, parked);
    end
  endtask

  // One clock cycle: the comparator latches settle after the rising edge,
  // and the outputs are read just after the falling edge.
  task automatic cycle(input logic below_value, input logic above_value);
    @(posedge clk);
    #1;
    below = below_value;
    above = above_value;
    @(negedge clk);
    #1;
    edges++;
    check(known({en, on, aen, parked}), "output unknown");
    check(thermometer(en), "code is not a thermometer");
  endtask

  task automatic cycles(input int count, input logic below_value, input logic above_value);
    repeat (count) cycle(below_value, above_value);
  endtask

  task automatic power_down;
    #2 pd = 1'b1;
    #1;
    check(known({en, on, aen, parked}), "output unknown in power-down");
    check(en == '0 && !on && !aen && !parked, "power-down did not reset the outputs");
  endtask

  // Releases pd between clock edges and checks the OFF to BIAS to TRACK timing.
  task automatic wake;
    int aen_edge;
    int on_edge;
    aen_edge = 0;
    on_edge  = 0;
    @(posedge clk_source);
    #3 pd = 1'b0;
    for (int edge_index = 1; edge_index <= 14 && on_edge == 0; edge_index++) begin
      cycle(1'b1, 1'b0);
      if (aen && aen_edge == 0)
        aen_edge = edge_index;
      if (on && on_edge == 0)
        on_edge = edge_index;
      check(en == '0 || on, "code moved before TRACK");
    end
    check(aen_edge == 3, $sformatf("aen rose on falling edge %0d, expected 3", aen_edge));
    check(on_edge == 11, $sformatf("on rose on falling edge %0d, expected 11", on_edge));
    check(!parked, "parked during wake-up");
  endtask

  // Raises at_ceiling after a rising edge and counts the edges, from the first one that samples
  // it, until the code leaves from_code.
  task automatic ceiling_run(input int from_code, input logic above_value, input int limit,
                             output int count);
    int first;
    @(posedge clk);
    #3 at_ceiling = 1'b1;
    @(negedge clk);
    #1;
    edges++;
    first = edges;
    while (code_of(en) == from_code && edges < first + limit)
      cycle(1'b0, above_value);
    count = edges - first;
  endtask

  // STIMULUS
  initial begin
    int start;
    int delay;
    int last_step;
    int code_before;

    $timeformat(-9, 0, " ns", 0);

    // reset with unknown inputs
    pd         = 1'b1;
    below      = 1'bx;
    above      = 1'bx;
    at_floor   = 1'bx;
    at_ceiling = 1'bx;
    #1;
    check(known({en, on, aen, parked}), "output unknown after reset");
    check(en == '0 && !on && !aen && !parked, "outputs not zero after reset");
    #40;
    check(known({en, on, aen, parked}), "output unknown while held in power-down");
    at_floor   = 1'b0;
    at_ceiling = 1'b0;

    // OFF, BIAS, TRACK
    wake();

    // step spacing on the way up
    cycle(1'b1, 1'b0);
    check(code_of(en) == 1, "no step on the first TRACK edge");
    code_before = code_of(en);
    repeat (6) begin
      cycles(2, 1'b1, 1'b0);
      check(code_of(en) == code_before, "step inside the 3-cycle spacing");
      cycle(1'b1, 1'b0);
      check(code_of(en) == code_before + 1, "no step on the third edge");
      code_before = code_of(en);
    end
    check(code_of(en) == 7, $sformatf("code %0d after the first ramp, expected 7", code_of(en)));

    // below wins over above
    cycles(2, 1'b1, 1'b0);
    cycle(1'b1, 1'b1);
    check(code_of(en) == 8, "below and above together did not step up");
    check(!parked, "parked while below");

    // PARK entry from below
    cycle(1'b0, 1'b0);
    check(parked, "no PARK on entering the window from below");
    check(code_of(en) == 8, "code moved on PARK entry");

    // PARK holds inside the window and above without the ceiling flag
    cycles(10, 1'b0, 1'b0);
    cycles(10, 1'b0, 1'b1);
    check(parked && code_of(en) == 8, "PARK did not hold the code");

    // below alone holds PARK
    cycles(10, 1'b1, 1'b0);
    check(parked && code_of(en) == 8, "below alone stepped up in PARK");

    // below with at_floor steps up as soon as the flag is synchronised
    @(posedge clk);
    #3 at_floor = 1'b1;
    cycle(1'b1, 1'b0);
    check(code_of(en) == 8, "up-step before at_floor was synchronised");
    cycle(1'b1, 1'b0);
    check(code_of(en) == 9, "no up-step on below with at_floor in PARK");
    check(!parked, "up-step did not leave PARK");
    at_floor = 1'b0;
    cycle(1'b0, 1'b0);
    check(parked, "no PARK on re-entering the window from below");
    cycles(3, 1'b0, 1'b0);

    // the floor timer waits while VOUT is above the window
    @(posedge clk);
    #3 at_floor = 1'b1;
    cycles(40, 1'b0, 1'b1);
    check(parked && code_of(en) == 9, "floor timer stepped up with VOUT above the window");

    // at_floor for 32 cycles inside the window
    start = edges;
    while (code_of(en) == 9 && edges < start + 50)
      cycle(1'b0, 1'b0);
    check(edges - start == 32,
          $sformatf("at_floor stepped %0d edges after the last sample above, expected 32", edges - start));
    check(code_of(en) == 10 && !parked, "at_floor did not step up and leave PARK");
    at_floor = 1'b0;

    // PARK after 4 samples in the window
    cycles(3, 1'b0, 1'b0);
    check(!parked, "PARK before 4 samples in the window");
    cycle(1'b0, 1'b0);
    check(parked, "no PARK after 4 samples in the window");
    check(code_of(en) == 10, "code moved while entering PARK");

    // at_ceiling alone does not step down
    @(posedge clk);
    #3 at_ceiling = 1'b1;
    cycles(12, 1'b0, 1'b0);
    check(parked && code_of(en) == 10, "at_ceiling alone stepped down");
    at_ceiling = 1'b0;
    cycles(4, 1'b0, 1'b0);

    // at_ceiling held 16 cycles inside the window
    ceiling_run(10, 1'b0, 30, delay);
    check(delay == 17,
          $sformatf("stuck-ceiling down-step %0d edges after the first sampling edge, expected 17", delay));
    check(code_of(en) == 9 && !parked, "a long at_ceiling inside the window did not step down");
    at_ceiling = 1'b0;

    // a downward TRACK parks on below without stepping up
    cycles(2, 1'b0, 1'b0);
    cycle(1'b1, 1'b0);
    check(parked && code_of(en) == 9, "downward TRACK did not park on below");
    cycles(4, 1'b0, 1'b0);

    // above and at_ceiling for 4 cycles
    ceiling_run(9, 1'b1, 20, delay);
    check(delay == 5,
          $sformatf("down-step %0d edges after the first sampling edge, expected 5", delay));
    check(code_of(en) == 8 && !parked, "above with at_ceiling did not step down and leave PARK");
    at_ceiling = 1'b0;

    // spacing on the way down, and TRACK keeps one unit
    last_step = edges;
    code_before = code_of(en);
    while (code_of(en) > 1 && edges < last_step + 60) begin
      cycle(1'b0, 1'b1);
      if (code_of(en) != code_before) begin
        check(edges - last_step == 3, "down-steps not 3 edges apart");
        last_step = edges;
        code_before = code_of(en);
      end
    end
    check(code_of(en) == 1, "code did not reach 1");
    cycles(6, 1'b0, 1'b1);
    check(code_of(en) == 1 && on && !parked, "TRACK left code 1 while above");
    cycle(1'b1, 1'b0);
    check(parked && code_of(en) == 1, "downward TRACK did not park at code 1 on below");

    // below with at_floor leaves code 1 at once
    @(posedge clk);
    #3 at_floor = 1'b1;
    cycle(1'b1, 1'b0);
    check(code_of(en) == 1, "up-step before at_floor was synchronised");
    cycle(1'b1, 1'b0);
    check(code_of(en) == 2 && !parked, "no up-step from code 1 on below with at_floor");

    // saturation at 32
    cycles(110, 1'b1, 1'b0);
    check(en == '1, $sformatf("code %0d after a long ramp, expected 32", code_of(en)));
    cycle(1'b0, 1'b0);
    check(parked && en == '1, "no PARK at 32");
    cycles(10, 1'b1, 1'b0);
    check(parked && en == '1, "code 32 left PARK or changed on below");
    at_floor = 1'b0;
    cycles(3, 1'b0, 1'b0);

    // pd in the middle of TRACK
    @(posedge clk);
    #3 at_ceiling = 1'b1;
    cycles(5, 1'b0, 1'b1);
    check(code_of(en) == 31 && !parked, "no down-step from 32 with above and at_ceiling");
    at_ceiling = 1'b0;
    cycles(4, 1'b0, 1'b1);
    check(!parked && on && code_of(en) == 30, "not in TRACK at code 30 before the mid-run power-down");
    power_down();
    #50;
    check(en == '0 && !on && !aen && !parked, "outputs moved in power-down");
    at_floor = 1'b1;
    wake();
    cycle(1'b1, 1'b0);
    check(code_of(en) == 1, "no step after the second wake-up");

    // below then above at the hand-off parks without a step
    repeat (2) begin
      cycles(2, 1'b1, 1'b0);
      cycle(1'b1, 1'b0);
    end
    check(code_of(en) == 3 && !parked, "no code 3 on the second ramp");
    cycle(1'b0, 1'b1);
    check(parked && code_of(en) == 3, "below then above did not park at code 3");

    // at_floor held from the ramp, VOUT above the window
    cycles(40, 1'b0, 1'b1);
    check(parked && code_of(en) == 3, "at_floor from the ramp stepped up with VOUT above");
    cycles(31, 1'b0, 1'b0);
    check(parked && code_of(en) == 3, "floor timer did not restart after the samples above");
    cycle(1'b0, 1'b0);
    check(!parked && code_of(en) == 4, "no up-step 32 cycles after the last sample above");
    at_floor = 1'b0;

    // an upward TRACK parks on above without stepping down
    cycle(1'b0, 1'b1);
    check(parked && code_of(en) == 4, "upward TRACK did not park on above");

    // PARK never steps down from code 1
    ceiling_run(4, 1'b1, 20, delay);
    check(delay == 5 && code_of(en) == 3, "no down-step from code 4 with above and at_ceiling");
    at_ceiling = 1'b0;
    cycles(8, 1'b0, 1'b1);
    check(code_of(en) == 1 && !parked, "no TRACK down-steps to code 1");
    cycles(4, 1'b0, 1'b0);
    check(parked && code_of(en) == 1, "no PARK at code 1");
    @(posedge clk);
    #3 at_ceiling = 1'b1;
    cycles(24, 1'b0, 1'b1);
    check(parked && code_of(en) == 1, "PARK stepped down from code 1");
    at_ceiling = 1'b0;

    // park exits match the steps taken in PARK
    check(exits == 8, $sformatf("%0d PARK exits, expected 8", exits));

    $display("parks = %0d", parks);
    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "codra_ctrl_tb failed");
    $finish;
  end

  // WATCHDOG
  initial begin
    #200000;
    $display("FAIL: watchdog");
    $display("failures = %0d", failures + 1);
    $fatal(1, "codra_ctrl_tb timed out");
  end

endmodule
