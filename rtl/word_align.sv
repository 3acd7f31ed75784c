// Word alignment: each lane's PRBS7 phase from its captured state, and the slip that lines them up.
module word_align
  import baffle_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  clear,        // every slip to zero
  input  logic                  start,
  input  logic                  verify,       // check that the lanes agree, change no slip
  input  logic [LANES-1:0][6:0] state,        // newest received bit at 0
  input  logic [LANES-1:0]      exclude,
  output logic [LANES-1:0][4:0] slip,
  output logic                  failed,
  output logic                  finished
);

  // Three passes of the sequence: the first lane's index, the spread of the others against it,
  // then the slips. Lanes sharing an index match in the same clock, so nothing is kept a lane.
  typedef enum logic [1:0] {IDLE, FIRST, SPREAD, SLIP} phase_t;

  phase_t                phase;
  logic                  checking;
  logic [6:0]            reference;   // PRBS7 state at index
  logic [6:0]            index;
  logic [LANES-1:0]      found, match;
  logic [6:0]            first;
  logic signed [7:0]     lowest, highest;
  logic [6:0]            difference;
  logic signed [7:0]     relative, lane_slip;
  logic [LANES-1:0]      leading;      // the first lane taking part

  // PRBS7 state at index 0, bit m being sequence bit -m
  function automatic logic [6:0] reference_state();
    logic [255:0] sequence_bits;
    logic [6:0] start_state;
    sequence_bits = prbs_sequence(1'b0);
    for (int m = 0; m < 7; m++)
      start_state[m] = sequence_bits[(127 - m) % 127];
    return start_state;
  endfunction

  localparam logic [6:0] REFERENCE_START = reference_state();

  function automatic logic [6:0] advance(input logic [6:0] value, input int steps);
    for (int step = 0; step < steps; step++)
      value = {value[5:0], value[5] ^ value[6]};
    return value;
  endfunction

  // Lane i matches at index k when its newest bit is sequence bit k + 8 i, so k is the lane's
  // position less its own phase.
  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    assign match[lane] = !exclude[lane] && state[lane] == advance(reference, PHASE_STEP * lane);
  end

  always_comb begin
    leading = '0;
    for (int lane = LANES - 1; lane >= 0; lane--)
      if (!exclude[lane]) leading = LANES'(1) << lane;
  end

  // Index against the first lane, in the range -63 to 63
  assign difference = index >= first ? index - first : index + 7'd127 - first;
  assign relative   = difference > 7'd63 ? $signed({1'b0, difference}) - 8'sd127 : $signed({1'b0, difference});
  assign lane_slip  = relative - lowest;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase     <= IDLE;
      checking  <= 1'b0;
      reference <= '0;
      index     <= '0;
      found     <= '0;
      first     <= '0;
      lowest    <= '0;
      highest   <= '0;
      slip      <= '0;
      failed    <= 1'b0;
      finished  <= 1'b0;
    end else begin
      if (phase != IDLE) begin
        reference <= {reference[5:0], reference[5] ^ reference[6]};
        index     <= index + 7'd1;
      end

      case (phase)
        IDLE:
          if (clear) begin
            slip <= '0;
          end else if (start) begin
            phase     <= FIRST;
            reference <= REFERENCE_START;
            index     <= '0;
            found     <= '0;
            lowest    <= '0;
            highest   <= '0;
            failed    <= 1'b0;
            finished  <= 1'b0;
          end

        FIRST: begin
          found <= found | match;
          if (|(match & leading)) first <= index;
          if (index == 7'd126) begin
            phase     <= SPREAD;
            reference <= REFERENCE_START;
            index     <= '0;
          end
        end

        SPREAD: begin
          if ((found | exclude) != '1) failed <= 1'b1;
          if (|match) begin
            if (relative < lowest)  lowest  <= relative;
            if (relative > highest) highest <= relative;
          end
          if (index == 7'd126) begin
            reference <= REFERENCE_START;
            index     <= '0;
            if (verify) begin
              phase    <= IDLE;
              checking <= 1'b1;
            end else begin
              phase <= SLIP;
            end
          end
        end

        // The latest lane gets no slip, every other lane waits for it
        SLIP: begin
          for (int lane = 0; lane < LANES; lane++)
            if (match[lane]) begin
              if (lane_slip > 8'sd31) begin
                failed     <= 1'b1;
                slip[lane] <= '0;
              end else begin
                slip[lane] <= lane_slip[4:0];
              end
            end
          if (index == 7'd126) begin
            phase    <= IDLE;
            finished <= 1'b1;
          end
        end

        default: phase <= IDLE;
      endcase

      if (checking) begin
        checking <= 1'b0;
        finished <= 1'b1;
        if (lowest != highest) failed <= 1'b1;
      end
    end

endmodule
