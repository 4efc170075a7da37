module wk_logic
  import wk_pkg::*;
(
  input  logic        wclk,
  input  logic        rst_n,
  input  logic [7:0]  dout,
  input  logic [7:0]  eout,
  input  logic [7:0]  xout,
  input  logic [3:0]  fc_up,
  output logic [6:0]  fcode,
  output logic [6:0]  icode,
  output logic [2:0]  pstep,
  output logic        pd_en,
  output logic        cfd_en,
  output logic        cfd_clr,
  output logic        acq_en,
  output logic        wck,
  output logic [15:0] rx_data,
  output logic [2:0]  state,
  output logic        freq_lock,
  output logic        tracking,
  output logic        no_data,
  output logic        over_range,
  output logic        under_range,
  output logic        band,
  output logic        ff_up,
  output logic        ff_dn,
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr
);

  localparam int CTRL_W   = 40;
  localparam int STATUS_W = 60;
  localparam logic [CTRL_W-1:0] CTRL_INIT = {1'b0, 1'b0, 1'b0, 1'b0, 7'd24, 7'd24, 3'd1, 5'd8, 2'd0, 12'd0};

  // resets and word clock
  logic rst_wclk_n, rst_wck_n, rst_pclk_n, power_on_pclk_n;
  logic [15:0] word_d, word_e, word_x;

  wk_reset_sync reset_wclk (.clk(wclk), .rst_in_n(rst_n), .rst_out_n(rst_wclk_n));

  wk_gearbox gearbox (
    .wclk(wclk), .rst_n(rst_wclk_n), .dout(dout), .eout(eout), .xout(xout),
    .wck(wck), .word_d(word_d), .word_e(word_e), .word_x(word_x)
  );

  wk_reset_sync reset_wck (.clk(wck), .rst_in_n(rst_wclk_n), .rst_out_n(rst_wck_n));
  wk_reset_sync reset_pclk (.clk(pclk), .rst_in_n(presetn), .rst_out_n(rst_pclk_n));
  wk_reset_sync power_on_pclk (.clk(pclk), .rst_in_n(rst_n), .rst_out_n(power_on_pclk_n));

  // words on wck
  logic [15:0] d, e, x;

  always_ff @(posedge wck or negedge rst_wck_n)
    if (!rst_wck_n) begin
      d <= '0;
      e <= '0;
      x <= '0;
    end else begin
      d <= word_d;
      e <= word_e;
      x <= word_x;
    end

  assign rx_data = d;

  // coarse detector flags
  logic [3:0] fc_sync;

  wk_sync #(.W(4)) fc_synchroniser (.clk(wck), .rst_n(rst_wck_n), .d(fc_up), .q(fc_sync));

  // controls from the register block
  logic        hold_fll_p, prbs_en_p, prbs31_p, prbs_loop_p;
  logic [6:0]  k_fi_p, k_fi_down_p;
  logic [2:0]  ki_p;
  logic [4:0]  ramp_lag_p;
  logic [1:0]  band_mode_p;
  logic [1:0]  restart_p, inject_p, prbs_clear_p, clear_over_p, clear_under_p, clear_no_data_p;

  logic        hold_fll, prbs_en, prbs31, prbs_loop;
  logic [6:0]  k_fi, k_fi_down;
  logic [2:0]  ki;
  logic [4:0]  ramp_lag;
  logic [1:0]  band_mode;
  logic [11:0] counts, counts_seen;
  logic [5:0]  command;

  wk_cdc_bus #(.W(CTRL_W), .INIT(CTRL_INIT)) control_bus (
    .src_clk(pclk), .src_rst_n(power_on_pclk_n),
    .src_data({hold_fll_p, prbs_en_p, prbs31_p, prbs_loop_p, k_fi_p, k_fi_down_p, ki_p, ramp_lag_p,
               band_mode_p, restart_p, inject_p, prbs_clear_p, clear_over_p, clear_under_p, clear_no_data_p}),
    .dst_clk(wck), .dst_rst_n(rst_wck_n),
    .dst_data({hold_fll, prbs_en, prbs31, prbs_loop, k_fi, k_fi_down, ki, ramp_lag, band_mode, counts})
  );

  always_ff @(posedge wck or negedge rst_wck_n)
    if (!rst_wck_n)
      counts_seen <= '0;
    else
      counts_seen <= counts;

  always_comb
    for (int i = 0; i < 6; i++)
      command[i] = counts[2*i +: 2] != counts_seen[2*i +: 2];

  // command[5..0]: restart, inject, prbs clear, clear over, clear under, clear no data

  // datapath
  logic [4:0]        transitions, patterns, slips;
  logic              isolated;
  logic [4:0]        late, early;
  logic [2:0]        fine_up, fine_down;
  logic              fine_lock, fine_run;
  state_t            seq_state;
  logic              no_data_seen;

  wk_word_stats stats (
    .clk(wck), .rst_n(rst_wck_n), .d(d), .e(e), .x(x),
    .transitions(transitions), .patterns(patterns), .isolated(isolated), .slips(slips),
    .late(late), .early(early)
  );

  wk_fine_det fine (
    .clk(wck), .rst_n(rst_wck_n), .d(d), .x(x), .e(e), .run(fine_run),
    .up(fine_up), .down(fine_down), .lock(fine_lock)
  );

  wk_sequencer sequencer (
    .clk(wck), .rst_n(rst_wck_n),
    .transitions(transitions), .patterns(patterns), .isolated(isolated), .slips(slips),
    .late(late), .early(early),
    .fine_up(fine_up), .fine_down(fine_down), .fine_lock(fine_lock), .fc_seen(|fc_sync),
    .hold_fll(hold_fll), .restart_request(command[5]),
    .clear_over(command[2]), .clear_under(command[1]), .clear_no_data(command[0]),
    .k_fi(k_fi), .k_fi_down(k_fi_down), .ki(ki), .ramp_lag(ramp_lag), .band_mode(band_mode),
    .fcode(fcode), .icode(icode), .pstep(pstep), .pd_en(pd_en), .cfd_en(cfd_en),
    .cfd_clr(cfd_clr), .acq_en(acq_en), .state(seq_state), .fine_run(fine_run),
    .freq_lock(freq_lock), .tracking(tracking), .no_data(no_data), .no_data_seen(no_data_seen),
    .over_range(over_range), .under_range(under_range), .band(band)
  );

  assign state = seq_state;
  assign ff_up = fine_run && fine_up != 0;
  assign ff_dn = fine_run && fine_down != 0;

  // prbs
  logic [15:0] prbs_word;
  logic        prbs_locked;
  logic [31:0] prbs_errors;

  wk_prbs_gen prbs_generator (
    .clk(wck), .rst_n(rst_wck_n), .enable(prbs_en), .prbs31(prbs31), .inject(command[4]),
    .word(prbs_word)
  );

  wk_prbs_check prbs_checker (
    .clk(wck), .rst_n(rst_wck_n), .enable(prbs_en), .prbs31(prbs31), .clear(command[3]),
    .word(prbs_loop ? prbs_word : d), .locked(prbs_locked), .errors(prbs_errors)
  );

  // status to the register block
  logic [2:0]  state_p, pstep_p;
  logic        freq_lock_p, tracking_p, no_data_p, prbs_locked_p;
  logic [6:0]  fcode_p, icode_p;
  logic        over_range_p, under_range_p, no_data_seen_p, band_p;
  logic [31:0] prbs_errors_p;

  wk_cdc_bus #(.W(STATUS_W)) status_bus (
    .src_clk(wck), .src_rst_n(rst_wck_n),
    .src_data({state, freq_lock, tracking, no_data, prbs_locked, pstep, fcode, icode,
               over_range, under_range, no_data_seen, band, prbs_errors}),
    .dst_clk(pclk), .dst_rst_n(power_on_pclk_n),
    .dst_data({state_p, freq_lock_p, tracking_p, no_data_p, prbs_locked_p, pstep_p, fcode_p,
               icode_p, over_range_p, under_range_p, no_data_seen_p, band_p, prbs_errors_p})
  );

  // clock alive, made in the pclk domain: the status snapshot freezes when wck stops
  logic clock_alive;

  wk_clock_alive alive_monitor (
    .wck(wck), .wck_rst_n(rst_wck_n), .pclk(pclk), .pclk_rst_n(power_on_pclk_n), .alive(clock_alive)
  );

  wk_regs registers (
    .pclk(pclk), .presetn(rst_pclk_n), .power_on_n(power_on_pclk_n),
    .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .hold_fll(hold_fll_p), .prbs_en(prbs_en_p), .prbs31(prbs31_p), .prbs_loop(prbs_loop_p),
    .k_fi(k_fi_p), .k_fi_down(k_fi_down_p), .ki(ki_p), .ramp_lag(ramp_lag_p), .band_mode(band_mode_p),
    .restart_count(restart_p), .inject_count(inject_p),
    .prbs_clear_count(prbs_clear_p), .clear_over_count(clear_over_p),
    .clear_under_count(clear_under_p), .clear_no_data_count(clear_no_data_p),
    .state(state_p), .freq_lock(freq_lock_p), .tracking(tracking_p), .no_data(no_data_p),
    .prbs_locked(prbs_locked_p), .pstep(pstep_p), .fcode(fcode_p), .icode(icode_p),
    .over_range(over_range_p), .under_range(under_range_p), .no_data_seen(no_data_seen_p),
    .band(band_p), .clock_alive(clock_alive), .prbs_errors(prbs_errors_p)
  );

endmodule
