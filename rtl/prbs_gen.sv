// Sixteen PRBS7 or PRBS31 streams, each lane at its own known phase.
module prbs_gen
  import baffle_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   prbs31,
  output logic [LANES-1:0][15:0] word
);

  logic [LANES-1:0][30:0] history;
  logic                   prbs31_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prbs31_q <= 1'b0;
      word     <= '0;
      for (int lane = 0; lane < LANES; lane++)
        history[lane] <= prbs_seed(lane, 1'b0);
    end else begin
      prbs31_q <= prbs31;
      for (int lane = 0; lane < LANES; lane++) begin
        word[lane] <= prbs_word(history[lane], prbs31_q);

        // Restart every lane at its own phase when the mode changes, so the phases stay known.
        if (prbs31 != prbs31_q) history[lane] <= prbs_seed(lane, prbs31);
        else history[lane] <= 31'({prbs_word(history[lane], prbs31_q), history[lane]} >> 16);
      end
    end

endmodule
