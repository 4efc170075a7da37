// wk_sequencer deposited into the phase loop with acc and acc_i given by +acc= and +acc_i=;
// prints fcode and icode after each word clock
`timescale 1ns / 1ps
module tb_ramp;
  import wk_pkg::*;

  logic clk = 1'b0, rst_n = 1'b0;
  logic [6:0] fcode, icode;
  logic [2:0] pstep;
  logic pd_en, cfd_en, cfd_clr, acq_en, fine_run, freq_lock, tracking, no_data, no_data_seen;
  logic over_range, under_range, band;
  state_t state;
  int words, k_fi, k_fi_down, acc, acc_i, lag;

  wk_sequencer dut (
    .clk(clk), .rst_n(rst_n),
    .transitions(5'd8), .patterns(5'd0), .isolated(1'b1), .slips(5'd0), .late(5'd0), .early(5'd0),
    .fine_up(3'd0), .fine_down(3'd0), .fine_lock(1'b0), .fc_seen(1'b0),
    .hold_fll(1'b0), .restart_request(1'b0), .clear_over(1'b0), .clear_under(1'b0),
    .clear_no_data(1'b0), .k_fi(7'(k_fi)), .k_fi_down(7'(k_fi_down)), .ki(3'd1),
    .ramp_lag(5'(lag)), .band_mode(2'd0),
    .fcode(fcode), .icode(icode), .pstep(pstep), .pd_en(pd_en), .cfd_en(cfd_en), .cfd_clr(cfd_clr),
    .acq_en(acq_en), .state(state), .fine_run(fine_run), .freq_lock(freq_lock), .tracking(tracking),
    .no_data(no_data), .no_data_seen(no_data_seen), .over_range(over_range),
    .under_range(under_range), .band(band)
  );

  always #5 clk = ~clk;

  initial begin
    if (!$value$plusargs("words=%d", words) || !$value$plusargs("k_fi=%d", k_fi)
        || !$value$plusargs("k_fi_down=%d", k_fi_down) || !$value$plusargs("acc=%d", acc)
        || !$value$plusargs("acc_i=%d", acc_i) || !$value$plusargs("lag=%d", lag)) begin
      $display("tb_ramp: +words +k_fi +k_fi_down +acc +acc_i +lag needed");
      $finish;
    end
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    dut.state = ST_PHASE;
    dut.acc = 18'(acc);
    dut.acc_i = 18'(acc_i);
    for (int k = 0; k < words; k++) begin
      @(posedge clk);
      #1 $display("word %0d %0d %0d", k, fcode, icode);
    end
    $display("tb_ramp done");
    $finish;
  end
endmodule
