// Duty trim alone against a noiseless detector whose decision follows the clock code.
`timescale 1ns/1ps
module tb_duty_trim;
  import baffle_pkg::*;

  typedef enum {LOW, HIGH, ALTERNATE, RISING, FALLING} pattern_t;

  logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0, duty_q = 1'b0;
  logic [6:0] code;
  logic       timeout, step_done, finished;
  string      mode;
  pattern_t   pattern;
  integer     crossing, counts = 0;

  duty_trim trim (
    .clk, .rst_n, .start, .abort(1'b0), .duty_q, .write_enable(1'b0), .write_code(7'd0),
    .code, .timeout, .step_done, .finished
  );

  always #4 clk = !clk;

  // DETECTOR
  always @(posedge clk)
    case (pattern)
      RISING:    duty_q <= #1 code >= crossing;
      FALLING:   duty_q <= #1 code < crossing;
      HIGH:      duty_q <= #1 1'b1;
      ALTERNATE: duty_q <= #1 !duty_q;
      default:   duty_q <= #1 1'b0;
    endcase

  always @(posedge step_done) counts = counts + 1;

  // SEQUENCE
  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "low";
    if (!$value$plusargs("crossing=%d", crossing)) crossing = 64;
    if (mode == "rising") pattern = RISING;
    else if (mode == "falling") pattern = FALLING;
    else if (mode == "high") pattern = HIGH;
    else if (mode == "alternate") pattern = ALTERNATE;
    else pattern = LOW;
    #20 rst_n = 1'b1;
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    fork
      wait (finished);
      #20us;
    join_any
    @(posedge clk);
    $display("trim %0d %0d %0d %0d %0d", finished, code, timeout, trim.inverted, counts);
    $finish(0);
  end

endmodule
