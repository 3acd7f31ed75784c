// Training sequencer on the local word clock, with its transmit schedule and time-outs.
module train_sequencer
  import baffle_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,            // register restart
  input  logic                   prbs31_select,

  // forwarded-clock detector
  output logic                   detect_enable,
  output logic                   detector_clear,
  input  logic                   clock_detected,
  input  logic                   clock_lost_in,
  input  logic                   clock_timeout_in,

  // receive-domain requests, data held while a request is open
  output logic                   req_toggle,
  input  logic                   ack_toggle,
  output op_t                    op,
  output logic                   drop,
  output logic [LANES-1:0][4:0]  target_even,
  output logic [LANES-1:0][4:0]  target_odd,
  output logic [LANES-1:0][4:0]  slip,
  output logic                   prbs31_rx,
  output logic                   release_bits,     // the bits' dividers restart at code 16
  input  logic [LANES-1:0][10:0] counts,
  input  logic [LANES-1:0][1:0]  slicer_errors,

  // transmit and analog controls
  output logic                   tx_park,
  output logic                   tx_clock_run,
  output logic                   prbs31_tx,
  output logic [LANES-1:0][6:0]  dac_code,

  // register overrides
  input  logic                   dac_write,
  input  logic                   delay_write,
  input  logic [3:0]             write_lane,
  input  logic [6:0]             write_code,       // DAC code, or the even line's delay code
  input  logic [4:0]             write_code_odd,
  input  logic                   errors_clear,

  // status
  output logic                   done,
  output logic                   busy,
  output logic [3:0]             phase,
  output logic                   clock_timeout,
  output logic                   clock_lost,       // the far clock went after detection and training restarted
  output logic                   step_timeout,
  output logic                   train_timeout,
  output logic                   align_timeout,
  output logic [LANES-1:0]       cal_timeout,
  output logic [LANES-1:0]       deskew_timeout,
  output logic [LANES-1:0][7:0]  error_total
);

  typedef enum logic [3:0] {
    S_WAIT_CLOCK, S_CENTRE, S_RELEASE, S_CALIBRATE, S_CAL_NEXT, S_SWEEP_WAIT, S_SWEEP,
    S_SWEEP_NEXT, S_APPLY, S_ALIGN, S_ALIGN_WAIT, S_VERIFY, S_VERIFY_WAIT, S_DONE, S_FAIL
  } state_t;

  state_t     state;
  logic       ack_sync, ack_q, ack_seen, waiting, outstanding;
  logic [6:0] quiet_count;   // word clocks left with the local forwarded clock stopped
  logic       listening;     // the detector's outputs belong to the present search
  logic       abort;
  logic [8:0] wait_cycles;
  logic [12:0] schedule;      // word clocks since the far clock was detected
  logic       scheduling;

  logic       cal_start, cal_valid, cal_finished;
  logic       sweep_start, sweep_valid, sweep_finished, sweeping;
  logic [4:0] sweep_code;
  logic [LANES-1:0][4:0] chosen_even, chosen_odd, placed_even, placed_odd;
  logic [LANES-1:0]      sweep_timeout, untrimmed;
  logic       align_clear, align_start, align_verify, align_failed, align_finished;
  logic [LANES-1:0][6:0] captured;

  logic       accumulating;
  logic [3:0] accumulate_lane;
  logic [11:0] error_sum;

  logic       delay_pending;
  logic [3:0] delay_lane;
  logic [4:0] delay_even, delay_odd;

  assign phase         = state;
  assign detect_enable = quiet_count == '0;
  assign listening     = detect_enable && !detector_clear;
  assign ack_seen      = ack_sync != ack_q;
  assign outstanding   = req_toggle != ack_sync;
  assign busy          = !(state == S_DONE || state == S_FAIL);

  always_comb
    for (int lane = 0; lane < LANES; lane++)
      captured[lane] = 7'(counts[lane]);

  assign error_sum = 12'(error_total[accumulate_lane]) + 12'(counts[accumulate_lane]);

  sync_bit ack_synchroniser (.clk, .rst_n, .d(ack_toggle), .q(ack_sync));

  // A bit whose offset the DAC cannot reach carries no data, so its sweep and alignment are left
  // out under its calibration flag, and its delay code stays at mid-range.
  assign deskew_timeout = sweep_timeout & ~cal_timeout;
  assign untrimmed      = sweep_timeout | cal_timeout;

  always_comb
    for (int lane = 0; lane < LANES; lane++) begin
      placed_even[lane] = cal_timeout[lane] ? 5'd16 : chosen_even[lane];
      placed_odd[lane]  = cal_timeout[lane] ? 5'd16 : chosen_odd[lane];
    end

  offset_cal offset_calibration (
    .clk, .rst_n, .start(cal_start), .abort, .result_valid(cal_valid), .ones(counts),
    .write_enable(dac_write), .write_lane, .write_code,
    .code(dac_code), .timeout(cal_timeout), .finished(cal_finished)
  );

  deskew_sweep deskew (
    .clk, .rst_n, .start(sweep_start), .result_valid(sweep_valid), .errors(slicer_errors),
    .sweep_code, .chosen_even, .chosen_odd, .timeout(sweep_timeout), .running(sweeping), .finished(sweep_finished)
  );

  word_align alignment (
    .clk, .rst_n, .clear(align_clear), .start(align_start), .verify(align_verify), .state(captured),
    .exclude(untrimmed), .slip, .failed(align_failed), .finished(align_finished)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= S_WAIT_CLOCK;
      quiet_count    <= 7'(QUIET_CYCLES);
      detector_clear <= 1'b0;
      abort          <= 1'b0;
      clock_lost     <= 1'b0;
      ack_q          <= 1'b0;
      req_toggle     <= 1'b0;
      waiting        <= 1'b0;
      wait_cycles    <= '0;
      op             <= OP_APPLY;
      drop           <= 1'b0;
      target_even    <= {LANES{5'd16}};
      target_odd     <= {LANES{5'd16}};
      prbs31_rx      <= 1'b0;
      release_bits   <= 1'b0;
      schedule       <= '0;
      scheduling     <= 1'b0;
      tx_park        <= 1'b1;
      tx_clock_run   <= 1'b0;
      prbs31_tx      <= 1'b0;
      cal_start      <= 1'b0;
      cal_valid      <= 1'b0;
      sweep_start    <= 1'b0;
      sweep_valid    <= 1'b0;
      align_clear    <= 1'b0;
      align_start    <= 1'b0;
      align_verify   <= 1'b0;
      done           <= 1'b0;
      clock_timeout  <= 1'b0;
      step_timeout   <= 1'b0;
      train_timeout  <= 1'b0;
      align_timeout  <= 1'b0;
      error_total    <= '0;
      accumulating   <= 1'b0;
      accumulate_lane <= '0;
      delay_pending  <= 1'b0;
      delay_lane     <= '0;
      delay_even     <= '0;
      delay_odd      <= '0;
    end else begin
      ack_q          <= ack_sync;
      tx_clock_run   <= quiet_count == '0;
      detector_clear <= 1'b0;
      abort          <= 1'b0;
      if (quiet_count != '0) quiet_count <= quiet_count - 7'd1;
      cal_start    <= 1'b0;
      cal_valid    <= 1'b0;
      sweep_start  <= 1'b0;
      sweep_valid  <= 1'b0;
      align_clear  <= 1'b0;
      align_start  <= 1'b0;

      // TRANSMIT SCHEDULE
      // The line stays parked until the far die has had its calibration and a guard.
      if (scheduling && schedule != 13'h1fff) schedule <= schedule + 13'd1;
      if (scheduling && schedule >= 13'(PARK_CYCLES)) tx_park <= 1'b0;
      prbs31_tx <= (state == S_DONE) && prbs31_select;

      // TIME-OUTS
      if (waiting) wait_cycles <= wait_cycles + 9'd1;
      if (busy && scheduling && schedule >= 13'(TRAIN_TIMEOUT)) begin
        train_timeout <= 1'b1;
        state         <= S_FAIL;
      end
      if (waiting && wait_cycles == 9'(STEP_TIMEOUT - 1)) begin
        step_timeout <= 1'b1;
        waiting      <= 1'b0;
        state        <= S_FAIL;
      end
      if (ack_seen) waiting <= 1'b0;

      // DELAY CODE OVERRIDE
      // A register write waits for the open request, so the held targets never change under it.
      if (delay_write && !busy) begin
        delay_pending <= 1'b1;
        delay_lane    <= write_lane;
        delay_even    <= write_code[4:0];
        delay_odd     <= write_code_odd;
      end else if (delay_pending && !waiting) begin
        delay_pending           <= 1'b0;
        target_even[delay_lane] <= delay_even;
        target_odd[delay_lane]  <= delay_odd;
      end

      if (errors_clear) error_total <= '0;

      // RESTART
      // A START stops the forwarded clock for longer than the far detector takes to call it lost,
      // so the far die parks its line and waits too, and both dies train again together.
      if (start || (listening && clock_lost_in)) begin
        state          <= S_WAIT_CLOCK;
        detector_clear <= 1'b1;
        abort          <= 1'b1;
        waiting        <= 1'b0;
        scheduling     <= 1'b0;
        schedule       <= '0;
        tx_park        <= 1'b1;
        done           <= 1'b0;
        clock_timeout  <= 1'b0;
        step_timeout   <= 1'b0;
        train_timeout  <= 1'b0;
        align_timeout  <= 1'b0;
        accumulating   <= 1'b0;
        if (start) begin
          quiet_count <= 7'(QUIET_CYCLES);
          clock_lost  <= 1'b0;
        end else begin
          clock_lost  <= 1'b1;
        end
      end else begin
        case (state)
          // A request left open by a restart is answered once the far clock runs again, before
          // any new request goes out. The first request brings every code to 16 with the bits'
          // dividers held, and releases them there, so they start in phase with the reference line.
          S_WAIT_CLOCK: begin
            align_clear <= 1'b1;
            if (listening && clock_detected && !outstanding) begin
              scheduling  <= 1'b1;
              target_even <= {LANES{5'd16}};
              target_odd  <= {LANES{5'd16}};
              align_clear <= 1'b1;
              prbs31_rx  <= 1'b0;
              op         <= OP_APPLY;
              drop       <= 1'b0;
              release_bits <= 1'b1;
              req_toggle <= !req_toggle;
              waiting    <= 1'b1;
              wait_cycles <= '0;
              state      <= S_CENTRE;
            end else if (listening && clock_timeout_in) begin
              clock_timeout <= 1'b1;
              state         <= S_FAIL;
            end
          end

          S_CENTRE:
            if (ack_seen) begin
              release_bits <= 1'b0;
              cal_start    <= 1'b1;
              state        <= S_RELEASE;
            end

          S_RELEASE: begin
            op          <= OP_ONES;
            drop        <= 1'b1;
            req_toggle  <= !req_toggle;
            waiting     <= 1'b1;
            wait_cycles <= '0;
            state       <= S_CALIBRATE;
          end

          // OFFSET CALIBRATION
          S_CALIBRATE:
            if (ack_seen) begin
              cal_valid <= 1'b1;
              state     <= S_CAL_NEXT;
            end

          S_CAL_NEXT:
            if (cal_finished) begin
              state <= S_SWEEP_WAIT;
            end else if (!cal_valid) begin
              req_toggle  <= !req_toggle;
              waiting     <= 1'b1;
              wait_cycles <= '0;
              state       <= S_CALIBRATE;
            end

          // DESKEW SWEEP
          S_SWEEP_WAIT:
            if (schedule >= 13'(SWEEP_START)) begin
              sweep_start <= 1'b1;
              state       <= S_SWEEP_NEXT;
            end

          // A restart can leave the last sweep's result standing until the new start reaches it.
          S_SWEEP_NEXT:
            if (sweep_finished && !sweep_start) begin
              target_even <= placed_even;
              target_odd  <= placed_odd;
              op          <= OP_APPLY;
              drop        <= 1'b0;
              req_toggle  <= !req_toggle;
              waiting     <= 1'b1;
              wait_cycles <= '0;
              state       <= S_APPLY;
            end else if (!sweep_start && !sweep_valid && sweeping) begin
              target_even <= {LANES{sweep_code}};
              target_odd  <= {LANES{sweep_code}};
              op          <= OP_ERRORS;
              drop        <= 1'b1;
              req_toggle  <= !req_toggle;
              waiting     <= 1'b1;
              wait_cycles <= '0;
              state       <= S_SWEEP;
            end

          S_SWEEP:
            if (ack_seen) begin
              sweep_valid <= 1'b1;
              state       <= S_SWEEP_NEXT;
            end

          // ALIGNMENT
          S_APPLY:
            if (ack_seen) begin
              op          <= OP_PHASE;
              drop        <= 1'b1;
              req_toggle  <= !req_toggle;
              waiting     <= 1'b1;
              wait_cycles <= '0;
              state       <= S_ALIGN;
            end

          S_ALIGN:
            if (ack_seen) begin
              align_start  <= 1'b1;
              align_verify <= 1'b0;
              state        <= S_ALIGN_WAIT;
            end

          // A lane whose phase is not found keeps no slip and flags the slice, the others align.
          S_ALIGN_WAIT:
            if (align_finished && !align_start) begin
              if (align_failed) align_timeout <= 1'b1;
              op          <= OP_PHASE;
              drop        <= 1'b1;
              req_toggle  <= !req_toggle;
              waiting     <= 1'b1;
              wait_cycles <= '0;
              state       <= S_VERIFY;
            end

          S_VERIFY:
            if (ack_seen) begin
              align_start  <= 1'b1;
              align_verify <= 1'b1;
              state        <= S_VERIFY_WAIT;
            end

          S_VERIFY_WAIT:
            if (align_finished && !align_start) begin
              if (align_failed) align_timeout <= 1'b1;
              state <= S_DONE;
            end

          // ERROR MONITOR
          // The counts are added one lane a clock, before the next window is asked for.
          S_DONE: begin
            done <= 1'b1;
            if (waiting && ack_seen) begin
              accumulating <= 1'b1;
              accumulate_lane <= '0;
            end else if (accumulating) begin
              if (!errors_clear) error_total[accumulate_lane] <= error_sum > 12'd255 ? 8'hff : 8'(error_sum);
              accumulate_lane <= accumulate_lane + 4'd1;
              if (accumulate_lane == 4'd15) accumulating <= 1'b0;
            end else if (!waiting && !delay_pending) begin
              op          <= OP_ERRORS;
              drop        <= 1'b0;
              prbs31_rx   <= prbs31_select;
              req_toggle  <= !req_toggle;
              waiting     <= 1'b1;
              wait_cycles <= '0;
            end
          end

          // A slice that found no clock trains as soon as one arrives.
          S_FAIL: begin
            done <= 1'b0;
            if (clock_timeout && clock_detected) begin
              clock_timeout <= 1'b0;
              state         <= S_WAIT_CLOCK;
            end
          end

          default: state <= S_FAIL;
        endcase
      end
    end

endmodule
