module wk_regs (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        power_on_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // controls, in the pclk domain; each command is a 2-bit count of requests
  output logic        hold_fll,
  output logic        prbs_en,
  output logic        prbs31,
  output logic        prbs_loop,
  output logic [6:0]  k_fi,
  output logic [6:0]  k_fi_down,
  output logic [2:0]  ki,
  output logic [4:0]  ramp_lag,
  output logic [1:0]  band_mode,
  output logic [1:0]  restart_count,
  output logic [1:0]  inject_count,
  output logic [1:0]  prbs_clear_count,
  output logic [1:0]  clear_over_count,
  output logic [1:0]  clear_under_count,
  output logic [1:0]  clear_no_data_count,

  // status, already in the pclk domain
  input  logic [2:0]  state,
  input  logic        freq_lock,
  input  logic        tracking,
  input  logic        no_data,
  input  logic        prbs_locked,
  input  logic [2:0]  pstep,
  input  logic [6:0]  fcode,
  input  logic [6:0]  icode,
  input  logic        over_range,
  input  logic        under_range,
  input  logic        no_data_seen,
  input  logic        band,
  input  logic        clock_alive,
  input  logic [31:0] prbs_errors
);

  localparam logic [7:0] A_CONTROL = 8'h00;
  localparam logic [7:0] A_LOOP    = 8'h04;
  localparam logic [7:0] A_PRBS    = 8'h08;
  localparam logic [7:0] A_ERRORS  = 8'h0C;
  localparam logic [7:0] A_FLAGS   = 8'h10;
  localparam logic [7:0] A_STATUS  = 8'h14;
  localparam logic [7:0] A_BAND    = 8'h18;

  logic access, write, known;

  assign access  = psel && penable;
  assign write   = access && pwrite;
  assign known   = paddr == A_CONTROL || paddr == A_LOOP || paddr == A_PRBS
                   || paddr == A_ERRORS || paddr == A_FLAGS || paddr == A_STATUS || paddr == A_BAND;
  assign pready  = 1'b1;
  assign pslverr = access && !known;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      hold_fll  <= 1'b0;
      prbs_en   <= 1'b0;
      prbs31    <= 1'b0;
      prbs_loop <= 1'b0;
      k_fi      <= 7'd24;
      k_fi_down <= 7'd24;
      ki        <= 3'd1;
      // the frequency DAC filter's lag near 1 Gb/s at tt; the host sets it for the code it reads
      ramp_lag  <= 5'd8;
      band_mode <= 2'd0;
    end else if (write) begin
      case (paddr)
        A_CONTROL: hold_fll <= pwdata[0];
        A_LOOP: begin
          k_fi      <= pwdata[6:0];
          ki        <= pwdata[10:8];
          k_fi_down <= pwdata[22:16];
          ramp_lag  <= pwdata[28:24];
        end
        A_PRBS: begin
          prbs_en   <= pwdata[0];
          prbs31    <= pwdata[1];
          prbs_loop <= pwdata[2];
        end
        A_BAND: band_mode <= pwdata[1:0];
        default: ;
      endcase
    end

  // The command counts are compared across the handshake, so a bus reset alone must not
  // clear them: that would read as new commands (a restart, flags cleared).
  always_ff @(posedge pclk or negedge power_on_n)
    if (!power_on_n) begin
      restart_count       <= '0;
      inject_count        <= '0;
      prbs_clear_count    <= '0;
      clear_over_count    <= '0;
      clear_under_count   <= '0;
      clear_no_data_count <= '0;
    end else if (write) begin
      case (paddr)
        A_CONTROL: restart_count <= restart_count + {1'b0, pwdata[1]};
        A_PRBS: begin
          inject_count     <= inject_count + {1'b0, pwdata[3]};
          prbs_clear_count <= prbs_clear_count + {1'b0, pwdata[4]};
        end
        A_FLAGS: begin
          clear_over_count    <= clear_over_count + {1'b0, pwdata[0]};
          clear_under_count   <= clear_under_count + {1'b0, pwdata[1]};
          clear_no_data_count <= clear_no_data_count + {1'b0, pwdata[2]};
        end
        default: ;
      endcase
    end

  always_comb
    case (paddr)
      A_CONTROL: prdata = {31'd0, hold_fll};
      A_LOOP:    prdata = {3'd0, ramp_lag, 1'b0, k_fi_down, 5'd0, ki, 1'b0, k_fi};
      A_PRBS:    prdata = {29'd0, prbs_loop, prbs31, prbs_en};
      A_ERRORS:  prdata = prbs_errors;
      A_FLAGS:   prdata = {29'd0, no_data_seen, under_range, over_range};
      A_STATUS:  prdata = {1'b0, icode, 1'b0, fcode, 4'd0, clock_alive, pstep, band, prbs_locked,
                           no_data, tracking, freq_lock, state};
      A_BAND:    prdata = {30'd0, band_mode};
      default:   prdata = '0;
    endcase

endmodule
