// Forwarded-clock detector: finds the far clock in 1 us windows of beacon edges, then watches for its loss.
module clock_detector
  import baffle_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic enable,      // low while the local clock is held quiet
  input  logic clear,       // start a new search
  input  logic beacon,      // receive domain, toggles every 16 receive clocks
  output logic detected,
  output logic lost,        // held until clear, once the detected clock stops or leaves its rate
  output logic timeout
);

  // A 250 MHz receive clock gives 15.6 beacon edges a window. Random pulses from an idle clock
  // lane, or a clock at the wrong rate, fall outside 14 to 17.
  localparam int EDGES_MIN = 14;
  localparam int EDGES_MAX = 17;

  logic        beacon_sync, beacon_q, edge_seen;
  logic [6:0]  window;
  logic [4:0]  edges;
  logic [1:0]  good_windows;
  logic [11:0] elapsed;
  logic [5:0]  silence;     // word clocks since the last beacon edge

  sync_bit beacon_synchroniser (.clk, .rst_n, .d(beacon), .q(beacon_sync));

  assign edge_seen = beacon_sync != beacon_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      beacon_q     <= 1'b0;
      window       <= '0;
      edges        <= '0;
      good_windows <= '0;
      elapsed      <= '0;
      silence      <= '0;
      detected     <= 1'b0;
      lost         <= 1'b0;
      timeout      <= 1'b0;
    end else if (!enable || clear) begin
      beacon_q     <= beacon_sync;
      window       <= '0;
      edges        <= '0;
      good_windows <= '0;
      elapsed      <= '0;
      silence      <= '0;
      detected     <= 1'b0;
      lost         <= 1'b0;
      timeout      <= 1'b0;
    end else begin
      beacon_q <= beacon_sync;

      // WINDOW COUNT
      if (window == 7'(DETECT_WINDOW - 1)) begin
        window <= '0;
        edges  <= '0;
        if (edges >= 5'(EDGES_MIN) && edges <= 5'(EDGES_MAX)) begin
          if (good_windows == 2'd1) detected <= 1'b1;
          if (good_windows != 2'd2) good_windows <= good_windows + 2'd1;
        end else begin
          good_windows <= '0;
          if (detected) lost <= 1'b1;
        end
      end else begin
        window <= window + 7'd1;
        if (edge_seen && edges != 5'd31) edges <= edges + 5'd1;
      end

      // LOSS
      // A stopped clock is called lost within LOSS_CYCLES, long before its window ends.
      if (edge_seen) silence <= '0;
      else if (silence != 6'(LOSS_CYCLES)) silence <= silence + 6'd1;
      if (detected && silence == 6'(LOSS_CYCLES)) lost <= 1'b1;

      // TIME-OUT
      if (!detected && !timeout) begin
        if (elapsed == 12'(DETECT_TIMEOUT - 1)) timeout <= 1'b1;
        else elapsed <= elapsed + 12'd1;
      end
    end

endmodule
