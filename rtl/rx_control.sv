// Receive-domain side of the request handshake: code stepping of both lines, settling and counting windows.
module rx_control
  import baffle_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  req_toggle,         // word clock domain
  input  op_t                   op,                 // held with the request
  input  logic                  drop,
  input  logic [LANES-1:0][4:0] target_even,
  input  logic [LANES-1:0][4:0] target_odd,
  input  logic [LANES-1:0][4:0] slip_in,
  input  logic                  prbs31_in,
  input  logic                  release_bits,       // hold the bits' dividers, then release them at code 16
  output logic                  ack_toggle,
  output logic                  demux_rstb,         // to the bits' release flop
  output logic [LANES-1:0][4:0] delay_gray_even,    // to the even slicer's and the demux's rx_delay
  output logic [LANES-1:0][4:0] delay_gray_odd,     // to the odd slicer's rx_delay
  output logic [LANES-1:0][4:0] slip,
  output logic                  prbs31,
  output logic                  word_phase,
  output logic                  count_clear,
  output logic                  count_enable,
  output logic                  count_errors,
  output logic                  capture,
  output logic                  beacon
);

  // Words dropped after a change of code, slip or DAC, and bytes counted in a window of 64 words.
  localparam int DROP_WORDS  = 8;
  localparam int COUNT_BYTES = 128;

  // A code moves one step every four clocks, so a change switches one unit load at a time.
  localparam int STEP_CLOCKS = 4;

  localparam logic [4:0] GRAY_CENTRE = 5'd16 ^ 5'd8;

  typedef enum logic [2:0] {IDLE, STEP, SETTLE, COUNT, CAPTURE, ACK} state_t;

  state_t                 state;
  logic                   word_strobe;    // a new word is valid
  logic                   req_sync, req_q;
  logic [LANES-1:0][4:0]  code_even, code_odd;
  logic [1:0]             step_clock;
  logic [7:0]             words;
  logic [3:0]             beacon_count;
  logic                   settled, centred;

  sync_bit req_synchroniser (.clk, .rst_n, .d(req_toggle), .q(req_sync));

  function automatic logic [4:0] to_gray(input logic [4:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [4:0] step_towards(input logic [4:0] value, input logic [4:0] goal);
    if (value < goal)      return value + 5'd1;
    else if (value > goal) return value - 5'd1;
    else                   return value;
  endfunction

  always_comb begin
    settled = 1'b1;
    for (int lane = 0; lane < LANES; lane++)
      if (code_even[lane] != target_even[lane] || code_odd[lane] != target_odd[lane]) settled = 1'b0;
  end

  // Each bit's divider starts in phase with the reference line's only from code 16, so the
  // release waits for that code on every delay output of both lines.
  always_comb begin
    centred = 1'b1;
    for (int lane = 0; lane < LANES; lane++)
      if (delay_gray_even[lane] != GRAY_CENTRE || delay_gray_odd[lane] != GRAY_CENTRE) centred = 1'b0;
  end

  assign count_enable = (state == COUNT) && !count_clear;
  assign capture      = (state == CAPTURE) && word_strobe;
  assign count_errors = (op == OP_ERRORS);

  // WORD PHASE AND BEACON
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word_phase   <= 1'b0;
      word_strobe  <= 1'b0;
      beacon_count <= '0;
      beacon       <= 1'b0;
    end else begin
      word_phase   <= !word_phase;
      word_strobe  <= word_phase;
      beacon_count <= beacon_count + 4'd1;
      if (beacon_count == 4'hf) beacon <= !beacon;
    end

  // DELAY CODES, GRAY-CODED OUT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      delay_gray_even <= {LANES{GRAY_CENTRE}};
      delay_gray_odd  <= {LANES{GRAY_CENTRE}};
    end else begin
      for (int lane = 0; lane < LANES; lane++) begin
        delay_gray_even[lane] <= to_gray(code_even[lane]);
        delay_gray_odd[lane]  <= to_gray(code_odd[lane]);
      end
    end

  // REQUEST HANDLING
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      req_q       <= 1'b0;
      ack_toggle  <= 1'b0;
      step_clock  <= '0;
      words       <= '0;
      count_clear <= 1'b0;
      slip        <= '0;
      prbs31      <= 1'b0;
      demux_rstb  <= 1'b0;
      code_even   <= {LANES{5'd16}};
      code_odd    <= {LANES{5'd16}};
    end else begin
      req_q       <= req_sync;
      count_clear <= 1'b0;

      case (state)
        // A release request holds the bits' dividers before their codes move.
        IDLE:
          if (req_sync != req_q) begin
            state      <= STEP;
            step_clock <= '0;
            if (release_bits) demux_rstb <= 1'b0;
          end

        STEP:
          if (settled) begin
            slip   <= slip_in;
            prbs31 <= prbs31_in;
            words  <= '0;
            if (drop) state <= SETTLE;
            else if (op == OP_APPLY) state <= ACK;
            else if (op == OP_PHASE) state <= CAPTURE;
            else begin
              state       <= COUNT;
              count_clear <= 1'b1;
            end
          end else begin
            step_clock <= step_clock + 2'd1;
            if (step_clock == 2'(STEP_CLOCKS - 1))
              for (int lane = 0; lane < LANES; lane++) begin
                code_even[lane] <= step_towards(code_even[lane], target_even[lane]);
                code_odd[lane]  <= step_towards(code_odd[lane], target_odd[lane]);
              end
          end

        SETTLE:
          if (word_strobe) begin
            words <= words + 8'd1;
            if (words == 8'(DROP_WORDS - 1)) begin
              words <= '0;
              if (op == OP_APPLY) state <= ACK;
              else if (op == OP_PHASE) state <= CAPTURE;
              else begin
                state       <= COUNT;
                count_clear <= 1'b1;
              end
            end
          end

        COUNT:
          if (count_enable) begin
            words <= words + 8'd1;
            if (words == 8'(COUNT_BYTES - 1)) state <= ACK;
          end

        CAPTURE:
          if (word_strobe) state <= ACK;

        ACK: begin
          ack_toggle <= !ack_toggle;
          state      <= IDLE;
          if (release_bits && centred) demux_rstb <= 1'b1;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
