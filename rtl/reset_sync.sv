// Reset asserted at once and released on the clock.
module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_out
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_n_out, meta} <= 2'b00;
    else        {rst_n_out, meta} <= {meta, 1'b1};

endmodule
