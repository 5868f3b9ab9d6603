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

  typedef struct packed {
    logic   step_up;
    logic   step_down;
    state_t state_next;
  } decision_t;

  localparam int BIAS_CYCLES    = 8;
  localparam int STEP_GAP       = 2;  // idle edges after a step
  localparam int WINDOW_SAMPLES = 4;
  localparam int FLOOR_CYCLES   = 32; // longer than VLO's climb from the sink's rail
  localparam int CEILING_CYCLES = 4;
  localparam int STUCK_CYCLES   = 16; // at_ceiling inside the window

  state_t     state;
  logic [1:0] release_sync;
  logic [1:0] floor_sync;
  logic [1:0] ceiling_sync;
  logic [2:0] bias_count;
  logic [1:0] gap_count;
  logic [2:0] window_count;
  logic [5:0] floor_count;
  logic [4:0] ceiling_count;
  logic       was_below;
  logic       went_up;             // direction of this TRACK stay
  logic       went_down;

  logic       ready;
  logic       at_floor_s;
  logic       at_ceiling_s;
  logic       in_window;
  logic       full;
  logic       last_unit;
  logic       floor_full;
  logic [5:0] floor_run;
  logic [4:0] ceiling_run;
  logic       ceiling_due;
  logic       ceiling_stuck;
  logic       step_up;
  logic       step_down;
  state_t     state_next;
  decision_t  if_below;
  decision_t  if_above;
  decision_t  if_window;
  decision_t  decision;

  assign ready        = release_sync[1];
  assign at_floor_s   = floor_sync[1];
  assign at_ceiling_s = ceiling_sync[1];
  assign in_window    = !below && !above;
  assign full         = en[31];
  assign last_unit    = !en[1];

  // FLAG RUN LENGTHS
  // Runs count only in PARK, so that a flag held during the code ramp does
  // not force a step on the first PARK edge. At wake-up the ramp leaves VLO on
  // the sink's rail with at_floor set, so the floor run also needs VOUT not
  // above the window and lasts longer than VLO's climb to the floor.
  assign floor_run   = (state == PARK && at_floor_s && !above)
                       ? (floor_count == 6'(FLOOR_CYCLES) ? floor_count : floor_count + 6'd1)
                       : 6'd0;
  assign ceiling_run = (state == PARK && at_ceiling_s)
                       ? (ceiling_count == 5'(STUCK_CYCLES) ? ceiling_count : ceiling_count + 5'd1)
                       : 5'd0;
  assign floor_full  = at_floor_s && floor_count >= 6'(FLOOR_CYCLES - 1);
  assign ceiling_due   = ceiling_run >= 5'(CEILING_CYCLES);
  assign ceiling_stuck = ceiling_run == 5'(STUCK_CYCLES);

  // STEP DECISION
  // The decision is worked out from the registers for each comparator reading,
  // and the reading only selects one at the end, because the comparators
  // decide late in the half cycle before the falling edge.
  function automatic decision_t decide(input logic low, input logic high);
    logic   up;
    logic   down;
    state_t next;
    logic   track_done;
    up   = 1'b0;
    down = 1'b0;
    next = state;
    case (state)
      OFF: begin
        if (ready)
          next = BIAS;
      end
      BIAS: begin
        if (bias_count == 3'(BIAS_CYCLES - 1))
          next = TRACK;
      end
      TRACK: begin
        // A full-drive unit crosses the window between two samples, so the first sample past
        // "below" parks even when it reads "above". A sample against the direction of the stay
        // parks too, and PARK's own rules take the reverse step.
        track_done = (was_below && !low) || (went_up && high && !low) || (went_down && low)
                     || (!low && !high && window_count == 3'(WINDOW_SAMPLES - 1));
        if (track_done)
          next = PARK;
        else if (gap_count == 2'd0) begin
          up   = low && !full;
          down = !low && high && !last_unit;
        end
      end
      PARK: begin
        // "below" alone is left to the amplifier's slew boost; the code steps once VLO has also
        // reached the floor, because a unit added at full drive overshoots at light load.
        up = ((low && at_floor_s) || (floor_full && !high)) && !full;
        // With the amplifier railed at the ceiling, a unit too many can hold VOUT inside the
        // window but above its set point, so a long at_ceiling steps down without "above".
        // Like TRACK, PARK keeps one unit on, which the minimum load in the divider holds in
        // range at 0 mA.
        down = !up && !low && ((high && ceiling_due) || ceiling_stuck) && !last_unit;
        if (up || down)
          next = TRACK;
      end
      default: next = OFF;
    endcase
    return {up, down, next};
  endfunction

  always_comb if_below  = decide(1'b1, 1'b0);
  always_comb if_above  = decide(1'b0, 1'b1);
  always_comb if_window = decide(1'b0, 1'b0);
  assign decision   = below ? if_below : (above ? if_above : if_window);

  assign step_up    = decision.step_up;
  assign step_down  = decision.step_down;
  assign state_next = decision.state_next;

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
      went_up       <= 1'b0;
      went_down     <= 1'b0;
    end else begin
      state         <= state_next;
      bias_count    <= (state == BIAS) ? bias_count + 3'd1 : 3'd0;
      floor_count   <= floor_run;
      ceiling_count <= ceiling_run;
      was_below     <= (state == TRACK || state == PARK) && below;

      if (state_next != TRACK) begin
        went_up   <= 1'b0;
        went_down <= 1'b0;
      end else if (step_up)
        went_up   <= 1'b1;
      else if (step_down)
        went_down <= 1'b1;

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
  // flip-flop and no decoder glitch reaches the array. The comparator reading
  // selects among three next codes, so that the late decisions reach the
  // flip-flops through few gates.
  function automatic logic [31:0] code_after(input logic up, input logic down);
    if (up)
      return {en[30:0], 1'b1};
    if (down)
      return {1'b0, en[31:1]};
    return en;
  endfunction

  always_ff @(negedge clk or posedge pd) begin
    if (pd)
      en <= '0;
    else if (below)
      en <= code_after(if_below.step_up, if_below.step_down);
    else if (above)
      en <= code_after(if_above.step_up, if_above.step_down);
    else
      en <= code_after(if_window.step_up, if_window.step_down);
  end

  assign aen    = state[0];
  assign on     = state[1];
  assign parked = state[2];

endmodule
