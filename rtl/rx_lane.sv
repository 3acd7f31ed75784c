// Receive lane: bit slip, 8:16 deserialiser, self-synchronising PRBS checker and counter.
module rx_lane
  import baffle_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  data,           // from the demux, bit 0 received first
  input  logic [4:0]  slip,           // UI of extra delay
  input  logic        prbs31,
  input  logic        word_phase,     // high on the second half of each word
  input  logic        word_strobe,    // high while a new word is valid
  input  logic        count_clear,
  input  logic        count_enable,
  input  logic        count_errors,   // count checker errors, else ones
  input  logic        capture,        // latch the newest seven bits in place of the count
  output logic [10:0] count,
  output logic [15:0] word
);

  logic [38:0] stream;     // time order, bit 38 the newest
  logic [7:0]  slipped;
  logic [7:0]  first_half;
  logic [30:0] history;
  logic [15:0] errors;
  logic [30:0] history_next;

  // SLIP
  assign slipped = 8'(stream >> (5'd31 - slip));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stream     <= '0;
      first_half <= '0;
      word       <= '0;
    end else begin
      stream <= {data, stream[38:8]};

      // DESERIALISER
      if (word_phase) word <= {slipped, first_half};
      else first_half <= slipped;
    end

  // CHECKER AND COUNTER
  assign errors       = prbs_errors(history, word, prbs31);
  assign history_next = 31'({word, history} >> 16);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      count   <= '0;
    end else begin
      if (word_strobe) history <= history_next;

      if (count_clear)
        count <= '0;
      else if (word_strobe && capture)
        count <= {4'b0000, history_next[24], history_next[25], history_next[26], history_next[27],
                  history_next[28], history_next[29], history_next[30]};
      else if (word_strobe && count_enable)
        count <= count + 11'(popcount16(count_errors ? errors : word));
    end

endmodule
