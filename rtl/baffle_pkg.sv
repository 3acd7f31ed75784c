// Shared constants, PRBS seeds and request codes of the link logic.
package baffle_pkg;

  localparam int LANES = 16;

  // REQUESTS TO THE RECEIVE DOMAIN
  typedef enum logic [1:0] {
    OP_APPLY  = 2'd0,
    OP_ONES   = 2'd1,
    OP_ERRORS = 2'd2,
    OP_PHASE  = 2'd3
  } op_t;

  // TIMING IN WORD CLOCKS (125 MHz)
  localparam int CYCLES_PER_US   = 125;
  localparam int DETECT_WINDOW   = 125;     // 1 us
  localparam int DETECT_TIMEOUT  = 2500;    // 20 us
  localparam int PARK_CYCLES     = 875;     // 7 us, far calibration plus guard
  localparam int SWEEP_START     = 1125;    // 9 us, far park plus guard
  localparam int STEP_TIMEOUT    = 256;     // one request, about 2 us
  localparam int TRAIN_TIMEOUT   = 6000;    // 48 us after detection

  // Every lane carries the same sequence, lane i advanced by 8 * i bits.
  localparam int PHASE_STEP = 8;

  // Sequence bit k: PRBS7 (x^7 + x^6 + 1) starts from seven ones, PRBS31 (x^31 + x^28 + 1)
  // from 31 ones.
  function automatic logic [255:0] prbs_sequence(input logic prbs31);
    logic [255:0] sequence_bits;
    sequence_bits = '0;
    for (int k = 0; k < 256; k++)
      if (k < (prbs31 ? 31 : 7)) sequence_bits[k] = 1'b1;
      else if (prbs31)           sequence_bits[k] = sequence_bits[k - 28] ^ sequence_bits[k - 31];
      else                       sequence_bits[k] = sequence_bits[k - 6] ^ sequence_bits[k - 7];
    return sequence_bits;
  endfunction

  // Histories are in time order, bit 30 the newest. Lane i sends PRBS7 bit (n + 8 i) mod 127 as
  // its bit n, and PRBS31 bit (n + 8 i + 31).
  function automatic logic [30:0] prbs_seed(input int lane, input logic prbs31);
    logic [255:0] sequence_bits;
    logic [30:0] seed;
    sequence_bits = prbs_sequence(prbs31);
    for (int k = 0; k < 31; k++)
      if (prbs31) seed[k] = sequence_bits[PHASE_STEP * lane + k];
      else        seed[k] = sequence_bits[(PHASE_STEP * lane + 96 + k) % 127];
    return seed;
  endfunction

  // Next 16 bits after a history, bit 0 sent first.
  function automatic logic [15:0] prbs_word(input logic [30:0] history, input logic prbs31);
    logic [46:0] bits;
    bits = {16'h0000, history};
    if (prbs31) begin
      bits[46:31] = bits[18:3] ^ bits[15:0];
    end else begin
      bits[36:31] = bits[30:25] ^ bits[29:24];
      bits[42:37] = bits[36:31] ^ bits[35:30];
      bits[46:43] = bits[40:37] ^ bits[39:36];
    end
    return bits[46:31];
  endfunction

  // Bits of a received word that break the recurrence of the bits before them.
  function automatic logic [15:0] prbs_errors(input logic [30:0] history, input logic [15:0] word,
                                              input logic prbs31);
    logic [46:0] bits;
    bits = {word, history};
    return prbs31 ? bits[46:31] ^ bits[18:3] ^ bits[15:0] : bits[46:31] ^ bits[40:25] ^ bits[39:24];
  endfunction

  function automatic logic [4:0] popcount16(input logic [15:0] bits);
    logic [15:0] sum;
    sum = bits - ((bits >> 1) & 16'h5555);
    sum = (sum & 16'h3333) + ((sum >> 2) & 16'h3333);
    sum = (sum + (sum >> 4)) & 16'h0f0f;
    return 5'(sum[7:0]) + 5'(sum[15:8]);
  endfunction

endpackage
