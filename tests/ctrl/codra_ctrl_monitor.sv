// Reference of the CODRA Controller table, checked against the controller on every falling edge.
`timescale 1ns/1ps

module codra_ctrl_monitor #(
  parameter int FLOOR_CYCLES = 32  // the RTL's count; the table asks for at least 25
) (
  input logic        clk,
  input logic        pd,
  input logic        below,
  input logic        above,
  input logic        at_floor,
  input logic        at_ceiling,
  input logic [31:0] en,
  input logic        on,
  input logic        aen,
  input logic        parked
);

  // TABLE COUNTS
  localparam int BIAS_CYCLES    = 8;
  localparam int STEP_SPACING   = 3;
  localparam int WINDOW_SAMPLES = 4;
  localparam int CEILING_CYCLES = 4;
  localparam int STUCK_CYCLES   = 16;

  typedef enum int {OFF, BIAS, TRACK, PARK} phase_t;

  // REFERENCE STATE
  phase_t   phase          = OFF;
  int       code           = 0;
  int       release_stages = 0;  // synchroniser stages holding the release
  bit [1:0] floor_stage    = '0;
  bit [1:0] ceiling_stage  = '0;
  int       bias_edges     = 0;
  int       since_step     = STEP_SPACING;
  int       window_run     = 0;
  int       floor_run      = 0;
  int       ceiling_run    = 0;
  bit       last_below     = 0;
  int       direction      = 0;

  // COUNTERS
  int failures       = 0;
  int checks         = 0;
  int parks          = 0;
  int park_exits     = 0;
  int edge_count     = 0;
  int last_step_edge = -100;

  function automatic int code_of(logic [31:0] value);
    return $countones(value);
  endfunction

  function automatic bit thermometer(logic [31:0] value);
    return value == 32'((64'd1 << $countones(value)) - 1);
  endfunction

  function automatic bit known(logic [34:0] value);
    return (^value) !== 1'bx;
  endfunction

  function automatic string phase_name(phase_t value);
    case (value)
      OFF:     return "OFF";
      BIAS:    return "BIAS";
      TRACK:   return "TRACK";
      default: return "PARK";
    endcase
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0t: %s (reference %s code %0d; controller code %0d, on %b, aen %b, parked %b)",
               $realtime, message, phase_name(phase), code, code_of(en), on, aen, parked);
  endtask

  task automatic expect_true(input bit condition, input string message);
    checks++;
    if (!condition)
      fail(message);
  endtask

  // Puts the reference on the controller's outputs after a mismatch, so that
  // one fault is not counted on every later edge.
  task automatic follow_controller;
    code = code_of(en);
    if (!aen)
      phase = OFF;
    else if (!on)
      phase = BIAS;
    else if (!parked)
      phase = TRACK;
    else
      phase = PARK;
  endtask

  task automatic reset_reference;
    phase          = OFF;
    code           = 0;
    release_stages = 0;
    floor_stage    = '0;
    ceiling_stage  = '0;
    bias_edges     = 0;
    since_step     = STEP_SPACING;
    window_run     = 0;
    floor_run      = 0;
    ceiling_run    = 0;
    last_below     = 0;
    direction      = 0;
  endtask

  // ASYNCHRONOUS RESET
  always @(posedge pd) begin
    reset_reference();
    #0.2;
    expect_true(known({en, on, aen, parked}) && en == '0 && !on && !aen && !parked,
                "PD did not clear the outputs without a clock edge");
  end

  // FALLING EDGE
  always @(negedge clk) begin
    bit     b;
    bit     a;
    bit     flag_floor;
    bit     flag_ceiling;
    bit     in_window;
    bit     up;
    bit     down;
    bit     leave;
    phase_t next;
    int     code_before;
    phase_t phase_before;

    if (!pd) begin
      b            = below === 1'b1;
      a            = above === 1'b1;
      flag_floor   = floor_stage[1];
      flag_ceiling = ceiling_stage[1];
      in_window    = !b && !a;
      up           = 0;
      down         = 0;
      next         = phase;
      code_before  = code_of(en);
      phase_before = phase;
      edge_count++;

      case (phase)
        OFF:
          if (release_stages == 2)
            next = BIAS;
        BIAS:
          if (bias_edges == BIAS_CYCLES - 1)
            next = TRACK;
        TRACK: begin
          leave = (last_below && !b) || (direction > 0 && a && !b) || (direction < 0 && b)
                  || (in_window && window_run == WINDOW_SAMPLES - 1);
          if (leave)
            next = PARK;
          else if (since_step >= STEP_SPACING) begin
            up   = b && code < 32;
            down = !b && a && code > 1;
          end
        end
        PARK: begin
          floor_run   = (flag_floor && !a) ? ((floor_run < FLOOR_CYCLES) ? floor_run + 1 : floor_run) : 0;
          ceiling_run = flag_ceiling ? ((ceiling_run < STUCK_CYCLES) ? ceiling_run + 1 : ceiling_run) : 0;
          up   = ((b && flag_floor) || floor_run == FLOOR_CYCLES) && code < 32;
          down = !up && !b && ((a && ceiling_run >= CEILING_CYCLES) || ceiling_run == STUCK_CYCLES)
                 && code > 1;
          if (up || down)
            next = TRACK;
        end
        default: ;
      endcase

      // bookkeeping of the reference
      bias_edges  = (phase == BIAS) ? bias_edges + 1 : 0;
      window_run  = (phase == TRACK && in_window) ? window_run + 1 : 0;
      last_below  = (phase == TRACK || phase == PARK) && b;
      since_step  = (up || down) ? 1 : since_step + 1;
      if (phase != PARK) begin
        floor_run   = 0;
        ceiling_run = 0;
      end
      if (next != TRACK)
        direction = 0;
      else if (up)
        direction = 1;
      else if (down)
        direction = -1;
      if (phase == PARK && next != PARK)
        park_exits++;
      if (phase != PARK && next == PARK)
        parks++;
      code  = code + (up ? 1 : 0) - (down ? 1 : 0);
      phase = next;
      release_stages = (release_stages < 2) ? release_stages + 1 : 2;
      floor_stage    = {floor_stage[0], at_floor === 1'b1};
      ceiling_stage  = {ceiling_stage[0], at_ceiling === 1'b1};

      // compare just after the edge, unless PD came first
      #0.2;
      if (!pd)
        compare(code_before, phase_before, b, a, flag_floor, flag_ceiling);
    end
  end

  task automatic compare(input int code_before, input phase_t phase_before, input bit b,
                         input bit a, input bit flag_floor, input bit flag_ceiling);
    checks++;
    if (!known({en, on, aen, parked})) begin
      fail("unknown output");
      follow_controller();
    end else begin
      if (!thermometer(en))
        fail("code is not a thermometer");
      if (code_of(en) > code_before + 1 || code_of(en) + 1 < code_before)
        fail("code moved by more than one unit on one edge");
      if (code_of(en) != code_before) begin
        if (phase_before == TRACK && edge_count - last_step_edge < STEP_SPACING)
          fail($sformatf("steps %0d edges apart", edge_count - last_step_edge));
        last_step_edge = edge_count;
      end
      if (on && code_before >= 1 && code_of(en) == 0)
        fail("code left its last unit");
      if ((on && !aen) || (parked && !on) || (!on && en != '0))
        fail("outputs outside the sequence");
      if (code_of(en) != code || aen != (phase != OFF) || on != (phase == TRACK || phase == PARK)
          || parked != (phase == PARK)) begin
        fail($sformatf("controller differs from the table after below %b above %b floor %b ceiling %b",
                       b, a, flag_floor, flag_ceiling));
        follow_controller();
      end
    end
  endtask

endmodule
