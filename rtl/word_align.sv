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

  typedef enum logic [1:0] {IDLE, FIND, SPREAD, SLIP} phase_t;

  phase_t                phase;
  logic [6:0]            reference;   // PRBS7 state at index
  logic [6:0]            index;
  logic [LANES-1:0][6:0] position;
  logic [LANES-1:0]      found;
  logic                  have_first;
  logic [6:0]            first;
  logic signed [7:0]     lowest, highest;

  logic [3:0]            lane;
  logic [6:0]            lane_offset, lane_position, lane_index;
  logic [6:0]            difference;
  logic signed [7:0]     relative, lane_slip;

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

  // Sequence index of the lane's newest bit less its own phase, then relative to the first lane
  // in the range -63 to 63.
  assign lane          = index[3:0];
  assign lane_position = position[lane];
  assign lane_offset   = 7'(PHASE_STEP) * {3'b000, lane};
  assign lane_index    = lane_position >= lane_offset ? lane_position - lane_offset
                                                      : lane_position + 7'd127 - lane_offset;
  assign difference    = lane_index >= first ? lane_index - first : lane_index + 7'd127 - first;
  assign relative      = difference > 7'd63 ? $signed({1'b0, difference}) - 8'sd127 : $signed({1'b0, difference});
  assign lane_slip     = relative - lowest;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= IDLE;
      reference  <= '0;
      index      <= '0;
      position   <= '0;
      found      <= '0;
      have_first <= 1'b0;
      first      <= '0;
      lowest     <= '0;
      highest    <= '0;
      slip       <= '0;
      failed     <= 1'b0;
      finished   <= 1'b0;
    end else begin
      case (phase)
        IDLE:
          if (clear) begin
            slip <= '0;
          end else if (start) begin
            phase     <= FIND;
            reference <= REFERENCE_START;
            index     <= '0;
            found     <= '0;
            failed    <= 1'b0;
            finished  <= 1'b0;
          end

        // One pass of the sequence against every captured state
        FIND: begin
          for (int lane_number = 0; lane_number < LANES; lane_number++)
            if (state[lane_number] == reference) begin
              position[lane_number] <= index;
              found[lane_number]    <= 1'b1;
            end
          reference <= {reference[5:0], reference[5] ^ reference[6]};
          if (index == 7'd126) begin
            phase      <= SPREAD;
            index      <= '0;
            have_first <= 1'b0;
            lowest     <= '0;
            highest    <= '0;
          end else begin
            index <= index + 7'd1;
          end
        end

        // Earliest and latest lane against the first
        SPREAD: begin
          if (!exclude[lane]) begin
            if (!found[lane]) begin
              failed <= 1'b1;
            end else if (!have_first) begin
              have_first <= 1'b1;
              first      <= lane_index;
            end else begin
              if (relative < lowest)  lowest  <= relative;
              if (relative > highest) highest <= relative;
            end
          end
          index <= index + 7'd1;
          if (lane == 4'd15) begin
            phase <= SLIP;
            index <= '0;
          end
        end

        // The latest lane gets no slip, every other lane waits for it
        SLIP: begin
          if (verify) begin
            if (lowest != highest) failed <= 1'b1;
          end else if (exclude[lane] || !found[lane]) begin
            slip[lane] <= '0;
          end else if (lane_slip > 8'sd31) begin
            failed     <= 1'b1;
            slip[lane] <= '0;
          end else begin
            slip[lane] <= lane_slip[4:0];
          end
          index <= index + 7'd1;
          if (lane == 4'd15) begin
            phase    <= IDLE;
            finished <= 1'b1;
          end
        end

        default: phase <= IDLE;
      endcase
    end

endmodule
