// Two dies' logic trained against each other through the word-level stand-in.
`timescale 1ps/1fs
module tb_link;
  import baffle_pkg::*;

  localparam int DIES = 2;

  // CASE SETTINGS
  string  case_name;
  string  numbers_forward, numbers_backward;
  integer reset_ns [DIES];
  integer clock_present [DIES];
  integer expect_cal, expect_deskew, expect_clock_timeout, test_prbs31, readback, trace, stop_us;
  integer restart_die;      // -1, or the die restarted
  string  restart_by;       // start or reset

  // CLOCKS AND RESETS
  logic clk250 [DIES], clk125 [DIES], pclk [DIES], rst_n [DIES];

  // APB
  logic        psel [DIES], penable [DIES], pwrite [DIES], pready [DIES], pslverr [DIES];
  logic [7:0]  paddr [DIES];
  logic [31:0] pwdata [DIES], prdata [DIES];

  // DIE PORTS
  logic [LANES-1:0][7:0]  tx_data [DIES], rx_data [DIES];
  logic                   tx_park [DIES], tx_clock_run [DIES], rx_clk250 [DIES], demux_rstb [DIES];
  logic [LANES-1:0][6:0]  dac_code [DIES];
  logic [6:0]             dac_clock [DIES];
  logic [LANES-1:0][4:0]  delay_gray_even [DIES], delay_gray_odd [DIES];
  logic [LANES-1:0][15:0] rx_word [DIES];
  logic                   rx_word_valid [DIES], train_done [DIES], train_fail [DIES];

  integer failures = 0;
  integer unknowns = 0;
  real    done_time [DIES];
  real    redone_time [DIES];
  real    restart_time = -1.0;

  // The dies' word clocks are eight UI of the numbers (+word_ps) and differ by 1 ps a half period
  // (500 ppm at 2 Gb/s), so nothing but the forwarded clock ties them.
  for (genvar die = 0; die < DIES; die++) begin : clocks
    integer half;
    initial begin
      if (!$value$plusargs("word_ps=%d", half)) $fatal(1, "no word clock period");
      half = half / 2 + die;
      clk250[die] = 1'b0;
      clk125[die] = 1'b0;
      #(half / 3 * die);
      forever begin
        #(half);
        clk250[die] = 1'b1;
        clk125[die] = !clk125[die];
        #(half);
        clk250[die] = 1'b0;
      end
    end
    initial begin
      pclk[die] = 1'b0;
      forever #(5000 + 7 * die) pclk[die] = !pclk[die];
    end
  end

  for (genvar die = 0; die < DIES; die++) begin : dies
    baffle_logic dut (
      .clk125(clk125[die]), .clk250(clk250[die]), .rst_n(rst_n[die]),
      .pclk(pclk[die]), .presetn(rst_n[die]), .psel(psel[die]), .penable(penable[die]),
      .pwrite(pwrite[die]), .paddr(paddr[die]), .pwdata(pwdata[die]), .prdata(prdata[die]),
      .pready(pready[die]), .pslverr(pslverr[die]),
      .tx_data(tx_data[die]), .tx_park(tx_park[die]), .tx_clock_run(tx_clock_run[die]),
      .rx_clk250(rx_clk250[die]), .rx_data(rx_data[die]), .demux_rstb(demux_rstb[die]),
      .dac_code(dac_code[die]), .dac_clock(dac_clock[die]), .delay_gray_even(delay_gray_even[die]),
      .delay_gray_odd(delay_gray_odd[die]), .rx_word(rx_word[die]), .rx_word_valid(rx_word_valid[die]),
      .train_done(train_done[die]), .train_fail(train_fail[die])
    );
  end

  // Die 0 sends to die 1 on the forward channel, which carries the numbers under test.
  link_channel forward (
    .tx_clk250(clk250[0]), .tx_data(tx_data[0]), .tx_park(tx_park[0]), .tx_clock_run(tx_clock_run[0]),
    .clock_present(clock_present[0] != 0), .rx_clk250(rx_clk250[1]), .rx_data(rx_data[1]),
    .dac_code(dac_code[1]), .delay_gray_even(delay_gray_even[1]), .delay_gray_odd(delay_gray_odd[1]),
    .demux_rstb(demux_rstb[1]), .rx_rst_n(rst_n[1])
  );

  link_channel backward (
    .tx_clk250(clk250[1]), .tx_data(tx_data[1]), .tx_park(tx_park[1]), .tx_clock_run(tx_clock_run[1]),
    .clock_present(clock_present[1] != 0), .rx_clk250(rx_clk250[0]), .rx_data(rx_data[0]),
    .dac_code(dac_code[0]), .delay_gray_even(delay_gray_even[0]), .delay_gray_odd(delay_gray_odd[0]),
    .demux_rstb(demux_rstb[0]), .rx_rst_n(rst_n[0])
  );

  // CHECKS
  task automatic check(input string name, input logic ok, input string detail = "");
    if (!ok) failures = failures + 1;
    $display("check %s %s %s %s", case_name, name, ok ? "pass" : "fail", detail);
  endtask

  // A die has ended training in DONE or FAIL, whatever flags it raised on the way.
  function automatic logic trained(input integer die);
    return die == 0 ? dies[0].dut.busy === 1'b0 : dies[1].dut.busy === 1'b0;
  endfunction

  // The next valid receive word, or a failed check if the receive clock has stopped.
  task automatic next_word(input integer die, output logic found);
    found = 1'b0;
    fork : waiting
      begin
        @(posedge rx_clk250[die]);
        while (!rx_word_valid[die]) @(posedge rx_clk250[die]);
        #1;
        found = 1'b1;
      end
      #1us;
    join_any
    disable waiting;
    if (!found) check($sformatf("die%0d_receive_clock", die), 1'b0, "no receive word in 1 us");
  endtask

  task automatic count_unknowns(input integer die);
    logic [2047:0] outputs;
    integer count;
    outputs = {tx_data[die], tx_park[die], tx_clock_run[die], demux_rstb[die], dac_code[die], dac_clock[die],
               delay_gray_even[die], delay_gray_odd[die], rx_word[die], rx_word_valid[die], train_done[die],
               train_fail[die], prdata[die], pready[die], pslverr[die]};
    count = 0;
    for (int k = 0; k < 2048; k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) count = count + 1;
    unknowns = unknowns + count;
  endtask

  // APB
  task automatic apb(input integer die, input logic write, input logic [7:0] address,
                     input logic [31:0] data, output logic [31:0] read);
    integer cycles;
    @(posedge pclk[die]);
    psel[die]    <= 1'b1;
    pwrite[die]  <= write;
    paddr[die]   <= address;
    pwdata[die]  <= data;
    @(posedge pclk[die]);
    penable[die] <= 1'b1;
    cycles = 0;
    do begin
      @(posedge pclk[die]);
      cycles = cycles + 1;
    end while (!pready[die] && cycles < 100);
    read = prdata[die];
    psel[die]    <= 1'b0;
    penable[die] <= 1'b0;
    if (cycles >= 100) check("apb_ready", 1'b0, $sformatf("die %0d address %0h", die, address));
  endtask

  function automatic logic [6:0] dac_of(input integer die, input integer lane);
    return dac_code[die][lane];
  endfunction

  // Delay code of a bit's even (slicer 0) or odd (slicer 1) line
  function automatic integer delay_of(input integer die, input integer lane, input integer slicer);
    return forward.gray_to_binary(slicer == 0 ? delay_gray_even[die][lane] : delay_gray_odd[die][lane]);
  endfunction

  function automatic logic open_at(input integer die, input integer lane, input integer slicer, input integer code);
    return die == 1 ? forward.clean(lane, slicer, code) : backward.clean(lane, slicer, code);
  endfunction

  // Whole UI between the bit that a slicer samples at a code and its own
  function automatic integer eye_at(input integer die, input integer lane, input integer slicer, input integer code);
    return die == 1 ? forward.sample_ui(lane, slicer, code) : backward.sample_ui(lane, slicer, code);
  endfunction

  // First longest run of the even slicer's open codes, as its first code and length (0 with none)
  task automatic even_run(input integer die, input integer lane, output integer first, output integer length);
    integer run, start;
    run = 0; start = 0; first = 0; length = 0;
    for (int code = 0; code < 32; code++) begin
      if (open_at(die, lane, 0, code)) begin
        if (run == 0) start = code;
        run = run + 1;
        if (run > length) begin
          length = run;
          first = start;
        end
      end else begin
        run = 0;
      end
    end
  endtask

  // The odd slicer's open codes in the eye of the bit that the even slicer samples at even_code
  task automatic odd_run(input integer die, input integer lane, input integer even_code, output integer first,
                         output integer length);
    integer eye;
    eye = eye_at(die, lane, 0, even_code);
    first = 0;
    length = 0;
    for (int code = 0; code < 32; code++)
      if (open_at(die, lane, 1, code) && eye_at(die, lane, 1, code) == eye) begin
        if (length == 0) first = code;
        length = length + 1;
      end
  endtask

  function automatic logic at_end(input integer first, input integer length);
    return first == 0 || first + length == 32;
  endfunction

  // Lower middle of a run. A run cut off by an end of the range, where the other slicer's run is
  // whole and longer, takes the other run's length from its inner end instead.
  function automatic integer placed_code(input integer first, input integer length, input integer other_first,
                                         input integer other_length);
    integer code;
    code = first + (length - 1) / 2;
    if (at_end(first, length) && !at_end(other_first, other_length) && other_length > length) begin
      code = first + length == 32 ? first + (other_length - 1) / 2 : first + length - 1 - other_length / 2;
      code = code > 31 ? 31 : code < 0 ? 0 : code;
    end
    return code;
  endfunction

  // Expected codes of both slicers, -1 where a slicer has no open code. The odd slicer's run lies
  // in the eye of the even slicer's middle, which is its eye's centre where no end of the sweep
  // clips it.
  task automatic expected_codes(input integer die, input integer lane, output integer even_want,
                                output integer odd_want);
    integer even_first, even_length, odd_first, odd_length;
    even_want = -1;
    odd_want = -1;
    even_run(die, lane, even_first, even_length);
    if (even_length == 0) return;
    even_want = even_first + (even_length - 1) / 2;
    odd_run(die, lane, even_want, odd_first, odd_length);
    if (odd_length == 0) return;
    odd_want  = placed_code(odd_first, odd_length, even_first, even_length);
    even_want = placed_code(even_first, even_length, odd_first, odd_length);
  endtask

  // The parked search ends where the parked line meets the bit's threshold, and the target moves
  // it on, stopping at the top code.
  function automatic real ideal_dac(input integer die, input integer lane);
    real found;
    found = die == 1 ? 64.0 + real'(forward.offset_uv[lane] - forward.park_uv) / forward.dac_step_uv
                     : 64.0 + real'(backward.offset_uv[lane] - backward.park_uv) / backward.dac_step_uv;
    return found + CAL_TARGET > 127.0 ? 127.0 : found + CAL_TARGET;
  endfunction

  // PRBS7 bit at any index
  function automatic logic prbs7_at(input integer index);
    logic [255:0] sequence_bits;
    sequence_bits = prbs_sequence(1'b0);
    return sequence_bits[((index % 127) + 127) % 127];
  endfunction

  // Every lane's received words follow PRBS7 with one common index, lane i at 8 i ahead.
  task automatic check_alignment(input integer die, input logic [15:0] excluded);
    integer base, reference_lane, matched, bad_lanes;
    logic [15:0] word;
    logic found;
    reference_lane = -1;
    for (int lane = 0; lane < 16; lane++)
      if (!excluded[lane] && reference_lane < 0) reference_lane = lane;
    next_word(die, found);
    if (!found) return;
    base = -1;
    for (int index = 0; index < 127 && base < 0; index++) begin
      matched = 1;
      word = rx_word[die][reference_lane];
      for (int j = 0; j < 16; j++)
        if (word[j] !== prbs7_at(index + j + PHASE_STEP * reference_lane)) matched = 0;
      if (matched) base = index;
    end
    bad_lanes = 0;
    if (base < 0) bad_lanes = 16;
    else
      for (int lane = 0; lane < 16; lane++)
        if (!excluded[lane]) begin
          word = rx_word[die][lane];
          for (int j = 0; j < 16; j++)
            if (word[j] !== prbs7_at(base + j + PHASE_STEP * lane)) begin
              bad_lanes = bad_lanes + 1;
              break;
            end
        end
    check($sformatf("die%0d_alignment", die), bad_lanes == 0, $sformatf("lanes_off %0d", bad_lanes));
  endtask

  task automatic check_die(input integer die, input logic [15:0] want_cal, input logic [15:0] want_deskew);
    logic [31:0] status, value;
    integer bad_dac, bad_delay, bad_eye, bad_read, even, odd, even_want, odd_want;
    real ideal;
    apb(die, 1'b0, 8'h04, 0, status);
    check($sformatf("die%0d_done", die), status[0] === 1'b1 && train_done[die] === 1'b1,
          $sformatf("status %0h", status));
    check($sformatf("die%0d_no_step_timeout", die), status[6:3] === 4'b0000, $sformatf("status %0h", status));
    apb(die, 1'b0, 8'h08, 0, value);
    check($sformatf("die%0d_cal_timeout", die), value[15:0] === want_cal,
          $sformatf("flags %04h expected %04h", value[15:0], want_cal));
    apb(die, 1'b0, 8'h0c, 0, value);
    check($sformatf("die%0d_deskew_timeout", die), value[15:0] === want_deskew,
          $sformatf("flags %04h expected %04h", value[15:0], want_deskew));

    // Each code lies within a code of its own slicer's eye centre, and both slicers sample the
    // same bit, or both codes are back at 16 under a flag.
    bad_dac = 0; bad_delay = 0; bad_eye = 0; bad_read = 0;
    for (int lane = 0; lane < 16; lane++) begin
      ideal = ideal_dac(die, lane);
      if (want_cal[lane]) begin
        if (dac_of(die, lane) != 64) bad_dac = bad_dac + 1;
      end else if (real'(dac_of(die, lane)) - ideal > 0.2 || ideal - real'(dac_of(die, lane)) > 1.2) begin
        bad_dac = bad_dac + 1;
        $display("check %s die%0d_dac_lane%0d fail code %0d ideal %.2f", case_name, die, lane, dac_of(die, lane), ideal);
        failures = failures + 1;
      end
      even = delay_of(die, lane, 0);
      odd  = delay_of(die, lane, 1);
      if (want_deskew[lane] || want_cal[lane]) begin
        even_want = 16;
        odd_want  = 16;
      end else begin
        expected_codes(die, lane, even_want, odd_want);
      end
      if (even_want < 0 || odd_want < 0 || even - even_want > 1 || even_want - even > 1 || odd - odd_want > 1
          || odd_want - odd > 1) begin
        bad_delay = bad_delay + 1;
        $display("check %s die%0d_delay_lane%0d fail codes %0d %0d expected %0d %0d", case_name, die, lane, even, odd,
                 even_want, odd_want);
        failures = failures + 1;
      end
      if (!want_deskew[lane] && !want_cal[lane] && !(open_at(die, lane, 0, even) && open_at(die, lane, 1, odd)
          && eye_at(die, lane, 0, even) == eye_at(die, lane, 1, odd))) begin
        bad_eye = bad_eye + 1;
        $display("check %s die%0d_eye_lane%0d fail codes %0d %0d in eyes %0d %0d", case_name, die, lane, even, odd,
                 eye_at(die, lane, 0, even), eye_at(die, lane, 1, odd));
        failures = failures + 1;
      end
      if (readback != 0) begin
        apb(die, 1'b0, 8'h40 + 8'(4 * lane), 0, value);
        if (value[6:0] !== dac_of(die, lane)) bad_read = bad_read + 1;
        apb(die, 1'b0, 8'h80 + 8'(4 * lane), 0, value);
        if (value[4:0] !== 5'(even) || value[20:16] !== 5'(odd) || value[31:21] !== '0 || value[15:13] !== '0
            || value[7:5] !== '0)
          bad_read = bad_read + 1;
      end
    end
    if (readback != 0) begin
      apb(die, 1'b0, 8'h10, 0, value);
      if (value !== {25'd0, dac_clock[die]} || dac_clock[die] !== 7'd64) bad_read = bad_read + 1;
    end
    check($sformatf("die%0d_dac_codes", die), bad_dac == 0, $sformatf("lanes_off %0d", bad_dac));
    check($sformatf("die%0d_delay_codes", die), bad_delay == 0, $sformatf("lanes_off %0d", bad_delay));
    check($sformatf("die%0d_same_eye", die), bad_eye == 0, $sformatf("lanes_off %0d", bad_eye));
    if (readback != 0)
      check($sformatf("die%0d_register_readback", die), bad_read == 0, $sformatf("mismatches %0d", bad_read));
  endtask

  task automatic check_errors(input integer die, input logic [15:0] excluded, input string name);
    logic [31:0] value;
    integer errors;
    apb(die, 1'b1, 8'h00, {29'd0, 1'b1, 1'(test_prbs31 != 0), 1'b0}, value);
    #2us;
    errors = 0;
    for (int lane = 0; lane < 16; lane++) begin
      apb(die, 1'b0, 8'hc0 + 8'(4 * lane), 0, value);
      if (!excluded[lane]) errors = errors + value[15:0];
    end
    check($sformatf("die%0d_%s", die, name), errors == 0, $sformatf("errors %0d", errors));
  endtask

  task automatic print_codes();
    logic [LANES-1:0][4:0] slip;
    logic [LANES-1:0]      cal, deskew;
    logic [4:0]            lane_slip;
    slip   = dies[1].dut.slip_word;
    cal    = dies[1].dut.cal_timeout;
    deskew = dies[1].dut.deskew_timeout;
    for (int lane = 0; lane < 16; lane++) begin
      lane_slip = slip[lane];
      $display("code 1 %0d %0d %0d %0d %0d %0d %0d", lane, dac_of(1, lane), delay_of(1, lane, 0), delay_of(1, lane, 1),
               lane_slip, cal[lane], deskew[lane]);
    end
    $display("clock 1 %0d", dac_clock[1]);
  endtask

  // TRAINING TRACE
  logic [LANES-1:0][1:0] traced_errors;
  logic [1:0]            flags;
  assign traced_errors = dies[1].dut.slicer_errors;

  always @(posedge clk125[1])
    if (trace != 0) begin
      if (dies[1].dut.sequencer.cal_valid)
        for (int lane = 0; lane < 16; lane++)
          $display("trace cal %0d %0d %0d %0d", dies[1].dut.sequencer.offset_calibration.step, lane,
                   dac_code[1][lane], dies[1].dut.sequencer.counts[lane]);
      if (dies[1].dut.sequencer.sweep_valid)
        for (int lane = 0; lane < 16; lane++) begin
          flags = traced_errors[lane];
          $display("trace sweep %0d %0d %0d %0d %0d", dies[1].dut.sequencer.sweep_code, lane,
                   dies[1].dut.sequencer.counts[lane], flags[0], flags[1]);
        end
    end

  // Each reset is released at its own time, and every output must be known 200 ns later.
  logic released = 1'b0;

  for (genvar die = 0; die < DIES; die++) begin : releases
    initial begin
      wait (released);
      #(reset_ns[die] * 1ns);
      rst_n[die] = 1'b1;
      #200ns;
      count_unknowns(die);
    end
  end

  for (genvar die = 0; die < DIES; die++) begin : done_times
    initial done_time[die] = -1.0;
    initial redone_time[die] = -1.0;
    always @(posedge train_done[die]) begin
      if (done_time[die] < 0) done_time[die] = $realtime;
      if (restart_time >= 0 && redone_time[die] < 0) redone_time[die] = $realtime;
    end
  end

  // The case must end within its own simulated time.
  initial begin
    #1ns;
    #((stop_us + 60) * 1us);
    $display("error case %s did not end", case_name);
    $finish(0);
  end

  // SEQUENCE
  initial begin
    logic [31:0] value;
    real later_reset, train_us;
    integer setting;

    if (!$value$plusargs("case=%s", case_name)) case_name = "unnamed";
    if (!$value$plusargs("forward=%s", numbers_forward)) $fatal(1, "no forward numbers");
    if (!$value$plusargs("backward=%s", numbers_backward)) $fatal(1, "no backward numbers");
    if (!$value$plusargs("reset0_ns=%d", setting)) setting = 100;
    reset_ns[0] = setting;
    if (!$value$plusargs("reset1_ns=%d", setting)) setting = 100;
    reset_ns[1] = setting;
    if (!$value$plusargs("clock0=%d", setting)) setting = 1;
    clock_present[0] = setting;
    if (!$value$plusargs("clock1=%d", setting)) setting = 1;
    clock_present[1] = setting;
    if (!$value$plusargs("expect_cal=%h", expect_cal)) expect_cal = 0;
    if (!$value$plusargs("expect_deskew=%h", expect_deskew)) expect_deskew = 0;
    if (!$value$plusargs("expect_clock_timeout=%d", expect_clock_timeout)) expect_clock_timeout = 0;
    if (!$value$plusargs("prbs31=%d", test_prbs31)) test_prbs31 = 0;
    if (!$value$plusargs("trace=%d", trace)) trace = 0;
    if (!$value$plusargs("readback=%d", readback)) readback = 0;
    if (!$value$plusargs("stop_us=%d", stop_us)) stop_us = 60;
    if (!$value$plusargs("restart_die=%d", restart_die)) restart_die = -1;
    if (!$value$plusargs("restart_by=%s", restart_by)) restart_by = "start";

    forward.load(numbers_forward, 11);
    backward.load(numbers_backward, 23);

    for (int die = 0; die < DIES; die++) begin
      rst_n[die]   = 1'b0;
      psel[die]    = 1'b0;
      penable[die] = 1'b0;
      pwrite[die]  = 1'b0;
      paddr[die]   = '0;
      pwdata[die]  = '0;
    end

    released = 1'b1;
    later_reset = (reset_ns[0] > reset_ns[1] ? reset_ns[0] : reset_ns[1]) * 1.0e3;

    // Run to both dies' end, or to the stop time. A raised flag does not end a case, because
    // training goes on for the other parts.
    #(later_reset + 1.0e6);
    while ($realtime < later_reset + stop_us * 1.0e6 && !(trained(0) && trained(1)))
      #100ns;
    #1us;
    if (restart_die >= 0) restart_trained();

    if (expect_clock_timeout != 0) begin
      apb(1, 1'b0, 8'h04, 0, value);
      check("die1_clock_timeout", value[3] === 1'b1 && train_done[1] === 1'b0 && train_fail[1] === 1'b1,
            $sformatf("status %0h", value));
      check("die1_clock_dac", dac_clock[1] === 7'd64, $sformatf("code %0d", dac_clock[1]));
      check("release_phase", forward.off_phase == 0 && backward.off_phase == 0,
            $sformatf("off_phase %0d %0d", forward.off_phase, backward.off_phase));
    end else begin
      check("release_phase", forward.off_phase == 0 && backward.off_phase == 0 && forward.releases > 0
            && backward.releases > 0, $sformatf("releases %0d %0d off_phase %0d %0d", forward.releases,
            backward.releases, forward.off_phase, backward.off_phase));
      for (int die = 0; die < DIES; die++)
        check_die(die, die == 1 ? 16'(expect_cal) : 16'h0000, die == 1 ? 16'(expect_deskew) : 16'h0000);
      check("code_steps", forward.code_jumps == 0 && backward.code_jumps == 0,
            $sformatf("jumps %0d %0d", forward.code_jumps, backward.code_jumps));
      check_alignment(1, 16'(expect_deskew | expect_cal));
      check_alignment(0, 16'h0000);
      train_us = ((done_time[0] > done_time[1] ? done_time[0] : done_time[1]) - later_reset) / 1.0e6;
      $display("train_us = %.3f", train_us);
      print_codes();

      if (test_prbs31 != 0) begin
        apb(0, 1'b1, 8'h00, 32'h2, value);
        apb(1, 1'b1, 8'h00, 32'h2, value);
        #1us;
        check_errors(1, 16'(expect_deskew | expect_cal), "prbs31_errors");
        check_prbs31_stream();
      end else if (readback != 0) begin
        check_errors(1, 16'(expect_deskew | expect_cal), "prbs7_errors");
        check_override();
      end else if (restart_die >= 0) begin
        check_errors(1, 16'(expect_deskew | expect_cal), "prbs7_errors");
        check_errors(0, 16'h0000, "prbs7_errors");
      end
    end

    for (int die = 0; die < DIES; die++) count_unknowns(die);
    $display("reset_unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $display("end %s", case_name);
    $finish(0);
  end

  // RESTART OF ONE DIE
  // Both dies must leave DONE, train again from the start, and end on live data without errors.
  task automatic restart_trained();
    logic [31:0] value;
    integer far, waited;
    real retrain_us;
    far = 1 - restart_die;
    check("trained_before_restart", train_done[0] === 1'b1 && train_done[1] === 1'b1,
          $sformatf("done %0d %0d", train_done[0], train_done[1]));
    restart_time = $realtime;
    if (restart_by == "reset") begin
      rst_n[restart_die] = 1'b0;
      #200ns;
      rst_n[restart_die] = 1'b1;
      #200ns;
      count_unknowns(restart_die);
    end else begin
      apb(restart_die, 1'b1, 8'h00, 32'h1, value);
    end
    waited = 0;
    while ((train_done[0] === 1'b1 || train_done[1] === 1'b1) && waited < 50) begin
      #100ns;
      waited = waited + 1;
    end
    check("restart_leaves_done", train_done[0] === 1'b0 && train_done[1] === 1'b0,
          $sformatf("done %0d %0d after %0d ns", train_done[0], train_done[1], 100 * waited));
    while ($realtime < restart_time + stop_us * 1.0e6 && !(trained(0) && trained(1)))
      #100ns;
    #1us;
    retrained(far);
  endtask

  task automatic retrained(input integer far);
    logic [31:0] value;
    real retrain_us;
    apb(far, 1'b0, 8'h04, 0, value);
    check($sformatf("die%0d_clock_lost", far), value[12] === 1'b1, $sformatf("status %0h", value));
    retrain_us = ((redone_time[0] > redone_time[1] ? redone_time[0] : redone_time[1]) - restart_time) / 1.0e6;
    if (redone_time[0] < 0 || redone_time[1] < 0) retrain_us = -1.0;
    $display("retrain_us = %.3f", retrain_us);
  endtask

  // The transmitted lane 0 obeys PRBS31 and not PRBS7, and so do the received words.
  task automatic check_prbs31_stream();
    logic [255:0] bits;
    integer prbs31_breaks, prbs7_breaks, received_breaks;
    logic found;
    for (int word = 0; word < 32; word++) begin
      @(negedge clk250[0]);
      bits = {tx_data[0][0], bits[255:8]};
    end
    prbs31_breaks = 0;
    prbs7_breaks = 0;
    for (int k = 31; k < 256; k++) begin
      if (bits[k] !== (bits[k - 28] ^ bits[k - 31])) prbs31_breaks = prbs31_breaks + 1;
      if (bits[k] !== (bits[k - 6] ^ bits[k - 7])) prbs7_breaks = prbs7_breaks + 1;
    end
    check("prbs31_sent", prbs31_breaks == 0 && prbs7_breaks > 20,
          $sformatf("breaks %0d %0d", prbs31_breaks, prbs7_breaks));
    received_breaks = 0;
    for (int word = 0; word < 16; word++) begin
      next_word(1, found);
      if (!found) return;
      bits = {rx_word[1][5], bits[255:16]};
    end
    for (int k = 31; k < 256; k++)
      if (bits[k] !== (bits[k - 28] ^ bits[k - 31])) received_breaks = received_breaks + 1;
    check("prbs31_received", received_breaks == 0, $sformatf("breaks %0d", received_breaks));
  endtask

  // Register writes reach the DACs and both delay lines, one step at a time, and come back.
  task automatic check_override();
    logic [31:0] value;
    integer original_dac, original_clock, original_even, original_odd, wanted_even, wanted_odd;
    original_dac   = dac_of(1, 2);
    original_clock = dac_clock[1];
    original_even  = delay_of(1, 3, 0);
    original_odd   = delay_of(1, 3, 1);
    wanted_even = original_even > 20 ? original_even - 6 : original_even + 6;
    wanted_odd  = original_odd > 20 ? original_odd - 9 : original_odd + 9;
    apb(1, 1'b1, 8'h48, 32'd5, value);
    apb(1, 1'b1, 8'h10, 32'd9, value);
    apb(1, 1'b1, 8'h8c, {11'd0, 5'(wanted_odd), 11'd0, 5'(wanted_even)}, value);
    #2us;
    check("dac_override", dac_of(1, 2) == 5, $sformatf("code %0d", dac_of(1, 2)));
    check("clock_dac_override", dac_clock[1] == 9, $sformatf("code %0d", dac_clock[1]));
    check("delay_override", delay_of(1, 3, 0) == wanted_even && delay_of(1, 3, 1) == wanted_odd,
          $sformatf("codes %0d %0d wanted %0d %0d", delay_of(1, 3, 0), delay_of(1, 3, 1), wanted_even, wanted_odd));
    apb(1, 1'b1, 8'h48, original_dac, value);
    apb(1, 1'b1, 8'h10, original_clock, value);
    apb(1, 1'b1, 8'h8c, {11'd0, 5'(original_odd), 11'd0, 5'(original_even)}, value);
    #2us;
    check("override_restored", dac_of(1, 2) == original_dac && dac_clock[1] == original_clock
          && delay_of(1, 3, 0) == original_even && delay_of(1, 3, 1) == original_odd && forward.code_jumps == 0,
          $sformatf("jumps %0d", forward.code_jumps));
  endtask

endmodule
