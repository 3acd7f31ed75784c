// Deskew sweep: both lines of each lane swept together, each slicer at the middle of its own error-free run.
module deskew_sweep
  import baffle_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic                   result_valid,   // errors counted at sweep_code
  input  logic [LANES-1:0][1:0]  errors,         // any PRBS7 error of each slicer, bit 0 the even one
  output logic [4:0]             sweep_code,
  output logic [LANES-1:0][4:0]  chosen_even,
  output logic [LANES-1:0][4:0]  chosen_odd,
  output logic [LANES-1:0]       timeout,
  output logic                   running,        // waiting for a result
  output logic                   finished
);

  // The odd slicer keeps its two longest runs and at the end takes the one whose middle is nearer
  // the even slicer's code, so that both slicers sample the same bit. At slow the 32 codes span
  // more than one UI, so a slicer can see two runs a UI apart, and its own longest may lie in the
  // other eye. The codes span less than two UI, so a slicer sees at most three runs, and with three
  // the one between them is whole. The odd slicer's run in the even slicer's eye is whole, or
  // clipped by no more than the skew between the slicers, and so is one of its two longest.
  // A run cut off by code 0 or code 31 has its middle leaning inward by half of what was cut. Both
  // slicers see the same eye, so after the odd slicer's run is chosen, a slicer whose run touches
  // an end is placed from that run's inner end by the other slicer's length, when the other run
  // touches neither end and is longer. Where both runs touch an end the middles stand.
  // Each lane's state turns one place a clock through one shared update at index 0, so after
  // LANES clocks every lane has been updated once and is back in place. The update runs once for
  // each code, while the next one is being counted, and once more at the end to choose the odd
  // slicer's run and place any clipped run.
  logic [LANES-1:0][1:0] passed;
  logic [LANES-1:0][4:0] even_run, even_length, even_middle;
  logic [LANES-1:0][4:0] odd_run;
  logic [LANES-1:0][4:0] first_length, first_middle;     // the odd slicer's longest run, then its code
  logic [LANES-1:0][4:0] second_length, second_middle;   // the longest of its other runs
  logic [LANES-1:0]      in_first, in_second;            // its present run is the first or the second

  logic                  walking, choosing, last;
  logic [3:0]            turn;
  logic [4:0]            code;

  // the update of lane 0
  logic                  even_passed, odd_passed;
  logic [4:0]            this_even_run, this_even_length, this_even_middle, this_odd_run;
  logic [4:0]            this_first_length, this_first_middle, this_second_length, this_second_middle;
  logic                  this_in_first, this_in_second;
  logic [4:0]            even_next, odd_next, even_centre, odd_centre;
  logic [4:0]            first_distance, second_distance;
  logic                  take_second;
  logic [4:0]            odd_length, odd_middle, even_start, even_end, odd_start, odd_end;
  logic                  even_low, even_high, odd_low, odd_high;
  logic [4:0]            new_even_run, new_even_length, new_even_middle, new_odd_run;
  logic [4:0]            new_first_length, new_first_middle, new_second_length, new_second_middle;
  logic                  new_in_first, new_in_second;

  // Lengths stop at 31. A run of all 32 codes then keeps the middle of codes 0 to 30, the same code.
  function automatic logic [4:0] longer(input logic [4:0] length);
    return length == 5'd31 ? length : length + 5'd1;
  endfunction

  // Middle of the run that ends at end_code, with length codes before it
  function automatic logic [4:0] middle(input logic [4:0] end_code, input logic [4:0] length);
    return end_code - 5'((6'(length) + 6'd1) >> 1);
  endfunction

  function automatic logic [4:0] distance(input logic [4:0] from, input logic [4:0] to);
    return from > to ? from - to : to - from;
  endfunction

  // Code of a clipped run from its inner end and the other slicer's length, held to 0..31
  function automatic logic [4:0] placed(input logic high, input logic [4:0] first_code, input logic [4:0] last_code,
                                        input logic [4:0] other_length);
    logic [4:0] below, above;    // codes of a whole run below and above its lower middle
    below = (other_length - 5'd1) >> 1;
    above = other_length >> 1;
    if (high) return first_code > 5'd31 - below ? 5'd31 : first_code + below;
    return last_code > above ? last_code - above : 5'd0;
  endfunction

  assign even_passed        = passed[0][0];
  assign odd_passed         = passed[0][1];
  assign this_even_run      = even_run[0];
  assign this_even_length   = even_length[0];
  assign this_even_middle   = even_middle[0];
  assign this_odd_run       = odd_run[0];
  assign this_first_length  = first_length[0];
  assign this_first_middle  = first_middle[0];
  assign this_second_length = second_length[0];
  assign this_second_middle = second_middle[0];
  assign this_in_first      = in_first[0];
  assign this_in_second     = in_second[0];

  assign even_next       = longer(this_even_run);
  assign odd_next        = longer(this_odd_run);
  assign even_centre     = middle(code, this_even_run);
  assign odd_centre      = middle(code, this_odd_run);
  assign first_distance  = distance(this_first_middle, this_even_middle);
  assign second_distance = distance(this_second_middle, this_even_middle);

  // ENDS OF THE CHOSEN RUNS
  // A run's ends follow from its lower middle and its length. The run of all 32 codes, held at 31
  // codes, reads as codes 0 to 30.
  assign take_second = this_second_length != '0 && second_distance < first_distance;
  assign odd_length  = take_second ? this_second_length : this_first_length;
  assign odd_middle  = take_second ? this_second_middle : this_first_middle;
  assign even_start  = this_even_middle - ((this_even_length - 5'd1) >> 1);
  assign even_end    = this_even_middle + (this_even_length >> 1);
  assign odd_start   = odd_middle - ((odd_length - 5'd1) >> 1);
  assign odd_end     = odd_middle + (odd_length >> 1);
  assign even_low    = even_start == 5'd0;
  assign even_high   = even_end == 5'd31;
  assign odd_low     = odd_start == 5'd0;
  assign odd_high    = odd_end == 5'd31;

  // LANE UPDATE
  always_comb begin
    new_even_run      = this_even_run;
    new_even_length   = this_even_length;
    new_even_middle   = this_even_middle;
    new_odd_run       = this_odd_run;
    new_first_length  = this_first_length;
    new_first_middle  = this_first_middle;
    new_second_length = this_second_length;
    new_second_middle = this_second_middle;
    new_in_first      = this_in_first;
    new_in_second     = this_in_second;

    if (choosing) begin
      new_first_middle = odd_middle;
      if ((even_low || even_high) && !(odd_low || odd_high) && odd_length > this_even_length)
        new_even_middle = placed(even_high, even_start, even_end, odd_length);
      if ((odd_low || odd_high) && !(even_low || even_high) && this_even_length > odd_length)
        new_first_middle = placed(odd_high, odd_start, odd_end, this_even_length);
    end else begin
      // EVEN SLICER
      if (even_passed) begin
        new_even_run = even_next;
        if (even_next > this_even_length) begin
          new_even_length = even_next;
          new_even_middle = even_centre;
        end
      end else begin
        new_even_run = '0;
      end

      // ODD SLICER
      if (odd_passed) begin
        new_odd_run = odd_next;
        if (this_in_first) begin
          new_first_length = odd_next;
          new_first_middle = odd_centre;
        end else if (odd_next > this_first_length) begin
          new_second_length = this_first_length;
          new_second_middle = this_first_middle;
          new_first_length  = odd_next;
          new_first_middle  = odd_centre;
          new_in_first      = 1'b1;
          new_in_second     = 1'b0;
        end else if (this_in_second || odd_next > this_second_length) begin
          new_second_length = odd_next;
          new_second_middle = odd_centre;
          new_in_second     = 1'b1;
        end
      end else begin
        new_odd_run   = '0;
        new_in_first  = 1'b0;
        new_in_second = 1'b0;
      end
    end
  end

  // Lanes where either slicer has no passing code are flagged and return to mid-range.
  always_comb
    for (int index = 0; index < LANES; index++) begin
      timeout[index]     = finished && (even_length[index] == '0 || first_length[index] == '0);
      chosen_even[index] = timeout[index] ? 5'd16 : even_middle[index];
      chosen_odd[index]  = timeout[index] ? 5'd16 : first_middle[index];
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running       <= 1'b0;
      walking       <= 1'b0;
      choosing      <= 1'b0;
      last          <= 1'b0;
      finished      <= 1'b0;
      sweep_code    <= '0;
      code          <= '0;
      turn          <= '0;
      passed        <= '0;
      even_run      <= '0;
      even_length   <= '0;
      even_middle   <= {LANES{5'd16}};
      odd_run       <= '0;
      first_length  <= '0;
      first_middle  <= {LANES{5'd16}};
      second_length <= '0;
      second_middle <= '0;
      in_first      <= '0;
      in_second     <= '0;
    end else if (start) begin
      running       <= 1'b1;
      walking       <= 1'b0;
      choosing      <= 1'b0;
      last          <= 1'b0;
      finished      <= 1'b0;
      sweep_code    <= '0;
      even_run      <= '0;
      even_length   <= '0;
      odd_run       <= '0;
      first_length  <= '0;
      second_length <= '0;
      in_first      <= '0;
      in_second     <= '0;
    end else begin
      if (running && result_valid) begin
        passed  <= ~errors;
        code    <= sweep_code;
        turn    <= '0;
        walking <= 1'b1;
        if (sweep_code == 5'd31) begin
          running <= 1'b0;
          last    <= 1'b1;
        end else begin
          sweep_code <= sweep_code + 5'd1;
        end
      end

      if (walking) begin
        passed        <= {passed[0], passed[LANES-1:1]};
        even_run      <= {new_even_run, even_run[LANES-1:1]};
        even_length   <= {new_even_length, even_length[LANES-1:1]};
        even_middle   <= {new_even_middle, even_middle[LANES-1:1]};
        odd_run       <= {new_odd_run, odd_run[LANES-1:1]};
        first_length  <= {new_first_length, first_length[LANES-1:1]};
        first_middle  <= {new_first_middle, first_middle[LANES-1:1]};
        second_length <= {new_second_length, second_length[LANES-1:1]};
        second_middle <= {new_second_middle, second_middle[LANES-1:1]};
        in_first      <= {new_in_first, in_first[LANES-1:1]};
        in_second     <= {new_in_second, in_second[LANES-1:1]};
        turn          <= turn + 4'd1;
        if (turn == 4'(LANES - 1)) begin
          walking  <= 1'b0;
          choosing <= 1'b0;
          if (choosing) finished <= 1'b1;
        end
      end else if (last) begin
        last     <= 1'b0;
        walking  <= 1'b1;
        choosing <= 1'b1;
        turn     <= '0;
      end
    end

endmodule
