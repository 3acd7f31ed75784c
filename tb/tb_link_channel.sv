// The stand-in's receive clock, bit release and slicers, driven without the logic.
`timescale 1ps/1fs
module tb_link_channel;
  import baffle_pkg::*;

  logic             tx_clk250 = 1'b0, tx_clock_run = 1'b0, rx_rst_n = 1'b0;
  logic             demux_rstb = 1'b0;
  logic [15:0][7:0] tx_data = '0, rx_data;
  logic [15:0][6:0] dac_code = {16{7'd64}};
  logic [15:0][4:0] delay_gray_even = {16{5'd16 ^ 5'd8}};
  logic [15:0][4:0] delay_gray_odd = {16{5'd16 ^ 5'd8}};
  logic             rx_clk250;
  string            numbers, mode;
  integer           edges = 0, falls = 0, nonzero = 0, code, odd_lane, even_code, odd_code, words = 0, repeats = 0;
  logic             counting = 1'b0;
  real              fall_time, arrival [16];
  logic [7:0]       previous_word;

  link_channel channel (
    .tx_clk250, .tx_data, .tx_park(1'b0), .tx_clock_run, .clock_present(1'b1), .rx_clk250, .rx_data,
    .dac_code, .delay_gray_even, .delay_gray_odd, .demux_rstb, .rx_rst_n
  );

  always #2000 tx_clk250 = !tx_clk250;

  // Changing sent bits, so that every released word moves
  always @(posedge tx_clk250)
    for (int lane = 0; lane < 16; lane++)
      tx_data[lane] <= 8'($random);

  always @(posedge rx_clk250) edges = edges + 1;

  always @(negedge rx_clk250) begin
    fall_time = $realtime;
    falls = falls + 1;
  end

  // Delay of each bit's word after the fall of rx_clk250, at its last change
  for (genvar lane = 0; lane < 16; lane++) begin : arrivals
    always @(rx_data[lane]) begin
      arrival[lane] = $realtime - fall_time;
      if (rx_data[lane] != 8'h00) nonzero = nonzero + 1;
    end
  end

  function automatic logic [4:0] gray(input integer value);
    return 5'(value) ^ (5'(value) >> 1);
  endfunction

  // Words of one lane whose odd bits each repeat the even bit after them, as when the odd slicer
  // samples a UI late
  always @(negedge rx_clk250) begin
    logic [7:0] word;
    #1500;
    word = rx_data[odd_lane];
    if (counting) begin
      words = words + 1;
      if (word[1] == word[2] && word[3] == word[4] && word[5] == word[6] && previous_word[7] == word[0])
        repeats = repeats + 1;
    end
    previous_word = word;
  end

  // SEQUENCE
  // Edges of rx_clk250 while the die is in reset, while the far clock is stopped, and running;
  // then words before and after the release, and each bit's delay at codes 16, 20 and 10.
  initial begin
    integer held, stopped, running, earlier;
    if (!$value$plusargs("numbers=%s", numbers)) $fatal(1, "no numbers");
    if (!$value$plusargs("mode=%s", mode)) mode = "domain";
    if (!$value$plusargs("odd_lane=%d", odd_lane)) odd_lane = 0;
    if (!$value$plusargs("even_code=%d", even_code)) even_code = 16;
    if (!$value$plusargs("odd_code=%d", odd_code)) odd_code = 16;
    channel.load(numbers, 5);

    #1us tx_clock_run = 1'b1;
    #1us held = edges;
    rx_rst_n = 1'b1;
    #1us tx_clock_run = 1'b0;
    #100ns edges = 0;
    #1us stopped = edges;
    tx_clock_run = 1'b1;
    #1us running = edges;

    earlier = nonzero;
    if (mode == "code") delay_gray_even[3] = gray(17);
    if (mode == "odd_code") delay_gray_odd[3] = gray(17);
    if (mode == "foreign") begin
      @(posedge rx_clk250);
      #1234 demux_rstb = 1'b1;
    end else begin
      @(posedge rx_clk250) demux_rstb <= 1'b1;
    end
    #1us;

    delay_gray_even[5] = gray(20);
    delay_gray_even[6] = gray(10);
    delay_gray_odd[7] = gray(25);
    if (mode == "slicers") begin
      delay_gray_even[odd_lane] = gray(even_code);
      delay_gray_odd[odd_lane]  = gray(odd_code);
      #100ns counting = 1'b1;
    end
    #1us;
    $display("clock %0d %0d %0d", held, stopped, running);
    $display("release %0d %0d %0d %0d %0d", channel.releases, channel.off_phase, channel.late_words, earlier,
             nonzero - earlier);
    $display("arrival %.0f %.0f %.0f %.0f %.0f", arrival[0], arrival[5], arrival[6], arrival[3], arrival[7]);
    $display("slicers %0d %0d", words, repeats);
    $finish(0);
  end

endmodule
