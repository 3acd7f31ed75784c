// Link logic of one slice: registers, training, PRBS, gearboxes and code crossings.
module baffle_logic
  import baffle_pkg::*;
(
  // local clocks from the transmit dividers, one reset
  input  logic                   clk125,
  input  logic                   clk250,
  input  logic                   rst_n,

  // APB
  input  logic                   pclk,
  input  logic                   presetn,
  input  logic                   psel,
  input  logic                   penable,
  input  logic                   pwrite,
  input  logic [7:0]             paddr,
  input  logic [31:0]            pwdata,
  output logic [31:0]            prdata,
  output logic                   pready,
  output logic                   pslverr,

  // transmit
  output logic [LANES-1:0][7:0]  tx_data,        // to the 8:1 trees, bit 0 sent first
  output logic                   tx_park,
  output logic                   tx_clock_run,

  // receive, on the reference delay line's 250 MHz divider
  input  logic                   rx_clk250,
  input  logic [LANES-1:0][7:0]  rx_data,        // from the demuxes, bit 0 received first
  output logic                   demux_rstb,     // on rx_clk250, to the bits' release flop
  output logic [LANES-1:0][6:0]  dac_code,
  output logic [6:0]             dac_clock,        // clock lane's DAC
  output logic [LANES-1:0][4:0]  delay_gray_even,  // even slicer's and demux's delay line
  output logic [LANES-1:0][4:0]  delay_gray_odd,   // odd slicer's delay line
  output logic [LANES-1:0][15:0] rx_word,
  output logic                   rx_word_valid,

  output logic                   train_done,
  output logic                   train_fail
);

  // RESETS
  logic rst125_n, rst250_n, rx_rst_n;

  reset_sync word_reset   (.clk(clk125),    .rst_n, .rst_n_out(rst125_n));
  reset_sync serial_reset (.clk(clk250),    .rst_n, .rst_n_out(rst250_n));
  reset_sync rx_reset     (.clk(rx_clk250), .rst_n, .rst_n_out(rx_rst_n));

  // REGISTERS
  logic                   start, prbs31_select, errors_clear, dac_write, delay_write;
  logic [3:0]             write_lane;
  logic [6:0]             write_code;
  logic [4:0]             write_code_odd;
  logic                   done, busy;
  logic [3:0]             phase;
  logic                   clock_timeout, clock_lost, step_timeout, train_timeout, align_timeout;
  logic [LANES-1:0]       cal_timeout, deskew_timeout;
  logic [LANES-1:0][7:0]  error_total;

  // CROSSING TO THE RECEIVE DOMAIN
  logic                   req_toggle, ack_toggle, drop, prbs31_rx, release_bits;
  op_t                    op;
  logic [LANES-1:0][4:0]  target_even, target_odd, slip_word, slip_rx;
  logic [LANES-1:0][10:0] counts;
  logic [LANES-1:0][1:0]  slicer_errors;
  logic                   detect_enable, detector_clear, clock_detected, detector_lost, detector_timeout, beacon;

  // TRANSMIT
  logic                   prbs31_tx, parity;
  logic [LANES-1:0][15:0] tx_word;

  apb_regs registers (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .clk(clk125), .rst_n(rst125_n),
    .start, .prbs31_select, .errors_clear, .dac_write, .delay_write, .write_lane, .write_code,
    .write_code_odd, .dac_clock, .done, .busy, .phase, .clock_timeout, .clock_lost, .step_timeout, .train_timeout,
    .align_timeout, .cal_timeout, .deskew_timeout, .dac_code, .delay_even(target_even), .delay_odd(target_odd),
    .slip(slip_word), .error_total
  );

  clock_detector detector (
    .clk(clk125), .rst_n(rst125_n), .enable(detect_enable), .clear(detector_clear), .beacon,
    .detected(clock_detected), .lost(detector_lost), .timeout(detector_timeout)
  );

  train_sequencer sequencer (
    .clk(clk125), .rst_n(rst125_n), .start, .prbs31_select,
    .detect_enable, .detector_clear, .clock_detected, .clock_lost_in(detector_lost),
    .clock_timeout_in(detector_timeout),
    .req_toggle, .ack_toggle, .op, .drop, .target_even, .target_odd, .slip(slip_word), .prbs31_rx,
    .release_bits, .counts, .slicer_errors, .tx_park, .tx_clock_run, .prbs31_tx, .dac_code,
    .dac_write, .delay_write, .write_lane, .write_code, .write_code_odd, .errors_clear,
    .done, .busy, .phase, .clock_timeout, .clock_lost, .step_timeout, .train_timeout, .align_timeout,
    .cal_timeout, .deskew_timeout, .error_total
  );

  assign train_done = done;
  assign train_fail = !busy && !done || clock_timeout || step_timeout || train_timeout || align_timeout
                      || |cal_timeout || |deskew_timeout;

  // TRANSMIT PATH
  prbs_gen generator (.clk(clk125), .rst_n(rst125_n), .prbs31(prbs31_tx), .word(tx_word));

  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n) parity <= 1'b0;
    else           parity <= !parity;

  ser16to8 serialiser (.clk250, .rst_n(rst250_n), .word(tx_word), .parity, .data(tx_data));

  // RECEIVE PATH
  logic word_phase, count_clear, count_enable, count_errors, capture, prbs31_check;

  rx_control receive_control (
    .clk(rx_clk250), .rst_n(rx_rst_n), .req_toggle, .op, .drop, .target_even, .target_odd, .slip_in(slip_word),
    .prbs31_in(prbs31_rx), .release_bits, .ack_toggle, .demux_rstb, .delay_gray_even, .delay_gray_odd, .slip(slip_rx),
    .prbs31(prbs31_check), .word_phase, .count_clear, .count_enable, .count_errors, .capture, .beacon
  );

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    rx_lane receive_lane (
      .clk(rx_clk250), .rst_n(rx_rst_n), .data(rx_data[lane]), .slip(slip_rx[lane]),
      .prbs31(prbs31_check), .count_clear, .count_enable, .count_errors,
      .capture, .count(counts[lane]), .slicer_errors(slicer_errors[lane]), .word(rx_word[lane])
    );
  end

  assign rx_word_valid = word_phase;

endmodule
