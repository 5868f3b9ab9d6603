// Self-checking bench of the CODRA controller's rules, driven directly, for Icarus and Verilator.
`timescale 1ns/1ps

module codra_ctrl_rules_tb;

  logic        clk_source = 1'b0;
  logic        clk;
  logic        pd;
  logic        below      = 1'b0;
  logic        above      = 1'b0;
  logic        at_floor   = 1'b0;
  logic        at_ceiling = 1'b0;
  logic [31:0] en;
  logic        on;
  logic        aen;
  logic        parked;

  int failures = 0;
  int checks   = 0;
  int edges    = 0;
  int seed     = 32'h1d2c3b4a;
  logic [1:0] side = 2'd0;  // 0 window, 1 below, 2 above

  codra_ctrl dut (.*);

  codra_ctrl_monitor monitor (.*);

  // CLOCK AND GATE
  always #5 clk_source = !clk_source;

  codra_clock_gate gate (.clk_source, .pd, .clk);

  // HELPERS
  function automatic int code_of(logic [31:0] value);
    return $countones(value);
  endfunction

  // xorshift, so that both simulators see the same stimulus
  function automatic int random_below(int limit);
    seed = seed ^ (seed << 13);
    seed = seed ^ (seed >>> 17);
    seed = seed ^ (seed << 5);
    return int'({1'b0, seed[30:0]} % limit);
  endfunction

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s (code %0d, on %b, aen %b, parked %b)",
               $realtime, message, code_of(en), on, aen, parked);
    end
  endtask

  // One cycle: the comparators settle after the rising edge, the outputs are
  // read just after the falling edge.
  task automatic cycle(input logic below_value, input logic above_value);
    @(posedge clk);
    #1;
    below = below_value;
    above = above_value;
    @(negedge clk);
    #1;
    edges++;
  endtask

  task automatic cycles(input int count, input logic below_value, input logic above_value);
    repeat (count) cycle(below_value, above_value);
  endtask

  // Flags change a little after a rising edge, as from the clamps' mirrors.
  task automatic set_flags(input logic floor_value, input logic ceiling_value);
    @(posedge clk);
    #3;
    at_floor   = floor_value;
    at_ceiling = ceiling_value;
  endtask

  task automatic power_down;
    #2.3 pd = 1'b1;
    #0.5;
    check(en == '0 && !on && !aen && !parked, "PD did not reset the outputs");
  endtask

  // Releases PD a given time after a rising edge of the free clock and counts
  // the falling edges of the gated clock until aen and on rise.
  task automatic wake(input real phase_ns);
    int aen_edge;
    int on_edge;
    aen_edge = 0;
    on_edge  = 0;
    @(posedge clk_source);
    #(phase_ns) pd = 1'b0;
    for (int edge_index = 1; edge_index <= 16 && on_edge == 0; edge_index++) begin
      cycle(1'b1, 1'b0);
      if (aen && aen_edge == 0)
        aen_edge = edge_index;
      if (on && on_edge == 0)
        on_edge = edge_index;
      check(en == '0, "code moved before TRACK");
    end
    check(aen_edge == 3, $sformatf("aen rose on falling edge %0d after the release, expected 3", aen_edge));
    check(on_edge == 11, $sformatf("on rose on falling edge %0d after the release, expected 11", on_edge));
  endtask

  task automatic restart;
    below      = 1'b0;
    above      = 1'b0;
    at_floor   = 1'b0;
    at_ceiling = 1'b0;
    power_down();
    #30;
    wake(3.0);
  endtask

  // Ramps up with "below" and enters PARK on the first sample inside the window.
  task automatic ramp_to(input int target);
    while (code_of(en) < target && edges < 1000000)
      cycle(1'b1, 1'b0);
    cycle(1'b0, 1'b0);
    check(parked && code_of(en) == target, $sformatf("no PARK at code %0d after the ramp", target));
  endtask

  // Counts edges from the first one that samples the inputs until the code leaves its value.
  task automatic edges_to_step(input logic below_value, input logic above_value, input int limit,
                               output int count);
    int from_code;
    int first;
    from_code = code_of(en);
    first = edges;
    while (code_of(en) == from_code && edges < first + limit)
      cycle(below_value, above_value);
    count = (code_of(en) == from_code) ? -1 : edges - first;
  endtask

  // SCENARIOS
  task automatic off_state;
    below      = 1'bx;
    above      = 1'bx;
    at_floor   = 1'bx;
    at_ceiling = 1'bx;
    pd         = 1'b1;
    #1;
    check(en == '0 && !on && !aen && !parked, "outputs not cleared by PD at start");
    repeat (20) begin
      @(posedge clk_source);
      #1;
      check(!clk, "gated clock ran in power-down");
      check(en == '0 && !on && !aen && !parked, "outputs moved in power-down");
    end
    below      = 1'b0;
    above      = 1'b0;
    at_floor   = 1'b0;
    at_ceiling = 1'b0;
  endtask

  // release times after a rising edge, on both sides of the falling edge
  real phase_list[6] = '{0.2, 2.5, 4.9, 5.1, 7.5, 9.8};

  task automatic release_phases;
    foreach (phase_list[index]) begin
      power_down();
      #17;
      wake(phase_list[index]);
    end
  endtask

  task automatic track_rules;
    int last_step;
    int previous;
    restart();

    // spacing on the way up
    last_step = edges;
    previous = code_of(en);
    while (code_of(en) < 32 && edges < last_step + 10) begin
      cycle(1'b1, 1'b0);
      if (code_of(en) != previous) begin
        check(code_of(en) == previous + 1, "TRACK moved by more than one unit");
        if (previous > 0)
          check(edges - last_step == 3, $sformatf("up-steps %0d edges apart, expected 3", edges - last_step));
        last_step = edges;
        previous = code_of(en);
      end
    end
    check(code_of(en) == 32, "code did not reach 32");
    cycles(6, 1'b1, 1'b0);
    check(en == '1 && !parked, "code left 32 while below");
    cycle(1'b0, 1'b0);
    check(parked && en == '1, "no PARK at 32 on the first sample inside the window");

    // down from 32, then four samples in the window
    set_flags(1'b0, 1'b1);
    cycles(5, 1'b0, 1'b1);
    check(code_of(en) == 31 && !parked, "no down-step from PARK with above and at_ceiling");
    set_flags(1'b0, 1'b0);
    last_step = edges - 1;
    previous = 31;
    repeat (9) begin
      cycle(1'b0, 1'b1);
      if (code_of(en) != previous) begin
        check(edges - last_step == 3, $sformatf("down-steps %0d edges apart, expected 3", edges - last_step));
        last_step = edges;
        previous = code_of(en);
      end
    end
    check(code_of(en) == 28 && !parked, "no down-steps every 3 cycles in TRACK");
    cycles(3, 1'b0, 1'b0);
    check(!parked, "PARK previous 4 samples in the window");
    cycle(1'b0, 1'b0);
    check(parked && code_of(en) == 28, "no PARK after 4 samples in the window");
  endtask

  task automatic lowest_code;
    restart();
    ramp_to(4);
    set_flags(1'b0, 1'b1);
    cycles(5, 1'b0, 1'b1);
    check(code_of(en) == 3, "no down-step from code 4");
    cycles(60, 1'b0, 1'b1);
    check(code_of(en) == 1 && on && !parked, "TRACK did not hold code 1 while above");
    cycles(4, 1'b0, 1'b0);
    check(parked && code_of(en) == 1, "no PARK at code 1");
    cycles(40, 1'b0, 1'b1);
    check(parked && code_of(en) == 1, "PARK stepped down from code 1");
    set_flags(1'b0, 1'b0);
  endtask

  task automatic park_up_steps;
    int count;
    restart();
    ramp_to(6);

    // "below" alone is left to the slew boost
    cycles(20, 1'b1, 1'b0);
    check(parked && code_of(en) == 6, "below alone stepped up in PARK");

    // "below" with at_floor, once the flag is through its two stages
    set_flags(1'b1, 1'b0);
    cycle(1'b1, 1'b0);
    check(code_of(en) == 6, "up-step previous at_floor passed the synchroniser");
    cycle(1'b1, 1'b0);
    check(code_of(en) == 7 && !parked, "no up-step on below with at_floor");
    cycle(1'b0, 1'b0);
    check(parked && code_of(en) == 7, "no PARK on the first sample past below");

    // the floor timer, with VOUT inside the window
    edges_to_step(1'b0, 1'b0, 60, count);
    check(count >= 25 && count <= 40,
          $sformatf("floor timer stepped after %0d cycles, expected 25 to 40", count));
    check(code_of(en) == 8, "floor timer did not step up by one");

    // restarted after each step
    cycles(4, 1'b0, 1'b0);
    check(parked, "no PARK after the floor step");
    edges_to_step(1'b0, 1'b0, 60, count);
    check(count >= 25 && count <= 40,
          $sformatf("floor timer stepped %0d cycles after re-entering PARK, expected 25 to 40", count));

    // the floor timer waits while VOUT is above the window
    cycles(3, 1'b0, 1'b0);
    cycles(80, 1'b0, 1'b1);
    check(parked && code_of(en) == 9, "floor timer stepped up with VOUT above the window");
    edges_to_step(1'b0, 1'b0, 60, count);
    check(count >= 25 && count <= 40,
          $sformatf("floor timer stepped %0d cycles after VOUT came down, expected 25 to 40", count));
    set_flags(1'b0, 1'b0);
    cycles(4, 1'b0, 1'b0);
  endtask

  task automatic park_down_steps;
    int count;
    restart();
    ramp_to(12);

    // above alone waits for at_ceiling
    cycles(40, 1'b0, 1'b1);
    check(parked && code_of(en) == 12, "above alone stepped down in PARK");

    // at_ceiling with below or inside the window for less than 16 cycles
    set_flags(1'b0, 1'b1);
    cycles(10, 1'b1, 1'b0);
    check(parked && code_of(en) == 12, "at_ceiling with below stepped down");
    set_flags(1'b0, 1'b0);
    cycles(4, 1'b0, 1'b0);
    set_flags(1'b0, 1'b1);
    cycles(12, 1'b0, 1'b0);
    check(parked && code_of(en) == 12, "at_ceiling inside the window stepped down early");
    set_flags(1'b0, 1'b0);
    cycles(4, 1'b0, 1'b0);

    // above with at_ceiling for 4 cycles
    set_flags(1'b0, 1'b1);
    edges_to_step(1'b0, 1'b1, 20, count);
    check(count == 5, $sformatf("above with at_ceiling stepped %0d edges after the flag, expected 5", count));
    set_flags(1'b0, 1'b0);
    cycles(5, 1'b0, 1'b0);
    check(parked && code_of(en) == 11, "no PARK at 11 after the down-step");

    // at_ceiling for 16 cycles inside the window
    set_flags(1'b0, 1'b1);
    edges_to_step(1'b0, 1'b0, 30, count);
    check(count == 17, $sformatf("at_ceiling inside the window stepped after %0d edges, expected 17", count));
    set_flags(1'b0, 1'b0);
    cycles(5, 1'b0, 1'b0);
  endtask

  // HAND-OFF CASES OF THE DESIGN REVIEW
  task automatic handoff_crossing;
    restart();

    // below, a step, then above on the very next sample
    while (code_of(en) < 9)
      cycle(1'b1, 1'b0);
    cycle(1'b0, 1'b1);
    check(parked && code_of(en) == 9, "below then above did not park at once");
    cycles(40, 1'b0, 1'b1);
    check(parked && code_of(en) == 9, "the unit that crossed the window was removed");
    cycles(20, 1'b0, 1'b0);
    check(parked && code_of(en) == 9, "the code hunted after the crossing");

    // the same with above on the second sample after a step
    cycle(1'b1, 1'b0);
    set_flags(1'b1, 1'b0);
    cycles(2, 1'b1, 1'b0);
    set_flags(1'b0, 1'b0);
    check(code_of(en) == 10 && !parked, "no up-step on below with at_floor");
    cycle(1'b1, 1'b0);
    cycle(1'b0, 1'b1);
    check(parked && code_of(en) == 10, "below, below, above did not park");
    cycles(40, 1'b0, 1'b1);
    check(parked && code_of(en) == 10, "PARK stepped down on above alone after the crossing");
  endtask

  task automatic handoff_rail;
    below      = 1'b0;
    above      = 1'b0;
    at_ceiling = 1'b0;
    power_down();
    at_floor = 1'b1;
    #30;
    wake(6.0);
    while (code_of(en) < 14)
      cycle(1'b1, 1'b0);
    cycle(1'b0, 1'b1);
    check(parked && code_of(en) == 14, "no PARK at the hand-off");

    // VOUT above while VLO climbs from the rail, then inside the window
    cycles(30, 1'b0, 1'b1);
    cycles(20, 1'b0, 1'b0);
    set_flags(1'b0, 1'b0);
    cycles(60, 1'b0, 1'b0);
    check(parked && code_of(en) == 14, "at_floor from the wake-up added a unit after the hand-off");
  endtask

  task automatic handoff_lowest;
    restart();
    ramp_to(3);
    set_flags(1'b0, 1'b1);
    cycles(5, 1'b0, 1'b1);
    check(code_of(en) == 2 && !parked, "no down-step from code 3");
    cycles(30, 1'b0, 1'b1);
    check(code_of(en) == 1, "TRACK went below code 1");
    set_flags(1'b0, 1'b0);
  endtask

  // PD AT ANY POINT
  task automatic power_down_anywhere;
    for (int trial = 0; trial < 40; trial++) begin
      int run_cycles;
      run_cycles = 14 + random_below(200);
      for (int index = 0; index < run_cycles; index++)
        random_cycle();
      #(0.05 * random_below(200));
      pd = 1'b1;
      #0.5;
      check(en == '0 && !on && !aen && !parked, "PD at a random time did not reset the outputs");
      #(1.0 + 0.05 * random_below(400));
      pd = 1'b0;
    end
  endtask

  // Comparator decisions and flags that drift, so that every state is visited.
  task automatic random_cycle;
    if (random_below(8) == 0)
      side = 2'(random_below(3));
    if (random_below(16) == 0)
      at_floor = 1'(random_below(2));
    if (random_below(16) == 0)
      at_ceiling = 1'(random_below(2));
    cycle(side == 2'd1, side == 2'd2);
  endtask

  task automatic random_run;
    restart();
    repeat (5000)
      random_cycle();
  endtask

  // STIMULUS
  initial begin
    off_state();
    wake(3.0);
    release_phases();
    track_rules();
    lowest_code();
    park_up_steps();
    park_down_steps();
    handoff_crossing();
    handoff_rail();
    handoff_lowest();
    power_down_anywhere();
    random_run();

    check(monitor.checks > 10000, $sformatf("the monitor made only %0d checks", monitor.checks));
    check(monitor.parks > 20 && monitor.park_exits > 10, "random run visited too few PARK entries and exits");
    $display("monitor_checks = %0d", monitor.checks);
    $display("directed_checks = %0d", checks);
    $display("failures = %0d", failures + monitor.failures);
    $finish;
  end

  // WATCHDOG
  initial begin
    #2000000;
    $display("FAIL: watchdog");
    $display("failures = %0d", failures + monitor.failures + 1);
    $finish;
  end

endmodule
