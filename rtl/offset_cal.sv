// Offset calibration: binary search of every lane's DAC code at once on the parked line, then the
// calibration target's step towards the data's threshold.
module offset_cal
  import baffle_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic                   abort,          // restart of training, the codes stay
  input  logic                   result_valid,   // ones counted at the present codes
  input  logic [LANES-1:0][10:0] ones,           // of 1024 decisions
  input  logic                   write_enable,   // register override
  input  logic [3:0]             write_lane,
  input  logic [6:0]             write_code,
  output logic [LANES-1:0][6:0]  code,
  output logic [LANES-1:0]       timeout,
  output logic                   finished
);

  localparam logic [10:0] HALF = 11'd512;
  localparam logic [10:0] ALL  = 11'd1024;
  localparam logic [6:0]  TOP  = 7'(127 - CAL_TARGET);

  logic [2:0] step;      // 0 to 6 search bit 6 down to 0, 7 the final count
  logic       running;
  logic [6:0] mask;

  assign mask = 7'b1000000 >> step;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step     <= '0;
      running  <= 1'b0;
      finished <= 1'b0;
      timeout  <= '0;
      for (int lane = 0; lane < LANES; lane++)
        code[lane] <= 7'd64;
    end else if (abort) begin
      running  <= 1'b0;
      finished <= 1'b0;
      timeout  <= '0;
    end else if (start) begin
      step     <= '0;
      running  <= 1'b1;
      finished <= 1'b0;
      timeout  <= '0;
      for (int lane = 0; lane < LANES; lane++)
        code[lane] <= 7'd64;
    end else if (running && result_valid) begin
      if (step != 3'd7) begin
        // Keep the trial bit while most decisions are still 0, then try the next bit.
        for (int lane = 0; lane < LANES; lane++)
          code[lane] <= (ones[lane] < HALF ? code[lane] : code[lane] & ~mask) | (mask >> 1);
        step <= step + 3'd1;
      end else begin
        // An end code with every decision on one side is out of range. A code in range moves
        // on by the calibration target, stopping at the top code.
        for (int lane = 0; lane < LANES; lane++)
          if ((code[lane] == 7'd0 && ones[lane] >= ALL) || (code[lane] == 7'd127 && ones[lane] == 11'd0)) begin
            timeout[lane] <= 1'b1;
            code[lane]    <= 7'd64;
          end else begin
            code[lane]    <= code[lane] > TOP ? 7'd127 : code[lane] + 7'(CAL_TARGET);
          end
        running  <= 1'b0;
        finished <= 1'b1;
      end
    end else if (!running && write_enable) begin
      code[write_lane] <= write_code;
    end

endmodule
