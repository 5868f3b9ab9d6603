// Real-number model of the CODRA regulator's two loops around the controller RTL.
`timescale 1ns/1ps

module codra_model (input logic clk, input logic pd, input real iload_ma, input real vin_v, output real vout_v);

  // CONTROLLER
  logic        below;
  logic        above;
  logic        at_floor;
  logic        at_ceiling;
  logic [31:0] en;
  logic        on;
  logic        aen;
  logic        parked;

  codra_ctrl ctrl (
    .clk        (clk),
    .pd         (pd),
    .below      (below),
    .above      (above),
    .at_floor   (at_floor),
    .at_ceiling (at_ceiling),
    .en         (en),
    .on         (on),
    .aen        (aen),
    .parked     (parked)
  );

  // PARAMETER FILE
  // Each line is "key = value ...", so a table is one key with its values in a row.
  string keys[$];
  int    first[$];
  int    count[$];
  real   values[$];
  string params_path;
  string override_path;

  // Character codes, because Icarus reads "\r" as a plain r.
  function automatic logic blank(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  task automatic read_params(input string path);
    integer fd;
    string  line;
    string  word;
    int     pos;
    int     start;
    int     n;
    int     nval;
    real    x;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "codra_model: cannot open the parameter file %s", path);
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0)
        break;
      pos  = 0;
      nval = -1;
      while (pos < line.len()) begin
        while (pos < line.len() && blank(line[pos]))
          pos++;
        if (pos >= line.len() || line[pos] == "#")
          break;
        start = pos;
        while (pos < line.len() && !blank(line[pos]))
          pos++;
        word = line.substr(start, pos - 1);
        if (nval == -1) begin
          keys.push_back(word);
          first.push_back(values.size());
          count.push_back(0);
          nval = 0;
        end else if (nval == 0 && word == "=") begin
          nval = 1;
        end else if (nval >= 1 && $sscanf(word, "%f", x) == 1) begin
          values.push_back(x);
          n = count.size() - 1;
          count[n] = count[n] + 1;
        end else begin
          $fatal(1, "codra_model: %s: unreadable line: %s", path, line);
        end
      end
      if (nval == 0 || (nval >= 1 && count[count.size() - 1] == 0))
        $fatal(1, "codra_model: %s: key without a value: %s", path, line);
    end
    $fclose(fd);
  endtask

  // A key given again, as in an override file read after the parameters, takes the later value.
  function automatic int key_index(input string key);
    for (int i = keys.size() - 1; i >= 0; i--)
      if (keys[i] == key)
        return i;
    return -1;
  endfunction

  function automatic int find_key(input string key);
    int i;
    i = key_index(key);
    if (i < 0)
      $fatal(1, "codra_model: key %s is missing from %s", key, params_path);
    return i;
  endfunction

  function automatic logic has_key(input string key);
    return key_index(key) >= 0;
  endfunction

  function automatic real param_or(input string key, input real fallback);
    return has_key(key) ? param(key) : fallback;
  endfunction

  function automatic real param(input string key);
    int i;
    i = find_key(key);
    if (count[i] != 1)
      $fatal(1, "codra_model: key %s needs one value, has %0d", key, count[i]);
    return values[first[i]];
  endfunction

  // TABLES
  localparam int MAX_POINTS = 4096;

  int  unit_vlo_count;
  int  unit_vout_count;
  real unit_vlo_first;
  real unit_vlo_step;
  real unit_vout_first;
  real unit_vout_step;
  real unit_current [MAX_POINTS];  // A, VOUT major
  real leak_current [MAX_POINTS];  // A into VLO per enabled driver, over VLO

  int  boost_count;
  real boost_vlo_first;
  real boost_vlo_step;
  real boost_source [MAX_POINTS];  // A into VLO
  real boost_sink   [MAX_POINTS];  // A out of VLO

  task automatic load_table(input string key, input int expected, input int which, input real scale);
    int i;
    i = find_key(key);
    if (count[i] != expected)
      $fatal(1, "codra_model: %s has %0d values, the axes give %0d", key, count[i], expected);
    for (int k = 0; k < expected; k++)
      case (which)
        0: unit_current[k] = values[first[i] + k] * scale;
        1: leak_current[k] = values[first[i] + k] * scale;
        2: boost_source[k] = values[first[i] + k] * scale;
        default: boost_sink[k] = values[first[i] + k] * scale;
      endcase
  endtask

  // Linear in VLO and VOUT, except where both neighbours conduct: there the logarithm is
  // interpolated, because the current falls exponentially towards the ceiling.
  function automatic real blend(input real a, input real b, input real f);
    if (a > 1e-12 && b > 1e-12)
      return a * $exp(f * $ln(b / a));
    return a + f * (b - a);
  endfunction

  function automatic real unit_at(input real vlo, input real vout, input real supply);
    real x;
    real y;
    int  i;
    int  j;
    real fx;
    real fy;
    real lower;
    real upper;
    real top;
    x = (vlo - unit_vlo_first) / unit_vlo_step;
    y = (vout - unit_vout_first) / unit_vout_step;
    if (x < 0.0) x = 0.0;
    if (y < 0.0) y = 0.0;
    if (x > unit_vlo_count - 1.000001) x = unit_vlo_count - 1.000001;
    if (y > unit_vout_count - 1.000001) y = unit_vout_count - 1.000001;
    i  = int'($floor(x));
    j  = int'($floor(y));
    fx = x - i;
    fy = y - j;
    lower = blend(unit_current[j * unit_vlo_count + i], unit_current[j * unit_vlo_count + i + 1], fx);
    upper = blend(unit_current[(j + 1) * unit_vlo_count + i], unit_current[(j + 1) * unit_vlo_count + i + 1], fx);
    // Above the sweep's last VOUT the switch is taken as a resistor, so that its current falls to
    // zero at VIN and reverses beyond it. The slow_cold sweep stops 40 mV short of VIN.
    top = unit_vout_first + (unit_vout_count - 1) * unit_vout_step;
    if (vout > top && supply > top)
      return upper * (supply - vout) / (supply - top);
    return lower + fy * (upper - lower);
  endfunction

  function automatic real leak_at(input real vlo);
    real x;
    int  i;
    x = (vlo - unit_vlo_first) / unit_vlo_step;
    if (x < 0.0) x = 0.0;
    if (x > unit_vlo_count - 1.000001) x = unit_vlo_count - 1.000001;
    i = int'($floor(x));
    return leak_current[i] + (x - i) * (leak_current[i + 1] - leak_current[i]);
  endfunction

  function automatic real boost_at(input real vlo, input int sink);
    real x;
    int  i;
    x = (vlo - boost_vlo_first) / boost_vlo_step;
    if (x < 0.0) x = 0.0;
    if (x > boost_count - 1.000001) x = boost_count - 1.000001;
    i = int'($floor(x));
    if (sink != 0)
      return boost_sink[i] + (x - i) * (boost_sink[i + 1] - boost_sink[i]);
    return boost_source[i] + (x - i) * (boost_source[i + 1] - boost_source[i]);
  endfunction

  // share of the boost legs left on by en8 and en16, and by en3 (source) or en4 (sink)
  function automatic real boost_share(input logic [31:0] enabled, input int sink);
    if (enabled[16]) return 0.125;
    if (enabled[8]) return 0.25;
    if (sink != 0 && enabled[4]) return 0.5;
    if (sink == 0 && enabled[3]) return 0.5;
    return 1.0;
  endfunction

  function automatic real clip(input real x, input real limit);
    if (x > limit) return limit;
    if (x < -limit) return -limit;
    return x;
  endfunction

  // PARAMETERS, SI UNITS
  real step;            // s
  real vin_nominal;     // VIN of the array sweep
  real vref;            // reference at the macro pin
  real tau_reference;   // VREF filter
  real ratio_fb;        // tap over VOUT, settled
  real ratio_lo;
  real ratio_hi;
  real tap_fraction;    // share of a VOUT step that the taps take at once
  real tau_tap;
  real r_load;          // divider string and bleeder
  real c_out;           // Cout and the bench's load capacitance
  real load_knee;       // the load falls linearly with VOUT below this
  real gm;              // amplifier into VLO
  real i_linear;        // where the linear path clips
  real g_out;
  real vlo_balance;     // VLO where the linear path balances with its inputs equal
  real vlo_min;         // rail of the sink clamp
  real vlo_max;         // ceiling clamp
  real floor_flag;      // VLO under which at_floor is asserted
  real ceiling_flag;    // VLO over which at_ceiling is asserted
  real c_vlo;           // VLO node without the switch gates
  real c_gate;          // one enabled gate on VLO
  real q_enable;        // charge into VLO as a unit is enabled
  real enable_delay;    // from the code to the unit's current
  real r_damp;
  real c_comp;          // compensation capacitors, to VIN
  real tau_boost;       // start-up of the boost mirrors
  real tau_pre1;        // preamplifier poles
  real tau_pre2;
  real pre_clip;        // input-referred clipping of each stage
  real offset_lo;       // input-referred comparator offsets
  real offset_hi;
  real latch_delay;     // rising edge to the decision at the controller
  real offset_ea;       // input-referred amplifier offset, positive regulates VOUT low
  real boost_scale;
  real i_fast;          // fixed help into VOUT while below, out of it while above
  real tau_fast;

  // STATE
  real vout;
  real vlo;
  real vcz;             // between the damping resistor and the compensation capacitors
  real vreff;
  real vout_slow;       // the taps' slow part
  real pre_lo1;
  real pre_lo2;
  real pre_hi1;
  real pre_hi2;
  real boost_up;        // source current into VLO
  real boost_down;      // sink current out of VLO
  real fast;            // fixed help into VOUT
  int  code_seen;       // code acting on VLO's charge
  int  code_active;     // code acting on the array current
  int  code_pending;
  real code_due;
  real decision_due;
  logic below_next;
  logic above_next;
  logic clk_last;
  real i_array;
  real fb;
  real fb_lo;
  real fb_hi;
  real now_s;

  // START-UP
  real start_vout;
  real start_vlo;
  real start_vcz;
  real start_vreff;
  int  start_code;
  int  start_parked;
  logic started;

  // Sets a parked state, for a run that starts from the transistors' state before a load step.
  // Call it at time 0 with pd low.
  task automatic set_state(input real vout_start, input real vlo_start, input real vcz_start, input int code, input int park);
    vout      = vout_start;
    vout_slow = vout_start;
    vlo       = vlo_start;
    vcz       = vcz_start;
    vreff     = vref;
    pre_lo1   = clip(vreff - ratio_lo * vout - offset_lo, pre_clip);
    pre_lo2   = clip(pre_lo1, pre_clip);
    pre_hi1   = clip(ratio_hi * vout - vreff - offset_hi, pre_clip);
    pre_hi2   = clip(pre_hi1, pre_clip);
    below     = pre_lo2 > 0.0;
    above     = pre_hi2 > 0.0;
    ctrl.release_sync = 2'b11;
    ctrl.en           = 32'(((64'd1 << code) - 64'd1));
    ctrl.state        = park != 0 ? ctrl.PARK : ctrl.TRACK;
    code_seen    = code;
    code_active  = code;
    code_pending = code;
  endtask

  initial begin
    if (!$value$plusargs("model_params=%s", params_path))
      $fatal(1, "codra_model: no parameter file, give +model_params=PATH");
    read_params(params_path);
    if ($value$plusargs("model_override=%s", override_path))
      read_params(override_path);

    step          = param("step_ns") * 1e-9;
    vin_nominal   = param("vin_v");
    vref          = param("vref_v");
    tau_reference = param("reference_tau_ns") * 1e-9;
    ratio_fb      = param("ratio_fb");
    ratio_lo      = param("ratio_lo");
    ratio_hi      = param("ratio_hi");
    tap_fraction  = param("tap_fraction");
    tau_tap       = param("tap_tau_ns") * 1e-9;
    r_load        = param("divider_kohm") * 1e3;
    c_out         = (param("cout_pf") + param("cload_pf")) * 1e-12;
    load_knee     = param("load_knee_v");
    gm            = param("ea_gm_us") * 1e-6;
    i_linear      = param("ea_limit_ua") * 1e-6;
    g_out         = param("ea_gout_us") * 1e-6;
    vlo_balance   = param("ea_vlo_balance_v");
    vlo_min       = param("vlo_min_v");
    vlo_max       = param("vlo_max_v");
    floor_flag    = param("floor_flag_v") + param_or("floor_shift_v", 0.0);
    ceiling_flag  = param("ceiling_flag_v");
    c_vlo         = param("vlo_pf") * 1e-12;
    c_gate        = param("gate_ff") * 1e-15;
    q_enable      = param("enable_charge_fc") * 1e-15;
    enable_delay  = param("enable_delay_ns") * 1e-9;
    r_damp        = param("damping_kohm") * param_or("damping_scale", 1.0) * 1e3;
    c_comp        = param("compensation_pf") * 1e-12;
    tau_boost     = param("boost_tau_ns") * 1e-9;
    tau_pre1      = param("preamp_tau1_ns") * 1e-9;
    tau_pre2      = param("preamp_tau2_ns") * 1e-9;
    pre_clip      = param("preamp_clip_mv") * 1e-3;
    offset_lo     = param("offset_lo_mv") * 1e-3;
    offset_hi     = param("offset_hi_mv") * 1e-3;
    latch_delay   = param("latch_delay_ns") * 1e-9;
    offset_ea     = param_or("offset_ea_mv", 0.0) * 1e-3;
    boost_scale   = param_or("boost_scale", 1.0);
    i_fast        = param_or("fast_ua", 0.0) * 1e-6;
    tau_fast      = param_or("fast_tau_ns", 2.0) * 1e-9;

    unit_vlo_first  = param("unit_vlo_first_v");
    unit_vlo_step   = param("unit_vlo_step_v");
    unit_vlo_count  = int'(param("unit_vlo_count"));
    unit_vout_first = param("unit_vout_first_v");
    unit_vout_step  = param("unit_vout_step_v");
    unit_vout_count = int'(param("unit_vout_count"));
    if (unit_vlo_count < 2 || unit_vout_count < 2 || unit_vlo_count * unit_vout_count > MAX_POINTS)
      $fatal(1, "codra_model: unit table of %0d x %0d points", unit_vlo_count, unit_vout_count);
    load_table("unit_ua", unit_vlo_count * unit_vout_count, 0, 1e-6);
    load_table("leak_na", unit_vlo_count, 1, 1e-9);
    boost_vlo_first = param("boost_vlo_first_v");
    boost_vlo_step  = param("boost_vlo_step_v");
    boost_count     = int'(param("boost_count"));
    if (boost_count < 2 || boost_count > MAX_POINTS)
      $fatal(1, "codra_model: boost table of %0d points", boost_count);
    load_table("boost_source_ua", boost_count, 2, 1e-6);
    load_table("boost_sink_ua", boost_count, 3, 1e-6);

    // power-down state
    vout = 0.0; vout_slow = 0.0; vlo = 0.0; vcz = 0.0; vreff = 0.0;
    pre_lo1 = 0.0; pre_lo2 = 0.0; pre_hi1 = 0.0; pre_hi2 = 0.0;
    boost_up = 0.0; boost_down = 0.0; fast = 0.0;
    code_seen = 0; code_active = 0; code_pending = 0; code_due = 0.0;
    decision_due = -1.0; below_next = 1'b0; above_next = 1'b0;
    below = 1'b0; above = 1'b0; at_floor = 1'b0; at_ceiling = 1'b0;
    i_array = 0.0; clk_last = 1'b0;
    vout_v = 0.0;

    if ($value$plusargs("start_vout=%f", start_vout)) begin
      if (!$value$plusargs("start_vlo=%f", start_vlo) || !$value$plusargs("start_code=%d", start_code))
        $fatal(1, "codra_model: +start_vout needs +start_vlo and +start_code");
      if (!$value$plusargs("start_vcz=%f", start_vcz))
        start_vcz = start_vlo;
      if (!$value$plusargs("start_parked=%d", start_parked))
        start_parked = 1;
      #0.001;
      set_state(start_vout, start_vlo, start_vcz, start_code, start_parked);
      if ($value$plusargs("start_vreff=%f", start_vreff))
        vreff = start_vreff;
      vout_v = vout;
    end
    started = 1'b1;
  end

  // INTEGRATION
  // The steps fall half a step off the grid, so that no step shares a time with a clock edge and
  // both simulators see the controller's outputs in the same order. Time inside the model is counted
  // in steps, because the two simulators round real delays differently.
  int  code;
  real dvin;
  real vin_last;
  real vd;
  real i_lin;
  real i_vlo;
  real c_node;
  real target;
  real dvout;
  real a_vlo;
  real b_cz;
  real g_damp;
  real det;
  real rhs1;
  real rhs2;
  real dt_ns;
  longint steps;

  initial begin
    wait (started === 1'b1);
    vin_last = vin_v;
    steps    = 0;
    dt_ns = step * 1e9;
    #(dt_ns / 2.0);
    forever begin
      now_s = (steps + 0.5) * step;
      steps = steps + 1;
      dvin  = vin_v - vin_nominal;

      // code and its charge
      code = $countones(en);
      if (code != code_seen) begin
        if (code > code_seen && on)
          vlo = vlo + (code - code_seen) * q_enable / (c_vlo + code * c_gate);
        code_seen    = code;
        code_pending = code;
        code_due     = now_s + enable_delay - 0.5 * step;
      end
      if (code_active != code_pending && now_s >= code_due)
        code_active = code_pending;

      // reference filter and taps
      if (aen)
        vreff = vreff + step * (vref - vreff) / tau_reference;
      else
        vreff = 0.0;
      vout_slow = vout_slow + step * (vout - vout_slow) / tau_tap;
      if (aen) begin
        fb    = ratio_fb * (vout - (1.0 - tap_fraction) * (vout - vout_slow));
        fb_lo = ratio_lo * (vout - (1.0 - tap_fraction) * (vout - vout_slow));
        fb_hi = ratio_hi * (vout - (1.0 - tap_fraction) * (vout - vout_slow));
      end else begin
        fb = 0.0; fb_lo = 0.0; fb_hi = 0.0;
      end

      // comparator preamplifiers
      pre_lo1 = pre_lo1 + step * (clip(vreff - fb_lo - offset_lo, pre_clip) - pre_lo1) / tau_pre1;
      pre_lo2 = pre_lo2 + step * (clip(pre_lo1, pre_clip) - pre_lo2) / tau_pre2;
      pre_hi1 = pre_hi1 + step * (clip(fb_hi - vreff - offset_hi, pre_clip) - pre_hi1) / tau_pre1;
      pre_hi2 = pre_hi2 + step * (clip(pre_hi1, pre_clip) - pre_hi2) / tau_pre2;

      // latch on the rising edge
      if (clk && !clk_last && aen) begin
        below_next   = pre_lo2 > 0.0;
        above_next   = pre_hi2 > 0.0;
        decision_due = now_s + latch_delay - 0.5 * step;
      end
      clk_last = clk;
      if (decision_due >= 0.0 && now_s >= decision_due) begin
        below        = below_next;
        above        = above_next;
        decision_due = -1.0;
      end
      if (!aen) begin
        below = 1'b0;
        above = 1'b0;
      end

      // slew boost
      target   = (aen && above) ? boost_scale * boost_share(en, 0) * boost_at(vlo, 0) : 0.0;
      boost_up = target > boost_up ? boost_up + step * (target - boost_up) / tau_boost : target;
      target     = (aen && below) ? boost_scale * boost_share(en, 1) * boost_at(vlo, 1) : 0.0;
      boost_down = target > boost_down ? boost_down + step * (target - boost_down) / tau_boost : target;

      // fixed fast help
      target = aen ? i_fast * ((below ? 1.0 : 0.0) - (above ? 1.0 : 0.0)) : 0.0;
      fast   = fast + step * (target - fast) / tau_fast;

      // amplifier and VLO network
      if (aen) begin
        vd     = fb + offset_ea - vreff;
        i_lin  = i_linear * $tanh(gm * vd / i_linear) - g_out * (vlo - vlo_balance);
        c_node = c_vlo + code_seen * c_gate;
        i_vlo  = i_lin + boost_up - boost_down + (on ? code_seen * leak_at(vlo - dvin) : 0.0);
        // VLO and the capacitors' node by backward Euler, so that a small damping resistor stays stable
        a_vlo  = c_node / step;
        b_cz   = c_comp / step;
        g_damp = 1.0 / r_damp;
        det    = a_vlo * b_cz + g_damp * (a_vlo + b_cz);
        rhs1   = a_vlo * vlo + i_vlo;
        rhs2   = b_cz * (vcz + vin_v - vin_last);
        vlo    = (rhs1 * (b_cz + g_damp) + g_damp * rhs2) / det;
        vcz    = ((a_vlo + g_damp) * rhs2 + g_damp * rhs1) / det;
        if (vlo < vlo_min) vlo = vlo_min;
        if (vlo > vlo_max + dvin) vlo = vlo_max + dvin;
      end else begin
        vlo = 0.0;
        vcz = (vcz + vin_v - vin_last) / (1.0 + step / (r_damp * c_comp));
      end
      at_floor   = aen && vlo < floor_flag;
      at_ceiling = aen && vlo > ceiling_flag + dvin;

      vin_last   = vin_v;

      // power stage and output
      i_array = on ? code_active * unit_at(vlo - dvin, vout - dvin, vin_nominal) : 0.0;
      dvout   = i_array + fast - iload_ma * 1e-3 * (vout > load_knee ? 1.0 : (vout > 0.0 ? vout / load_knee : 0.0))
                - (aen ? vout / r_load : 0.0);
      vout    = vout + step * dvout / c_out;
      vout_v  = vout;

      #(dt_ns);
    end
  end

endmodule
