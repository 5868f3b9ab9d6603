// Load-profile testbench of the CODRA real-number model.
`timescale 1ns/1ps

module codra_model_tb;

  logic clk;
  logic pd;
  real  iload_ma;
  real  vin_v;
  real  vout_v;

  codra_model dut (.clk(clk), .pd(pd), .iload_ma(iload_ma), .vin_v(vin_v), .vout_v(vout_v));

  // RUN SETTINGS
  string load_path;
  string trace_path;
  real   vin_dc;
  real   ripple_mv;
  real   ripple_mhz;
  real   release_ns;
  real   stop_ns;
  real   event_ns;     // start of the load step whose figures are printed
  real   trace_ns;
  real   profile_t [$];
  real   profile_i [$];

  task automatic read_load(input string path);
    integer fd;
    string  line;
    int     n;
    real    t;
    real    i;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "codra_model_tb: cannot open the load profile %s", path);
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0)
        break;
      if (line.len() < 2 || line[0] == "#")
        continue;
      if ($sscanf(line, "%f %f", t, i) != 2)
        $fatal(1, "codra_model_tb: %s: unreadable line: %s", path, line);
      if (profile_t.size() > 0 && t <= profile_t[profile_t.size() - 1])
        $fatal(1, "codra_model_tb: %s: times must rise: %s", path, line);
      profile_t.push_back(t);
      profile_i.push_back(i);
    end
    $fclose(fd);
    if (profile_t.size() == 0)
      $fatal(1, "codra_model_tb: %s holds no load point", path);
  endtask

  initial begin
    if (!$value$plusargs("load=%s", load_path))
      $fatal(1, "codra_model_tb: give +load=PATH");
    read_load(load_path);
    if (!$value$plusargs("vin=%f", vin_dc))
      $fatal(1, "codra_model_tb: give +vin=VOLTS");
    if (!$value$plusargs("stop_ns=%f", stop_ns))
      $fatal(1, "codra_model_tb: give +stop_ns=T");
    if (!$value$plusargs("ripple_mv=%f", ripple_mv)) ripple_mv = 0.0;
    if (!$value$plusargs("ripple_mhz=%f", ripple_mhz)) ripple_mhz = 100.0;
    if (!$value$plusargs("event_ns=%f", event_ns)) event_ns = -1.0;
    if (!$value$plusargs("trace_ns=%f", trace_ns)) trace_ns = 1.0;
  end

  // CLOCK, POWER-DOWN, SUPPLY AND LOAD
  // The first rising edge is at 5 ns, as in the transistor benches.
  initial begin
    clk = 1'b0;
    #5.0;
    forever begin
      clk = 1'b1;
      #5.0;
      clk = 1'b0;
      #5.0;
    end
  end

  // A run from a given state (+release_ns absent) starts with PD low, so that no reset clears it.
  initial begin
    if (!$value$plusargs("release_ns=%f", release_ns))
      release_ns = -1.0;
    pd = release_ns >= 0.0;
    if (release_ns > 0.0) begin
      #(release_ns);
      pd = 1'b0;
    end
  end

  int segment;
  real now_ns;
  initial begin
    segment  = 0;
    iload_ma = 0.0;
    vin_v    = 0.0;
    #0;
    forever begin
      now_ns = $realtime;
      while (segment < profile_t.size() - 1 && now_ns >= profile_t[segment + 1])
        segment++;
      if (now_ns <= profile_t[0])
        iload_ma = profile_i[0];
      else if (segment >= profile_t.size() - 1)
        iload_ma = profile_i[profile_t.size() - 1];
      else
        iload_ma = profile_i[segment] + (now_ns - profile_t[segment]) / (profile_t[segment + 1] - profile_t[segment])
                   * (profile_i[segment + 1] - profile_i[segment]);
      vin_v = vin_dc + ripple_mv * 1e-3 / 2.0 * $sin(2.0 * 3.14159265358979 * ripple_mhz * 1e-3 * now_ns);
      #0.05;
    end
  end

  // FIGURES
  integer trace;
  real    vout_at_event;
  real    vout_min;
  real    vout_max;
  real    first_below;
  real    first_step;
  int     code_at_event;
  int     code_now;
  int     cycles;
  logic   armed;
  real    error_worst;

  initial begin
    trace = 0;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0)
        $fatal(1, "codra_model_tb: cannot write %s", trace_path);
    end
    armed       = 1'b0;
    first_below = -1.0;
    first_step  = -1.0;
    vout_min    = 1e9;
    vout_max    = -1e9;
    error_worst = 0.0;
    #0.0375;
    forever begin
      code_now = $countones(dut.en);
      if (event_ns >= 0.0 && !armed && $realtime >= event_ns) begin
        armed         = 1'b1;
        vout_at_event = vout_v;
        code_at_event = code_now;
      end
      if (armed) begin
        if (vout_v < vout_min) vout_min = vout_v;
        if (vout_v > vout_max) vout_max = vout_v;
        if (first_below < 0.0 && dut.below) first_below = $realtime - event_ns;
        if (first_step < 0.0 && code_now != code_at_event) first_step = $realtime - event_ns;
      end
      if ($realtime >= stop_ns)
        break;
      #0.05;
    end
    if (armed) begin
      $display("vout_before_mv = %.4f", vout_at_event * 1e3);
      $display("undershoot_mv = %.4f", (vout_at_event - vout_min) * 1e3);
      $display("overshoot_mv = %.4f", (vout_max - vout_at_event) * 1e3);
      $display("first_below_ns = %.2f", first_below);
      $display("first_step_ns = %.2f", first_step);
      $display("code_before = %0d", code_at_event);
    end
    $display("code_end = %0d", code_now);
    $display("vout_end_mv = %.4f", vout_v * 1e3);
    if (trace != 0)
      $fclose(trace);
    $finish;
  end

  // TRACE
  initial begin
    #0.0375;
    forever begin
      if (trace != 0)
        $fdisplay(trace, "%.4f %.6f %.6f %0d %0d %0d %0d", $realtime, vout_v, dut.vlo, $countones(dut.en),
                  dut.below, dut.above, dut.parked);
      #(trace_ns);
    end
  end

endmodule
