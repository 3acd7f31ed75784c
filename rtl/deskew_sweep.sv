// Deskew sweep: the longest error-free run of delay codes for every lane, and its middle.
module deskew_sweep
  import baffle_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic                   result_valid,   // errors counted at sweep_code
  input  logic [LANES-1:0][10:0] errors,
  output logic [4:0]             sweep_code,
  output logic [LANES-1:0][4:0]  chosen,
  output logic [LANES-1:0]       timeout,
  output logic                   running,        // waiting for a result
  output logic                   finished
);

  logic                  closing;
  logic [LANES-1:0][4:0] run_start, best_start;
  logic [LANES-1:0][5:0] run_length, best_length;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running     <= 1'b0;
      closing     <= 1'b0;
      finished    <= 1'b0;
      sweep_code  <= '0;
      timeout     <= '0;
      run_start   <= '0;
      run_length  <= '0;
      best_start  <= '0;
      best_length <= '0;
      for (int lane = 0; lane < LANES; lane++)
        chosen[lane] <= 5'd16;
    end else if (start) begin
      running     <= 1'b1;
      closing     <= 1'b0;
      finished    <= 1'b0;
      sweep_code  <= '0;
      timeout     <= '0;
      run_length  <= '0;
      best_length <= '0;
    end else if (running && result_valid) begin
      for (int lane = 0; lane < LANES; lane++)
        if (errors[lane] == '0) begin
          if (run_length[lane] == '0) run_start[lane] <= sweep_code;
          run_length[lane] <= run_length[lane] + 6'd1;
          if (run_length[lane] + 6'd1 > best_length[lane]) begin
            best_start[lane]  <= (run_length[lane] == '0) ? sweep_code : run_start[lane];
            best_length[lane] <= run_length[lane] + 6'd1;
          end
        end else begin
          run_length[lane] <= '0;
        end

      if (sweep_code == 5'd31) begin
        running <= 1'b0;
        closing <= 1'b1;
      end else begin
        sweep_code <= sweep_code + 5'd1;
      end
    end else if (closing) begin
      // Lanes with no passing code return to mid-range and are flagged.
      closing  <= 1'b0;
      finished <= 1'b1;
      for (int lane = 0; lane < LANES; lane++)
        if (best_length[lane] == '0) begin
          chosen[lane]  <= 5'd16;
          timeout[lane] <= 1'b1;
        end else begin
          chosen[lane] <= best_start[lane] + 5'((best_length[lane] - 6'd1) >> 1);
        end
    end

endmodule
