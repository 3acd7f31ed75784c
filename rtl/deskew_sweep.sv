// Deskew sweep: the middle of each lane's longest error-free run of delay codes.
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

  // One lane is updated a clock, while the next code is being counted.
  logic                  walking, last;
  logic [3:0]            lane;
  logic [4:0]            code;
  logic [LANES-1:0]      passed;
  logic [LANES-1:0][4:0] run_length, best_length;
  logic [LANES-1:0][4:0] best_middle;

  logic [4:0]            length, best, length_next;
  logic [4:0]            middle_next;

  assign length      = run_length[lane];
  assign best        = best_length[lane];
  // Lengths stop at 31. A run of all 32 codes then keeps the middle of codes 0 to 30, the same code.
  assign length_next = length == 5'd31 ? length : length + 5'd1;
  assign middle_next = code - 5'((6'(length) + 6'd1) >> 1);    // middle of the run ending at code

  always_comb
    for (int index = 0; index < LANES; index++)
      chosen[index] = timeout[index] ? 5'd16 : best_middle[index];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running     <= 1'b0;
      walking     <= 1'b0;
      last        <= 1'b0;
      finished    <= 1'b0;
      sweep_code  <= '0;
      code        <= '0;
      lane        <= '0;
      passed      <= '0;
      timeout     <= '0;
      run_length  <= '0;
      best_length <= '0;
      best_middle <= {LANES{5'd16}};
    end else if (start) begin
      running     <= 1'b1;
      walking     <= 1'b0;
      last        <= 1'b0;
      finished    <= 1'b0;
      sweep_code  <= '0;
      timeout     <= '0;
      run_length  <= '0;
      best_length <= '0;
    end else begin
      if (running && result_valid) begin
        for (int index = 0; index < LANES; index++)
          passed[index] <= errors[index] == '0;
        code    <= sweep_code;
        lane    <= '0;
        walking <= 1'b1;
        if (sweep_code == 5'd31) begin
          running <= 1'b0;
          last    <= 1'b1;
        end else begin
          sweep_code <= sweep_code + 5'd1;
        end
      end

      if (walking) begin
        if (passed[lane]) begin
          run_length[lane] <= length_next;
          if (length_next > best) begin
            best_length[lane] <= length_next;
            best_middle[lane] <= middle_next;
          end
        end else begin
          run_length[lane] <= '0;
        end
        lane <= lane + 4'd1;
        if (lane == 4'd15) walking <= 1'b0;
      end

      // Lanes with no passing code are flagged and return to mid-range.
      if (last && !walking && !result_valid) begin
        last     <= 1'b0;
        finished <= 1'b1;
        for (int index = 0; index < LANES; index++)
          timeout[index] <= best_length[index] == '0;
      end
    end

endmodule
