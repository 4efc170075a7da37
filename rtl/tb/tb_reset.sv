// Reset test: random inputs before, through and after reset; any X or Z on an output fails.
`timescale 1ns / 1ps
module tb_reset;

  logic        wclk = 1'b0, pclk = 1'b0, rst_n = 1'b1, presetn = 1'b1;
  logic [7:0]  dout, eout, xout, paddr;
  logic [3:0]  fc_up;
  logic        psel, penable, pwrite;
  logic [31:0] pwdata;

  logic [6:0]  fcode, icode;
  logic [2:0]  pstep, state;
  logic        pd_en, cfd_en, cfd_clr, acq_en, wck;
  logic [15:0] rx_data;
  logic        freq_lock, tracking, no_data, over_range, under_range, band, ff_up, ff_dn;
  logic [31:0] prdata;
  logic        pready, pslverr;

  wk_logic dut (.*);

  localparam int OUTPUTS = 25;
  localparam int SAMPLED = 22;
  localparam int WCLK_CYCLES = 800;
  function automatic string name_of(int i);
    case (i)
      0: return "fcode";       1: return "icode";       2: return "pstep";
      3: return "pd_en";       4: return "cfd_en";      5: return "cfd_clr";
      6: return "acq_en";      7: return "wck";         8: return "rx_data";
      9: return "state";       10: return "freq_lock";  11: return "tracking";
      12: return "no_data";    13: return "over_range"; 14: return "under_range";
      15: return "ff_up";      16: return "ff_dn";      17: return "prdata";
      18: return "pready";     19: return "pslverr";    20: return "band";
      21: return "clock_alive";
      22: return "sequencer_started";                  23: return "wck_toggles";
      default: return "cycles";
    endcase
  endfunction
  int unknown [OUTPUTS];
  int samples = 0, wck_edges = 0, released_samples = 0;
  bit left_reset = 1'b0;
  int seed = 12345;

  always #3.2 wclk = ~wclk;
  always #5.0 pclk = ~pclk;

  // inputs change away from the clock edges that take them
  task automatic random_macro();
    dout  = $random(seed);
    eout  = $random(seed);
    xout  = $random(seed);
    fc_up = $random(seed);
  endtask

  task automatic random_bus();
    psel    = $random(seed);
    penable = $random(seed);
    pwrite  = $random(seed);
    paddr   = {$random(seed)} % 8 < 6 ? 8'(4 * ({$random(seed)} % 7)) : 8'($random(seed));
    pwdata  = $random(seed);
  endtask

  always @(negedge wclk) random_macro();
  always @(negedge pclk) random_bus();

  always @(posedge wck) wck_edges++;

  task automatic sample();
    logic [OUTPUTS-1:0] bad;
    bad = '0;
    bad[0]  = $isunknown(fcode);
    bad[1]  = $isunknown(icode);
    bad[2]  = $isunknown(pstep);
    bad[3]  = $isunknown(pd_en);
    bad[4]  = $isunknown(cfd_en);
    bad[5]  = $isunknown(cfd_clr);
    bad[6]  = $isunknown(acq_en);
    bad[7]  = $isunknown(wck);
    bad[8]  = $isunknown(rx_data);
    bad[9]  = $isunknown(state);
    bad[10] = $isunknown(freq_lock);
    bad[11] = $isunknown(tracking);
    bad[12] = $isunknown(no_data);
    bad[13] = $isunknown(over_range);
    bad[14] = $isunknown(under_range);
    bad[15] = $isunknown(ff_up);
    bad[16] = $isunknown(ff_dn);
    bad[17] = $isunknown(prdata);
    bad[18] = $isunknown(pready);
    bad[19] = $isunknown(pslverr);
    bad[20] = $isunknown(band);
    bad[21] = $isunknown(dut.clock_alive);
    for (int i = 0; i < SAMPLED; i++)
      if (bad[i])
        unknown[i]++;
    samples++;
  endtask

  always @(posedge wclk) if ($realtime > 0.2) sample();
  always @(posedge pclk) if ($realtime > 0.2) sample();

  // power-on: both resets asserted at 0.1 ns, inputs random from the start
  initial begin
    for (int i = 0; i < OUTPUTS; i++)
      unknown[i] = 0;
    random_macro();
    random_bus();
    #0.1;
    rst_n   = 1'b0;
    presetn = 1'b0;
    #0.1;
    sample();
    repeat (20) @(posedge wclk);
    rst_n = 1'b1;
    repeat (7) @(posedge pclk);
    presetn = 1'b1;
    repeat (WCLK_CYCLES) begin
      @(posedge wclk);
      released_samples++;
      if (state != 3'd0 && !$isunknown(state))
        left_reset = 1'b1;
    end

    // after release the word clock runs and the sequencer leaves its reset state
    if (!left_reset) unknown[22]++;
    if (wck_edges < WCLK_CYCLES / 2 - 4) unknown[23]++;
    if (released_samples != WCLK_CYCLES) unknown[24]++;

    begin
      int failures;
      failures = 0;
      for (int i = 0; i < OUTPUTS; i++) begin
        if (unknown[i] != 0) failures++;
        if (i < SAMPLED)
          $display("%s reset_%s unknown in %0d of %0d samples", unknown[i] ? "FAIL" : "PASS",
                   name_of(i), unknown[i], samples);
        else
          $display("%s reset_%s after %0d wclk cycles out of reset, %0d wck edges", unknown[i] ? "FAIL" : "PASS",
                   name_of(i), released_samples, wck_edges);
      end
      $display("checks = %0d", OUTPUTS);
      $display("failures = %0d", failures);
    end
    $finish;
  end

endmodule
