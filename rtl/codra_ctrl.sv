// Digital integral loop and power-up sequencer of the CODRA regulator.
module codra_ctrl (input logic clk, input logic pd, input logic below, input logic above, input logic at_floor, input logic at_ceiling, output logic [31:0] en, output logic on, output logic aen, output logic parked);

  // STATES
  // The encoding is {parked, on, aen}, so the outputs are state bits.
  typedef enum logic [2:0] {
    OFF   = 3'b000,
    BIAS  = 3'b001,
    TRACK = 3'b011,
    PARK  = 3'b111
  } state_t;

  localparam int BIAS_CYCLES    = 8;
  localparam int STEP_GAP       = 2;  // idle edges after a step
  localparam int WINDOW_SAMPLES = 4;
  localparam int FLOOR_CYCLES   = 8;
  localparam int CEILING_CYCLES = 4;
  localparam int STUCK_CYCLES   = 16; // at_ceiling inside the window

  state_t     state;
  logic [1:0] release_sync;
  logic [1:0] floor_sync;
  logic [1:0] ceiling_sync;
  logic [2:0] bias_count;
  logic [1:0] gap_count;
  logic [2:0] window_count;
  logic [3:0] floor_count;
  logic [4:0] ceiling_count;
  logic       was_below;

  logic       ready;
  logic       at_floor_s;
  logic       at_ceiling_s;
  logic       in_window;
  logic       full;
  logic       empty;
  logic       last_unit;
  logic [3:0] floor_run;
  logic [4:0] ceiling_run;
  logic       floor_due;
  logic       ceiling_due;
  logic       ceiling_stuck;
  logic       step_up;
  logic       step_down;
  state_t     state_next;

  assign ready        = release_sync[1];
  assign at_floor_s   = floor_sync[1];
  assign at_ceiling_s = ceiling_sync[1];
  assign in_window    = !below && !above;
  assign full         = en[31];
  assign empty        = !en[0];
  assign last_unit    = !en[1];

  // FLAG RUN LENGTHS
  // Runs count only in PARK, so that a flag held during the code ramp does
  // not force a step on the first PARK edge.
  assign floor_run   = (state == PARK && at_floor_s)
                       ? (floor_count == 4'(FLOOR_CYCLES) ? floor_count : floor_count + 4'd1)
                       : 4'd0;
  assign ceiling_run = (state == PARK && at_ceiling_s)
                       ? (ceiling_count == 5'(STUCK_CYCLES) ? ceiling_count : ceiling_count + 5'd1)
                       : 5'd0;
  assign floor_due   = floor_run == 4'(FLOOR_CYCLES);
  assign ceiling_due   = ceiling_run >= 5'(CEILING_CYCLES);
  assign ceiling_stuck = ceiling_run == 5'(STUCK_CYCLES);

  // STEP DECISION
  always_comb begin
    step_up    = 1'b0;
    step_down  = 1'b0;
    state_next = state;
    case (state)
      OFF: begin
        if (ready)
          state_next = BIAS;
      end
      BIAS: begin
        if (bias_count == 3'(BIAS_CYCLES - 1))
          state_next = TRACK;
      end
      TRACK: begin
        if (gap_count == 2'd0) begin
          step_up   = below && !full;
          step_down = !below && above && !empty;
        end
        if (in_window && (was_below || window_count == 3'(WINDOW_SAMPLES - 1)))
          state_next = PARK;
      end
      PARK: begin
        // "below" alone is left to the amplifier's slew boost; the code steps once VLO has also
        // reached the floor, because a unit added at full drive overshoots at light load.
        step_up   = ((below && at_floor_s) || floor_due) && !full;
        // With the amplifier railed at the ceiling, a unit too many can hold VOUT inside the
        // window but above its set point, so a long at_ceiling steps down without "above".
        // PARK keeps one unit on, which the minimum load in the divider holds in range at 0 mA.
        step_down = !step_up && !below && ((above && ceiling_due) || ceiling_stuck) && !last_unit;
        if (step_up || step_down)
          state_next = TRACK;
      end
      default: state_next = OFF;
    endcase
  end

  // SYNCHRONISERS
  always_ff @(negedge clk or posedge pd) begin
    if (pd) begin
      release_sync <= '0;
      floor_sync   <= '0;
      ceiling_sync <= '0;
    end else begin
      release_sync <= {release_sync[0], 1'b1};
      floor_sync   <= {floor_sync[0], at_floor};
      ceiling_sync <= {ceiling_sync[0], at_ceiling};
    end
  end

  // SEQUENCE AND COUNTERS
  always_ff @(negedge clk or posedge pd) begin
    if (pd) begin
      state         <= OFF;
      bias_count    <= '0;
      gap_count     <= '0;
      window_count  <= '0;
      floor_count   <= '0;
      ceiling_count <= '0;
      was_below     <= 1'b0;
    end else begin
      state         <= state_next;
      bias_count    <= (state == BIAS) ? bias_count + 3'd1 : 3'd0;
      floor_count   <= floor_run;
      ceiling_count <= ceiling_run;
      was_below     <= (state == TRACK || state == PARK) && below;

      if (step_up || step_down)
        gap_count <= 2'(STEP_GAP);
      else if (gap_count != 2'd0)
        gap_count <= gap_count - 2'd1;

      if (state == TRACK && in_window)
        window_count <= (window_count == 3'(WINDOW_SAMPLES)) ? window_count : window_count + 3'd1;
      else
        window_count <= '0;
    end
  end

  // THERMOMETER CODE
  // The code is a shift register, so every enable comes straight from a
  // flip-flop and no decoder glitch reaches the array.
  always_ff @(negedge clk or posedge pd) begin
    if (pd)
      en <= '0;
    else if (step_up)
      en <= {en[30:0], 1'b1};
    else if (step_down)
      en <= {1'b0, en[31:1]};
  end

  assign aen    = state[0];
  assign on     = state[1];
  assign parked = state[2];

endmodule
