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
  localparam int DETECT_WINDOW   = 125;     // 1 us
  localparam int DETECT_TIMEOUT  = 2500;    // 20 us
  localparam int LOSS_CYCLES     = 32;      // no beacon edge for four beacon periods
  localparam int QUIET_CYCLES    = 125;     // 1 us with the forwarded clock stopped, after reset or START
  localparam int PARK_CYCLES     = 875;     // 7 us, far calibration plus guard
  localparam int SWEEP_START     = 1125;    // 9 us, far park plus guard
  localparam int STEP_TIMEOUT    = 256;     // one request, about 2 us
  localparam int TRAIN_TIMEOUT   = 6000;    // 48 us after detection

  // CALIBRATION TARGET
  // Codes added to the parked search's result. The parked line sits off the data's threshold by
  // the front end's curvature, from 6.6 mV above it (fs, 105 C, 1.14 V) to 4.2 mV below it (sf),
  // and the parked search alone left -4.0 to +8.8 mV after trim on the offset bench's 20-sample
  // runs. Two codes (2.0 to 2.5 mV) put the threshold in the middle of that spread.
  localparam int CAL_TARGET = 2;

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

  // Lane i sends PRBS7 bit (n + 8 i) mod 127 as its bit n, and PRBS31 bit (n + 8 i + 31), so
  // one window of the sequence holds every lane's word.
  localparam int WINDOW = PHASE_STEP * (LANES - 1) + 16;

  function automatic logic [WINDOW-1:0] prbs_start(input logic prbs31);
    logic [255:0] sequence_bits;
    logic [WINDOW-1:0] window;
    sequence_bits = prbs_sequence(prbs31);
    for (int k = 0; k < WINDOW; k++)
      window[k] = prbs31 ? sequence_bits[31 + k] : sequence_bits[k % 127];
    return window;
  endfunction

  // The 16 sequence bits after a window in time order.
  function automatic logic [15:0] prbs_next(input logic [WINDOW-1:0] window, input logic prbs31);
    logic [WINDOW+15:0] bits;
    bits = {16'h0000, window};
    if (prbs31) begin
      bits[WINDOW+15:WINDOW] = bits[WINDOW-13:WINDOW-28] ^ bits[WINDOW-16:WINDOW-31];
    end else begin
      bits[WINDOW+5:WINDOW]     = bits[WINDOW-1:WINDOW-6] ^ bits[WINDOW-2:WINDOW-7];
      bits[WINDOW+11:WINDOW+6]  = bits[WINDOW+5:WINDOW]   ^ bits[WINDOW+4:WINDOW-1];
      bits[WINDOW+15:WINDOW+12] = bits[WINDOW+9:WINDOW+6] ^ bits[WINDOW+8:WINDOW+5];
    end
    return bits[WINDOW+15:WINDOW];
  endfunction

  // Bits of the newest received byte (bits 38 to 31 of a time-ordered stream) that break the
  // recurrence of the bits before them.
  function automatic logic [7:0] prbs_errors(input logic [38:0] stream, input logic prbs31);
    return prbs31 ? stream[38:31] ^ stream[10:3] ^ stream[7:0] : stream[38:31] ^ stream[32:25] ^ stream[31:24];
  endfunction

  // The same for each slicer apart. PRBS7 also obeys d[i] = d[i-12] ^ d[i-14], its polynomial
  // squared, which reads only bits of the same parity, so an error of one slicer never shows in
  // the other's bits. Even bits of the byte come from the even slicer.
  function automatic logic [7:0] prbs7_slicer_errors(input logic [38:0] stream);
    return stream[38:31] ^ stream[26:19] ^ stream[24:17];
  endfunction

  function automatic logic [3:0] popcount8(input logic [7:0] bits);
    logic [7:0] sum;
    sum = bits - ((bits >> 1) & 8'h55);
    sum = (sum & 8'h33) + ((sum >> 2) & 8'h33);
    return 4'(sum[3:0] + sum[7:4]);
  endfunction

endpackage
