// Word-level stand-in for one direction of the analog path, built from the model's numbers.
`timescale 1ps/1fs
module link_channel
  import baffle_pkg::*;
(
  input  logic             tx_clk250,
  input  logic [15:0][7:0] tx_data,
  input  logic             tx_park,
  input  logic             tx_clock_run,
  input  logic             clock_present,     // bench switch for a dead clock lane
  output logic             rx_clk250,
  output logic [15:0][7:0] rx_data,
  input  logic [15:0][6:0] dac_code,
  input  logic [15:0][4:0] delay_gray_even,   // clocks the even slicer and the demux
  input  logic [15:0][4:0] delay_gray_odd,
  input  logic             demux_rstb,
  input  logic             rx_rst_n           // receiving die's reset
);

  localparam int  CLOCK_DELAY   = 1300;   // ps, forwarded clock to the reference line's divider
  localparam int  LATENCY       = 3;      // transmit words from serialiser to demux
  localparam int  RETIME_EDGES  = 2;      // far clock edges before a divider counts after its reset
  localparam int  DEMUX_CLOCK_Q = 250;    // ps, between the demux bench's fast and slow figures
  localparam int  WORD_EARLIEST = -372;   // ps after rx_clk250 falls, the rx_data window that the flow times
  localparam int  WORD_LATEST   = 1055;
  localparam int  NOISE_UV      = 1500;   // pad-referred rms noise
  localparam int  DEPTH         = 64;

  // MODEL NUMBERS
  integer ui_fs;
  integer dac_step_uv;
  integer half_eye_uv;      // pad-referred, half the eye height
  integer park_uv;          // pad-referred, the parked line against the data's threshold
  integer delay_step_fs;
  integer offset_uv [16];
  integer skew_even_fs [16];        // sampling point at code 0 after the bit's eye centre
  integer skew_odd_fs [16];
  integer extra_ui [16];
  integer half_width_even_fs [16];
  integer half_width_odd_fs [16];
  integer seed;
  integer noise_uv [16384];
  integer noise_index = 0;

  // SENT BITS, TIME ORDER, NEWEST AT THE TOP
  logic [511:0] line [16];
  logic         sent_park [DEPTH];
  integer     tx_cycle = 0;
  integer     launch_cycle = 0;

  // FAR CLOCK AND REFERENCE DIVIDER
  real        tx_period = 4000.0;
  real        last_tx_edge = -1.0;
  integer     far_edge = -1;      // number of the far clock's latest edge, four a sent word
  integer     retimed = 0;
  logic [1:0] divider = 2'd0;

  // RELEASE OF THE BITS' DIVIDERS
  logic       release_q = 1'b0;
  logic       release_taken = 1'b0;
  logic       launched = 1'b0;    // demux_rstb last rose on a rising edge of rx_clk250
  real        last_rise = -1.0;
  logic       released [16];
  integer     lane_phase [16];    // 1 GHz periods behind the reference divider
  integer     releases = 0;
  integer     off_phase = 0;      // bits released at another phase
  integer     late_words = 0;     // released words outside the timed window

  // SAMPLING POINT OF EACH SLICER AT ITS PRESENT CODE
  integer     shift_even [16];
  integer     shift_odd [16];
  logic       open_even [16];
  logic       open_odd [16];

  // MONITORS
  integer     code_jumps = 0;
  logic [15:0][4:0] last_even, last_odd;

  task automatic load(input string path, input integer noise_seed);
    integer file, lane, status;
    string header, rest;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error cannot open %s", path);
      $finish(0);
    end

    // A sixth item means trailing text on the header line.
    status = $fgets(header, file);
    if (status > 0)
      status = $sscanf(header, "%d %d %d %d %d %s", dac_step_uv, delay_step_fs, half_eye_uv, park_uv, ui_fs, rest);
    if (status != 5 || half_eye_uv <= 0 || ui_fs < 200000 || ui_fs > 1000000) begin
      $display("error bad header in %s", path);
      $finish(0);
    end
    for (lane = 0; lane < 16; lane++) begin
      status = $fscanf(file, "%d %d %d %d %d %d\n", offset_uv[lane], skew_even_fs[lane], skew_odd_fs[lane],
                       extra_ui[lane], half_width_even_fs[lane], half_width_odd_fs[lane]);
      if (status != 6) begin
        $display("error bad lane %0d in %s", lane, path);
        $finish(0);
      end
    end
    $fclose(file);
    tx_period = 8.0 * ui_fs / 1000.0;
    seed = noise_seed;
    for (int k = 0; k < 16384; k++)
      noise_uv[k] = $dist_normal(seed, 0, NOISE_UV);
    for (int lane = 0; lane < 16; lane++) begin
      line[lane]       = '0;
      released[lane]   = 1'b0;
      lane_phase[lane] = 0;
    end
    place_slicers();
  endtask

  function automatic integer gray_to_binary(input logic [4:0] gray);
    logic [4:0] binary;
    binary[4] = gray[4];
    for (int k = 3; k >= 0; k--)
      binary[k] = binary[k + 1] ^ gray[k];
    return binary;
  endfunction

  // Sampling point of a slicer (0 even, 1 odd) against its own bit's eye centre, as whole UI and
  // the rest in fs. A slicer a UI late reads the next bit.
  function automatic integer sample_ui(input integer lane, input integer slicer, input integer code);
    real position;
    position = code * real'(delay_step_fs) - (slicer == 0 ? skew_even_fs[lane] : skew_odd_fs[lane]);
    return $floor((position + ui_fs / 2.0) / ui_fs);
  endfunction

  function automatic real sample_fs(input integer lane, input integer slicer, input integer code);
    real position;
    position = code * real'(delay_step_fs) - (slicer == 0 ? skew_even_fs[lane] : skew_odd_fs[lane]);
    return position - sample_ui(lane, slicer, code) * real'(ui_fs);
  endfunction

  function automatic logic clean(input integer lane, input integer slicer, input integer code);
    real position;
    position = sample_fs(lane, slicer, code);
    return (position < 0 ? -position : position) < (slicer == 0 ? half_width_even_fs[lane] : half_width_odd_fs[lane]);
  endfunction

  task automatic place_slicers();
    for (int lane = 0; lane < 16; lane++) begin
      shift_even[lane] = sample_ui(lane, 0, gray_to_binary(delay_gray_even[lane]));
      shift_odd[lane]  = sample_ui(lane, 1, gray_to_binary(delay_gray_odd[lane]));
      open_even[lane]  = clean(lane, 0, gray_to_binary(delay_gray_even[lane]));
      open_odd[lane]   = clean(lane, 1, gray_to_binary(delay_gray_odd[lane]));
    end
  endtask

  // Sent bit number unit of a lane, 0 before the record
  function automatic logic sent_bit(input integer lane, input integer unit);
    integer index;
    index = 512 - 8 * tx_cycle + unit;
    return index < 0 ? 1'b0 : line[lane][index];
  endfunction

  // TRANSMIT RECORD
  // The forwarded clock runs in whole words, four 1 GHz edges each.
  always @(posedge tx_clk250) begin
    if (last_tx_edge >= 0.0) tx_period = $realtime - last_tx_edge;
    last_tx_edge = $realtime;
    launch_cycle = tx_cycle;
    if (tx_clock_run && clock_present)
      for (int edge_index = 0; edge_index < 4; edge_index++)
        far_edge <= #(CLOCK_DELAY + edge_index * tx_period / 4.0) 4 * launch_cycle + edge_index;
  end

  always @(negedge tx_clk250) begin
    for (int lane = 0; lane < 16; lane++)
      line[lane] = {tx_data[lane], line[lane][511:8]};
    sent_park[tx_cycle % DEPTH] = tx_park;
    tx_cycle = tx_cycle + 1;
  end

  // REFERENCE DIVIDER
  // The reference line's demux is held by the receiving die's reset alone and counts the far clock
  // from its retimer's second edge. rx_clk250 is its ck250 inverted, so words change as it falls.
  initial rx_clk250 = 1'b1;

  always @(negedge rx_rst_n) begin
    retimed   = 0;
    divider   = 2'd0;
    rx_clk250 = 1'b1;
  end

  always @(far_edge)
    if (rx_rst_n !== 1'b1) begin
      retimed = 0;
    end else if (retimed < RETIME_EDGES) begin
      retimed = retimed + 1;
    end else begin
      divider   = divider + 2'd1;
      rx_clk250 = !divider[1];
    end

  // RELEASE FLOP
  // The slice's release flop takes demux_rstb on the next rising edge of rx_clk250, a second flop
  // launches it again on the reference line's 1 GHz clock a cycle of rx_clk250 later, and each bit's
  // demux retimes that on the bit's own 1 GHz clock. So a bit's divider starts in phase with
  // the reference divider only at code 16 and from a demux_rstb launched by rx_clk250. Any other
  // release starts it a 1 GHz period late, and its words come in outside the window that the flow
  // times, as at slow, where they land past the capture edge.
  always @(posedge rx_clk250) last_rise = $realtime;

  always @(posedge demux_rstb) launched = $realtime == last_rise;

  always @(posedge rx_clk250 or negedge rx_rst_n)
    if (rx_rst_n !== 1'b1) begin
      release_taken <= 1'b0;
      release_q     <= 1'b0;
    end else begin
      release_taken <= demux_rstb === 1'b1;
      release_q     <= release_taken && demux_rstb === 1'b1;
    end

  always @(release_q) begin
    for (int lane = 0; lane < 16; lane++) begin
      if (release_q) begin
        lane_phase[lane] = gray_to_binary(delay_gray_even[lane]) == 16 && launched ? 0 : 1;
        if (lane_phase[lane] != 0) off_phase = off_phase + 1;
      end
      released[lane] = release_q;
    end
    if (release_q) releases = releases + 1;
  end

  // RECEIVED WORDS
  // Every decision sees the lane's offset, its DAC and the noise, so a wrong trim fails on live
  // data too. A parked bit sits at the parked line's level, a sent bit half the eye above or below
  // the data's threshold. Bit j of a word is decided by the even slicer for even j and by the odd
  // one for odd j, each at its own whole-UI shift, and a slicer outside its eye decides at random.
  // The demux is clocked by the even line, so a word changes after the demux's clock to output and
  // the even line's delay against the reference line at code 16. A word outside the window that
  // the flow times is garbled.
  initial rx_data = '0;

  always @(negedge rx_clk250) begin
    integer first, unit, level, noise;
    real arrival;
    logic [7:0] garble, received;
    logic bit_sent;
    for (int lane = 0; lane < 16; lane++) begin
      first = 2 * far_edge - 8 * LATENCY - extra_ui[lane] + shift_even[lane] + 2 * lane_phase[lane];
      garble = open_even[lane] && open_odd[lane] ? 8'h00 : 8'($random(seed));
      for (int j = 0; j < 8; j++) begin
        unit = first + j + (j % 2 == 0 ? 0 : shift_odd[lane] - shift_even[lane]);
        if (unit < 0) unit = 0;
        if (unit >= 8 * tx_cycle) begin
          $display("error the stand-in reads bits not yet sent");
          $finish(0);
        end
        bit_sent = sent_bit(lane, unit);
        if (j % 2 == 0 ? !open_even[lane] : !open_odd[lane]) bit_sent = bit_sent ^ garble[j];
        level = sent_park[(unit / 8) % DEPTH] ? park_uv : bit_sent ? half_eye_uv : -half_eye_uv;
        noise = noise_uv[noise_index];
        noise_index = (noise_index + 1) % 16384;
        received[j] = level + (integer'(dac_code[lane]) - 64) * dac_step_uv - offset_uv[lane] + noise > 0;
      end
      arrival = DEMUX_CLOCK_Q + (gray_to_binary(delay_gray_even[lane]) - 16) * delay_step_fs / 1000.0
                + 2.0 * ui_fs / 1000.0 * lane_phase[lane];
      if (!released[lane]) begin
        received = 8'h00;
      end else if (arrival < WORD_EARLIEST || arrival > WORD_LATEST) begin
        received   = received ^ 8'($random(seed));
        late_words = late_words + 1;
      end
      // A word due just before the fall changes at the fall, which the logic cannot tell apart.
      rx_data[lane] <= #(arrival > 0.0 ? arrival : 0.0) received;
    end
  end

  // Every change of a delay code must be one Gray step. A reset of the receiving die moves its
  // codes to 16 at once, which clears the release flop too, so that jump is not counted.
  function automatic integer gray_jumps(input logic [15:0][4:0] current, input logic [15:0][4:0] previous);
    logic [4:0] change;
    integer jumps;
    jumps = 0;
    for (int lane = 0; lane < 16; lane++) begin
      change = current[lane] ^ previous[lane];
      if (current[lane] !== previous[lane])
        if ((change & (change - 5'd1)) != 5'd0 ||
            (gray_to_binary(current[lane]) - gray_to_binary(previous[lane]) != 1 &&
             gray_to_binary(previous[lane]) - gray_to_binary(current[lane]) != 1))
          jumps = jumps + 1;
    end
    return jumps;
  endfunction

  initial begin
    last_even = '0;
    last_odd  = '0;
  end

  always @(delay_gray_even or delay_gray_odd) begin
    place_slicers();
    if (last_even !== '0 && rx_rst_n === 1'b1)
      code_jumps = code_jumps + gray_jumps(delay_gray_even, last_even) + gray_jumps(delay_gray_odd, last_odd);
    last_even = delay_gray_even;
    last_odd  = delay_gray_odd;
  end

endmodule
