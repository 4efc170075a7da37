// Compare, count and total are three pipeline stages, so lock and loss of lock act two words
// late; the search keeps loading received bits meanwhile, which keeps the history right.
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

  logic [30:0] history;
  logic [30:0] advanced;
  logic [15:0] wrong;
  logic        wrong_checked, wrong_searched;
  logic [4:0]  wrong_count, count;
  logic        count_checked, count_searched;
  logic [3:0]  good_words;
  logic [3:0]  bad_words;
  logic        full;

  assign advanced = prbs_advance(history, prbs31);

  always_comb begin
    count = '0;
    for (int i = 0; i < 16; i++)
      count = count + {4'd0, wrong[i]};
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history        <= '0;
      wrong          <= '0;
      wrong_checked  <= 1'b0;
      wrong_searched <= 1'b0;
      wrong_count    <= '0;
      count_checked  <= 1'b0;
      count_searched <= 1'b0;
      locked         <= 1'b0;
      good_words     <= '0;
      bad_words      <= '0;
      errors         <= '0;
      full           <= 1'b0;
    end else begin
      // compare
      history        <= (enable && locked) ? advanced : {word, history[30:16]};
      wrong          <= advanced[30:15] ^ word;
      wrong_checked  <= enable && locked;
      wrong_searched <= enable && !locked;

      // count
      wrong_count    <= count;
      count_checked  <= wrong_checked && enable && locked;
      count_searched <= wrong_searched && enable && !locked;

      // lock and loss of lock
      if (!enable) begin
        locked     <= 1'b0;
        good_words <= '0;
        bad_words  <= '0;
      end else if (count_searched) begin
        good_words <= (wrong_count == 0) ? good_words + 4'd1 : '0;
        if (wrong_count == 0 && good_words == 4'd7) begin
          locked    <= 1'b1;
          bad_words <= '0;
        end
      end else if (count_checked) begin
        bad_words <= (wrong_count > 5'd2) ? bad_words + 4'd1 : '0;
        if (wrong_count > 5'd2 && bad_words == 4'd7) begin
          locked     <= 1'b0;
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
