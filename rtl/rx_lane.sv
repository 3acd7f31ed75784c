// Receive lane: bit slip, 8:16 deserialiser, self-synchronising PRBS checker and counter.
module rx_lane
  import baffle_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  data,           // from the demux, bit 0 received first
  input  logic [4:0]  slip,           // UI of extra delay
  input  logic        prbs31,
  input  logic        count_clear,
  input  logic        count_enable,
  input  logic        count_errors,   // count checker errors, else ones
  input  logic        capture,        // latch the newest seven slipped bits in place of the count
  output logic [10:0] count,
  output logic [1:0]  slicer_errors,  // PRBS7 errors in the window, bit 0 the even slicer
  output logic [15:0] word            // valid while word_phase is high
);

  logic [38:0] stream;     // time order, bit 38 the newest
  logic [14:0] window;     // the slipped byte and the seven bits before it
  logic [7:0]  slipped;
  logic [7:0]  first_half;
  logic [7:0]  counted;
  logic [3:0]  ones;       // the previous byte's count
  logic [7:0]  split;      // checker errors of each slicer apart
  logic [1:0]  hits;       // the previous byte's errors of each slicer
  logic        adding;     // count_enable a clock ago

  // SLIP
  // Whole bytes first, then bits, which takes far fewer multiplexers than one 32-way shift.
  assign window = slip[4] ? (slip[3] ? stream[14:0] : stream[22:8]) : (slip[3] ? stream[30:16] : stream[38:24]);
  assign slipped = 8'(window >> (3'd7 - slip[2:0]));
  assign word    = {slipped, first_half};

  // The checker needs no alignment, so it reads the stream ahead of the slip.
  assign counted = count_errors ? prbs_errors(stream, prbs31) : stream[38:31];
  assign split   = prbs7_slicer_errors(stream);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stream        <= '0;
      first_half    <= '0;
      ones          <= '0;
      hits          <= '0;
      adding        <= 1'b0;
      count         <= '0;
      slicer_errors <= '0;
    end else begin
      stream     <= {data, stream[38:8]};
      first_half <= slipped;

      // COUNTER
      // A byte's count is registered before it is added, because checker, count and adder in one
      // clock miss 250 MHz at slow. Each window's last byte is added with the acknowledge.
      ones   <= popcount8(counted);
      adding <= count_enable;
      if (count_clear)
        count <= '0;
      else if (capture)
        count <= {4'b0000, slipped[1], slipped[2], slipped[3], slipped[4], slipped[5], slipped[6], slipped[7]};
      else if (adding)
        count <= count + 11'(ones);

      // SLICER ERRORS
      hits <= {|(split & 8'haa), |(split & 8'h55)};
      if (count_clear)
        slicer_errors <= '0;
      else if (adding)
        slicer_errors <= slicer_errors | hits;
    end

endmodule
