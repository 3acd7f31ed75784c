// Duty trim: the clock lane DAC's sense from its end codes, then binary searches against the duty detector, straight and chopped.
module duty_trim
  import baffle_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,           // restart of training, the code stays
  input  logic       duty_q,          // synchronised, one decision a word clock
  input  logic       write_enable,    // register override
  input  logic [6:0] write_code,
  output logic [6:0] code,
  output logic       chop,            // detector inputs swapped, search B only
  output logic       timeout,
  output logic       step_done,
  output logic       finished
);

  localparam logic [6:0] STEP_WORDS = 7'(DUTY_SETTLE + DUTY_DECISIONS);
  localparam logic [7:0] HALF       = 8'(DUTY_DECISIONS / 2);
  localparam logic [7:0] ALL        = 8'(DUTY_DECISIONS);
  localparam logic [3:0] SENSE_LOW  = 4'd14;
  localparam logic [3:0] SENSE_HIGH = 4'd15;

  logic [3:0] step;       // 14 code 0, 15 code 127, 0 to 6 search bit 6 down to 0, 7 the final count
  logic       running;
  logic       inverted;   // count the zeros
  logic [6:0] mask;
  logic [6:0] word;       // settling words, then decisions
  logic [7:0] ones, total;
  logic [6:0] code_a;     // result of search A
  logic [7:0] code_sum;
  logic       end_code;

  // With chop set the detector's q is inverted, so the count flips with it and both searches
  // look for the same crossing of the duty error.
  assign mask     = 7'b1000000 >> step[2:0];
  assign total    = ones + 8'(duty_q ^ inverted ^ chop);
  assign code_sum = {1'b0, code_a} + {1'b0, code} + 8'd1;
  assign end_code = (code == 7'd0 && total == ALL) || (code == 7'd127 && total == 8'd0);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step      <= '0;
      running   <= 1'b0;
      inverted  <= 1'b0;
      chop      <= 1'b0;
      finished  <= 1'b0;
      timeout   <= 1'b0;
      step_done <= 1'b0;
      word      <= '0;
      ones      <= '0;
      code      <= 7'd64;
      code_a    <= 7'd64;
    end else if (abort) begin
      running   <= 1'b0;
      chop      <= 1'b0;
      finished  <= 1'b0;
      timeout   <= 1'b0;
      step_done <= 1'b0;
    end else if (start) begin
      step      <= SENSE_LOW;
      running   <= 1'b1;
      inverted  <= 1'b1;
      chop      <= 1'b0;
      finished  <= 1'b0;
      timeout   <= 1'b0;
      step_done <= 1'b0;
      word      <= '0;
      ones      <= '0;
      code      <= 7'd0;
    end else if (running) begin
      step_done <= 1'b0;

      // COUNT
      if (word != STEP_WORDS - 7'd1) begin
        word <= word + 7'd1;
        if (word >= 7'(DUTY_SETTLE)) ones <= total;

      // DECIDE
      end else begin
        word      <= '0;
        ones      <= '0;
        step_done <= 1'b1;
        step      <= step + 4'd1;

        // The zeros at code 0 and the ones at code 127 share one count, which passes half of the
        // 2 * DUTY_DECISIONS decisions when q = 1 grows likelier with the code. The sense differs
        // by corner.
        if (step == SENSE_LOW) begin
          ones     <= total;
          inverted <= 1'b0;
          code     <= 7'd127;
        end else if (step == SENSE_HIGH) begin
          inverted <= total < ALL;
          code     <= 7'd64;
          if (total == ALL) begin
            timeout  <= 1'b1;
            running  <= 1'b0;
            finished <= 1'b1;
          end

        end else if (step != 4'd7) begin
          code <= (total < HALF ? code : code & ~mask) | (mask >> 1);

        // END OF SEARCH A
        end else if (!chop) begin
          if (end_code) begin
            timeout  <= 1'b1;
            code     <= 7'd64;
            running  <= 1'b0;
            finished <= 1'b1;
          end else begin
            code_a <= code;
            code   <= 7'd64;
            chop   <= 1'b1;
            step   <= 4'd0;
          end

        // END OF SEARCH B
        // The mean of the two codes cancels the detector's threshold and offset, which enter
        // the two searches with opposite signs.
        end else begin
          code     <= end_code ? 7'd64 : code_sum[7:1];
          timeout  <= end_code;
          chop     <= 1'b0;
          running  <= 1'b0;
          finished <= 1'b1;
        end
      end
    end else begin
      step_done <= 1'b0;
      if (write_enable) code <= write_code;
    end

endmodule
