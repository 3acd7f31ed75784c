// APB register block, with its registers on the word clock behind a toggle handshake.
module apb_regs
  import baffle_pkg::*;
(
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

  // word clock side
  input  logic                   clk,
  input  logic                   rst_n,
  output logic                   start,
  output logic                   prbs31_select,
  output logic                   errors_clear,
  output logic                   dac_write,
  output logic                   delay_write,
  output logic [3:0]             write_lane,
  output logic [6:0]             write_code,
  output logic [4:0]             write_code_odd,
  output logic [6:0]             dac_clock,        // clock lane's DAC

  input  logic                   done,
  input  logic                   busy,
  input  logic [3:0]             phase,
  input  logic                   clock_timeout,
  input  logic                   clock_lost,
  input  logic                   step_timeout,
  input  logic                   train_timeout,
  input  logic                   align_timeout,
  input  logic [LANES-1:0]       cal_timeout,
  input  logic [LANES-1:0]       deskew_timeout,
  input  logic [LANES-1:0][6:0]  dac_code,
  input  logic [LANES-1:0][4:0]  delay_even,
  input  logic [LANES-1:0][4:0]  delay_odd,
  input  logic [LANES-1:0][4:0]  slip,
  input  logic [LANES-1:0][7:0]  error_total
);

  // REGISTER MAP
  localparam logic [1:0] BANK_CONTROL = 2'd0;   // 0x00 to 0x3c
  localparam logic [1:0] BANK_DAC     = 2'd1;   // 0x40 + 4 * lane
  localparam logic [1:0] BANK_DELAY   = 2'd2;   // 0x80 + 4 * lane, even code at 4:0 and odd at 20:16
  localparam logic [1:0] BANK_ERRORS  = 2'd3;   // 0xc0 + 4 * lane

  localparam logic [3:0] REG_CONTROL        = 4'd0;
  localparam logic [3:0] REG_STATUS         = 4'd1;
  localparam logic [3:0] REG_CAL_TIMEOUT    = 4'd2;
  localparam logic [3:0] REG_DESKEW_TIMEOUT = 4'd3;
  localparam logic [3:0] REG_CLOCK_DAC      = 4'd4;

  // APB SIDE
  logic        req_toggle, ack_toggle, ack_sync, ack_q, pending;
  logic [7:0]  held_address;
  logic [31:0] held_data, read_data;
  logic        held_write;

  sync_bit ack_synchroniser (.clk(pclk), .rst_n(presetn), .d(ack_toggle), .q(ack_sync));

  assign pslverr = 1'b0;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      req_toggle   <= 1'b0;
      ack_q        <= 1'b0;
      pending      <= 1'b0;
      pready       <= 1'b0;
      prdata       <= '0;
      held_address <= '0;
      held_data    <= '0;
      held_write   <= 1'b0;
    end else begin
      ack_q  <= ack_sync;
      pready <= 1'b0;
      if (psel && penable && !pending && !pready) begin
        held_address <= paddr;
        held_data    <= pwdata;
        held_write   <= pwrite;
        req_toggle   <= !req_toggle;
        pending      <= 1'b1;
      end
      if (pending && ack_sync != ack_q) begin
        pending <= 1'b0;
        pready  <= 1'b1;
        prdata  <= read_data;
      end
    end

  // WORD CLOCK SIDE
  logic       req_sync, req_q, access;
  logic [1:0] bank;
  logic [3:0] index;

  sync_bit req_synchroniser (.clk, .rst_n, .d(req_toggle), .q(req_sync));

  assign access         = req_sync != req_q;
  assign bank           = held_address[7:6];
  assign index          = held_address[5:2];
  assign write_lane     = index;
  assign write_code     = held_data[6:0];
  assign write_code_odd = held_data[20:16];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      req_q           <= 1'b0;
      ack_toggle      <= 1'b0;
      read_data       <= '0;
      start           <= 1'b0;
      prbs31_select   <= 1'b0;
      errors_clear    <= 1'b0;
      dac_write       <= 1'b0;
      delay_write     <= 1'b0;
      dac_clock       <= 7'd64;
    end else begin
      req_q           <= req_sync;
      start           <= 1'b0;
      errors_clear    <= 1'b0;
      dac_write       <= 1'b0;
      delay_write     <= 1'b0;

      if (access) begin
        ack_toggle <= !ack_toggle;
        if (held_write) begin
          if (bank == BANK_CONTROL && index == REG_CONTROL) begin
            start         <= held_data[0];
            prbs31_select <= held_data[1];
            errors_clear  <= held_data[2];
          end
          if (bank == BANK_CONTROL && index == REG_CLOCK_DAC) dac_clock <= held_data[6:0];
          dac_write       <= bank == BANK_DAC;
          delay_write     <= bank == BANK_DELAY;
        end

        read_data <= '0;
        case (bank)
          BANK_CONTROL:
            case (index)
              REG_CONTROL:        read_data <= {30'd0, prbs31_select, 1'b0};
              REG_STATUS:         read_data <= {19'd0, clock_lost, phase, 1'b0, align_timeout,
                                                train_timeout, step_timeout, clock_timeout, !busy && !done,
                                                busy, done};
              REG_CAL_TIMEOUT:    read_data <= {16'd0, cal_timeout};
              REG_DESKEW_TIMEOUT: read_data <= {16'd0, deskew_timeout};
              REG_CLOCK_DAC:      read_data <= {25'd0, dac_clock};
              default:            read_data <= '0;
            endcase
          BANK_DAC:    read_data <= {25'd0, dac_code[index]};
          BANK_DELAY:  read_data <= {11'd0, delay_odd[index], 3'd0, slip[index], 3'd0, delay_even[index]};
          BANK_ERRORS: read_data <= {24'd0, error_total[index]};
        endcase
      end
    end

endmodule
