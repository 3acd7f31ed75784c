// Sixteen PRBS7 or PRBS31 streams, each lane at its own known phase of one sequence.
module prbs_gen
  import baffle_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   prbs31,
  output logic [LANES-1:0][15:0] word
);

  localparam logic [WINDOW-1:0] START7  = prbs_start(1'b0);
  localparam logic [WINDOW-1:0] START31 = prbs_start(1'b1);

  logic [WINDOW-1:0] window;     // sequence bits in time order, lane i's word at bit 8 i
  logic              prbs31_q;

  always_comb
    for (int lane = 0; lane < LANES; lane++)
      word[lane] = window[PHASE_STEP * lane +: 16];

  // Restart from the known phases when the mode changes.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prbs31_q <= 1'b0;
      window   <= START7;
    end else begin
      prbs31_q <= prbs31;
      if (prbs31 != prbs31_q) window <= prbs31 ? START31 : START7;
      else window <= {prbs_next(window, prbs31_q), window[WINDOW-1:16]};
    end

endmodule
