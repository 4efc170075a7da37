// Compare, count and total are three pipeline stages, so lock and loss of lock act two words
// late; the search keeps loading received bits meanwhile, which keeps the history right.
// After a loss of lock the checker's own sequence runs on and its errors are still counted
// until the search locks again, so a stuck data path keeps counting while it reads unlocked.
module wk_prbs_check
  import wk_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        prbs31,
  input  logic        clear,
  input  logic [15:0] word,
  output logic        locked,
  output logic [31:0] errors
);

  logic [30:0] history, received;
  logic [30:0] advanced;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [30:0] predicted;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [15:0] wrong, wrong_search;
  logic        wrong_checked, wrong_searched, wrong_flat;
  logic [4:0]  wrong_count, count, search_count, search_total;
  logic        count_checked, count_searched, count_flat;
  logic        hunting, relock;
  logic [3:0]  good_words;
  logic [3:0]  bad_words;
  logic        full;

  assign advanced  = prbs_advance(history, prbs31);
  assign predicted = prbs_advance(received, prbs31);
  assign relock    = count_searched && search_count == 0 && !count_flat && good_words == 4'd7;

  always_comb begin
    count        = '0;
    search_total = '0;
    for (int i = 0; i < 16; i++) begin
      count        = count + {4'd0, wrong[i]};
      search_total = search_total + {4'd0, wrong_search[i]};
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history        <= '0;
      received       <= '0;
      wrong          <= '0;
      wrong_search   <= '0;
      wrong_checked  <= 1'b0;
      wrong_searched <= 1'b0;
      wrong_flat     <= 1'b0;
      wrong_count    <= '0;
      search_count   <= '0;
      count_checked  <= 1'b0;
      count_searched <= 1'b0;
      count_flat     <= 1'b0;
      locked         <= 1'b0;
      hunting        <= 1'b0;
      good_words     <= '0;
      bad_words      <= '0;
      errors         <= '0;
      full           <= 1'b0;
    end else begin
      // compare: the own sequence while locked or hunting, the received bits while searching.
      // A flat history (all zeros or all ones) predicts a stuck line as clean, so it never locks.
      received       <= {word, received[30:16]};
      history        <= (enable && (locked || (hunting && !relock))) ? advanced : {word, received[30:16]};
      wrong          <= advanced[30:15] ^ word;
      wrong_search   <= predicted[30:15] ^ word;
      wrong_flat     <= received == '0 || received == '1;
      wrong_checked  <= enable && (locked || hunting);
      wrong_searched <= enable && !locked;

      // count
      wrong_count    <= count;
      search_count   <= search_total;
      count_flat     <= wrong_flat;
      count_checked  <= wrong_checked && enable && (locked || hunting);
      count_searched <= wrong_searched && enable && !locked;

      // lock and loss of lock
      if (!enable) begin
        locked     <= 1'b0;
        hunting    <= 1'b0;
        good_words <= '0;
        bad_words  <= '0;
      end else if (count_searched) begin
        good_words <= (search_count == 0 && !count_flat) ? good_words + 4'd1 : '0;
        if (relock) begin
          locked    <= 1'b1;
          hunting   <= 1'b0;
          bad_words <= '0;
        end
      end else if (count_checked) begin
        bad_words <= (wrong_count > 5'd2) ? bad_words + 4'd1 : '0;
        if (wrong_count > 5'd2 && bad_words == 4'd7) begin
          locked     <= 1'b0;
          hunting    <= 1'b1;
          good_words <= '0;
        end
      end

      // total, held just short of the top once it gets there
      full <= &errors[31:5];
      if (clear)
        errors <= '0;
      else if (count_checked && !full)
        errors <= errors + {27'd0, wrong_count};
    end

endmodule
