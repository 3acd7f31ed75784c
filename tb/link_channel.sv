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
  input  logic [15:0][4:0] delay_gray,
  input  logic             demux_rstb,
  input  logic             rx_rst_n,          // receiving die's reset
  input  logic             rx_clk125,         // receiving die's word clock, clocks its duty detector
  input  logic [6:0]       dac_clock,
  input  logic             duty_chop,
  output logic             duty_q
);

  localparam real UI_FS        = 500000.0;
  localparam int  CLOCK_DELAY  = 1300;    // ps, forwarded clock to the receive dividers
  localparam int  LATENCY      = 3;       // transmit words from serialiser to demux
  localparam int  NOISE_UV     = 1500;    // pad-referred rms noise
  localparam int  DEPTH        = 64;
  localparam int  DUTY_NOISE   = 500;     // fs rms a decision, detector noise and filter ripple
  localparam int  DUTY_CLOCK_Q = 200;     // ps, detector clock to q

  // MODEL NUMBERS
  integer dac_step_uv;
  integer half_eye_uv;      // pad-referred, half the eye height
  integer park_uv;          // pad-referred, the parked line against the data's threshold
  integer delay_step_fs;
  integer clock_duty_fs;
  integer clock_duty_step_fs;
  integer detector_offset_fs;
  integer offset_uv [16];
  integer skew_fs [16];
  integer extra_ui [16];
  integer half_width_fs [16];
  integer seed;
  integer noise_uv [16384];
  integer noise_index = 0;
  integer duty_seed;

  // SENT BITS, TIME ORDER, NEWEST AT THE TOP
  logic [511:0] line [16];
  logic         sent_park [DEPTH];
  integer     tx_cycle = 0;
  integer     launch_cycle = 0;
  integer     tag;

  // SAMPLING POINT OF EACH LANE AT ITS PRESENT CODE
  integer     lane_shift [16];
  logic       lane_open [16];

  // MONITORS
  integer     code_jumps = 0;
  logic [15:0][4:0] last_gray;

  task automatic load(input string path, input integer noise_seed);
    integer file, lane, status;
    string header, rest;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error cannot open %s", path);
      $finish(0);
    end

    // An eighth item means trailing text on the header line.
    status = $fgets(header, file);
    if (status > 0)
      status = $sscanf(header, "%d %d %d %d %d %d %d %s", dac_step_uv, delay_step_fs, clock_duty_fs,
                       clock_duty_step_fs, half_eye_uv, detector_offset_fs, park_uv, rest);
    if (status != 7 || half_eye_uv <= 0) begin
      $display("error bad header in %s", path);
      $finish(0);
    end
    for (lane = 0; lane < 16; lane++) begin
      status = $fscanf(file, "%d %d %d %d\n", offset_uv[lane], skew_fs[lane], extra_ui[lane], half_width_fs[lane]);
      if (status != 4) begin
        $display("error bad lane %0d in %s", lane, path);
        $finish(0);
      end
    end
    $fclose(file);
    seed = noise_seed;
    duty_seed = noise_seed + 1000;
    for (int k = 0; k < 16384; k++)
      noise_uv[k] = $dist_normal(seed, 0, NOISE_UV);
    for (int lane = 0; lane < 16; lane++) begin
      lane_shift[lane] = sample_ui(lane, gray_to_binary(delay_gray[lane]));
      lane_open[lane]  = clean(lane, gray_to_binary(delay_gray[lane]));
      line[lane]       = '0;
    end
  endtask

  function automatic integer gray_to_binary(input logic [4:0] gray);
    logic [4:0] binary;
    binary[4] = gray[4];
    for (int k = 3; k >= 0; k--)
      binary[k] = binary[k + 1] ^ gray[k];
    return binary;
  endfunction

  // Sampling point against the eye centre, as whole UI and the rest in fs.
  function automatic integer sample_ui(input integer lane, input integer code);
    real position;
    position = code * real'(delay_step_fs) - skew_fs[lane];
    return $floor((position + UI_FS / 2.0) / UI_FS);
  endfunction

  function automatic real sample_fs(input integer lane, input integer code);
    real position;
    position = code * real'(delay_step_fs) - skew_fs[lane];
    return position - sample_ui(lane, code) * UI_FS;
  endfunction

  function automatic logic clean(input integer lane, input integer code);
    real position;
    position = sample_fs(lane, code);
    return (position < 0 ? -position : position) < half_width_fs[lane];
  endfunction

  // TRANSMIT RECORD
  always @(posedge tx_clk250) begin
    launch_cycle = tx_cycle;
    rx_clk250 <= #(CLOCK_DELAY) (tx_clock_run && clock_present);
    tag <= #(CLOCK_DELAY) launch_cycle;
  end

  always @(negedge tx_clk250) begin
    for (int lane = 0; lane < 16; lane++)
      line[lane] = {tx_data[lane], line[lane][511:8]};
    sent_park[tx_cycle % DEPTH] = tx_park;
    tx_cycle = tx_cycle + 1;
    rx_clk250 <= #(CLOCK_DELAY) 1'b0;
  end

  // RECEIVED WORDS
  // Every decision sees the lane's offset, its DAC and the noise, so a wrong trim fails on live
  // data too. A parked bit sits at the parked line's level, a sent bit half the eye above or below
  // the data's threshold.
  initial rx_data = '0;

  always @(negedge rx_clk250) begin
    integer first, unit, level, noise;
    logic [7:0] sent, received;
    for (int lane = 0; lane < 16; lane++) begin
      first = 8 * (tag - LATENCY) - extra_ui[lane] + lane_shift[lane];
      if (first < 0) first = 0;
      sent = 8'(line[lane] >> (512 - 8 * tx_cycle + first));
      if (!lane_open[lane]) sent = sent ^ 8'($random(seed));
      for (int j = 0; j < 8; j++) begin
        unit = first + j;
        level = sent_park[(unit / 8) % DEPTH] ? park_uv : sent[j] ? half_eye_uv : -half_eye_uv;
        noise = noise_uv[noise_index];
        noise_index = (noise_index + 1) % 16384;
        received[j] = level + (integer'(dac_code[lane]) - 64) * dac_step_uv - offset_uv[lane] + noise > 0;
      end
      rx_data[lane] <= demux_rstb ? received : 8'h00;
    end
  end

  // DUTY DETECTOR
  // Duty error of the clock lane at its present DAC code, positive when its high time is long.
  function automatic integer duty_error_fs(input integer code);
    return clock_duty_fs + (code - 64) * clock_duty_step_fs;
  endfunction

  // A majority of DUTY_DECISIONS resolves the duty to DUTY_NOISE * sqrt(pi / 2 / DUTY_DECISIONS) rms
  // (111 fs), and the mean of the trim's two searches to DUTY_NOISE * sqrt(pi / 4 / DUTY_DECISIONS) (78 fs).
  function automatic real duty_resolution_steps();
    real step_fs;
    step_fs = clock_duty_step_fs < 0 ? -clock_duty_step_fs : clock_duty_step_fs;
    return DUTY_NOISE * $sqrt(3.14159265 / 4.0 / DUTY_DECISIONS) / step_fs;
  endfunction

  // The chop swaps the comparator's inputs behind the filters, so the duty error changes sign
  // and the comparator's own offset does not.
  initial duty_q = 1'b0;

  always @(posedge rx_clk125) begin
    integer error;
    error = duty_error_fs(integer'(dac_clock)) + $dist_normal(duty_seed, 0, DUTY_NOISE);
    if (duty_chop === 1'b1) error = -error;
    duty_q <= #(DUTY_CLOCK_Q) tx_clock_run && clock_present && error + detector_offset_fs > 0;
  end

  // Every change of a delay code must be one Gray step. A reset of the receiving die moves its
  // codes to 16 at once, which holds its dividers in reset too, so that jump is not counted.
  initial last_gray = '0;
  always @(delay_gray) begin
    logic [4:0] current, previous, change;
    for (int lane = 0; lane < 16; lane++) begin
      lane_shift[lane] = sample_ui(lane, gray_to_binary(delay_gray[lane]));
      lane_open[lane]  = clean(lane, gray_to_binary(delay_gray[lane]));
    end
    for (int lane = 0; lane < 16; lane++) begin
      current  = delay_gray[lane];
      previous = last_gray[lane];
      change   = current ^ previous;
      if (current !== previous && last_gray !== '0 && rx_rst_n === 1'b1)
        if ((change & (change - 5'd1)) != 5'd0 ||
            (gray_to_binary(current) - gray_to_binary(previous) != 1 && gray_to_binary(previous) - gray_to_binary(current) != 1))
          code_jumps = code_jumps + 1;
    end
    last_gray = delay_gray;
  end

endmodule
