// Serialiser from 16-bit words at 125 MHz to 8-bit words at 250 MHz.
module ser16to8
  import baffle_pkg::*;
(
  input  logic                   clk250,
  input  logic                   rst_n,     // synchronous to clk250
  input  logic [LANES-1:0][15:0] word,      // clk125 domain, held for a whole word clock
  input  logic                   parity,    // toggles with every word
  output logic [LANES-1:0][7:0]  data
);

  logic parity_q;

  // clk125 and clk250 come from one divider, so word and parity are sampled as synchronous
  // data. A change of parity marks the first clk250 edge after a new word.
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      parity_q <= 1'b0;
      data     <= '0;
    end else begin
      parity_q <= parity;
      for (int lane = 0; lane < LANES; lane++)
        data[lane] <= parity != parity_q ? 8'(word[lane]) : 8'(word[lane] >> 8);
    end

endmodule
