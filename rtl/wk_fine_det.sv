// Whether a transition is the third of a run in one bin depends on the data alone, so runs are
// found in parallel over the word and only the 2-bit state bin is carried through its 16 UI.
module wk_fine_det (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] d,
  input  logic [15:0] x,
  input  logic [15:0] e,
  input  logic        run,
  output logic [2:0]  up,
  output logic [2:0]  down,
  output logic        lock
);

  localparam int GAP = 8;

  logic        last_d, last_x, last_e;
  logic [16:0] d_next;
  logic [15:0] x_this, e_this;

  logic [15:0]      valid_a;
  logic [15:0][1:0] bin_a;

  logic [15:0]      valid_1, valid_h;
  logic [15:0][1:0] bin_1, bin_h;

  logic [15:0]      pair_b, pair_h, third_b;

  logic [15:0]      valid_2, third_2;
  logic [15:0][1:0] bin_2;

  logic [1:0]       state_bin, state_end;
  logic [15:0]      up_c, down_c, in_c;

  logic [15:0]      up_3, down_3, valid_3, in_3;
  logic [4:0]       transitions, in_state;

  // UI j runs from d_next[j] through x_this[j] and e_this[j] to d_next[j + 1]
  assign d_next = {d, last_d};
  assign x_this = {x[14:0], last_x};
  assign e_this = {e[14:0], last_e};

  // bin of each transition; a UI with more than one sample pair changing carries none
  always_comb begin
    for (int j = 0; j < 16; j++) begin
      logic to_x, to_e, to_d;
      to_x       = d_next[j] ^ x_this[j];
      to_e       = x_this[j] ^ e_this[j];
      to_d       = e_this[j] ^ d_next[j + 1];
      valid_a[j] = (to_x ^ to_e ^ to_d) && !(to_x && to_e && to_d);
      bin_a[j]   = to_d ? 2'd2 : to_e ? 2'd1 : 2'd0;
    end
  end

  // runs: pair_b is a transition in the same bin as the one before it, third_b the third
  always_comb begin
    logic [31:0]  valid_all;
    logic [63:0]  bin_all;
    logic [31:0]  pair_all;
    logic [511:0] previous;

    valid_all = {valid_1, valid_h};
    bin_all   = {bin_1, bin_h};

    // previous[32 j +: 32] marks the last transition at most GAP UI before UI j
    for (int j = 0; j < 16; j++) begin
      logic found;
      found = 1'b0;
      previous[32 * j +: 32] = '0;
      for (int k = 1; k <= GAP; k++)
        if (!found && valid_all[16 + j - k]) begin
          found = 1'b1;
          previous[32 * j + 16 + j - k] = 1'b1;
        end
    end

    for (int j = 0; j < 16; j++) begin
      logic [1:0] earlier_bin;
      earlier_bin = '0;
      for (int k = 0; k < 32; k++)
        if (previous[32 * j + k])
          earlier_bin = bin_all[2 * k +: 2];
      pair_b[j] = valid_1[j] && (|previous[32 * j +: 32]) && (earlier_bin == bin_1[j]);
    end

    pair_all = {pair_b, pair_h};
    for (int j = 0; j < 16; j++)
      third_b[j] = pair_b[j] && (|(previous[32 * j +: 32] & pair_all));
  end

  // state bin through the word: a third transition outside the state bin is one move
  always_comb begin
    logic [1:0] bin_now;
    bin_now = state_bin;
    for (int j = 0; j < 16; j++) begin
      logic [1:0] ahead;
      ahead     = (bin_now == 2'd2) ? 2'd0 : bin_now + 2'd1;
      in_c[j]   = valid_2[j] && (bin_2[j] == bin_now);
      down_c[j] = third_2[j] && (bin_2[j] != bin_now) && (bin_2[j] == ahead);
      up_c[j]   = third_2[j] && (bin_2[j] != bin_now) && (bin_2[j] != ahead);
      if (third_2[j])
        bin_now = bin_2[j];
    end
    state_end = bin_now;
  end

  function automatic logic [4:0] count16(input logic [15:0] v);
    logic [4:0] n;
    n = '0;
    for (int i = 0; i < 16; i++)
      n = n + {4'd0, v[i]};
    return n;
  endfunction

  function automatic logic [2:0] count_moves(input logic [15:0] v);
    logic [2:0] n;
    n = '0;
    for (int i = 0; i < 16; i++)
      n = n + {2'd0, v[i]};
    return n;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_d      <= 1'b0;
      last_x      <= 1'b0;
      last_e      <= 1'b0;
      valid_1     <= '0;
      bin_1       <= '0;
      valid_h     <= '0;
      bin_h       <= '0;
      pair_h      <= '0;
      valid_2     <= '0;
      third_2     <= '0;
      bin_2       <= '0;
      state_bin   <= '0;
      up_3        <= '0;
      down_3      <= '0;
      valid_3     <= '0;
      in_3        <= '0;
      up          <= '0;
      down        <= '0;
      transitions <= '0;
      in_state    <= '0;
    end else begin
      last_d      <= d[15];
      last_x      <= x[15];
      last_e      <= e[15];
      valid_1     <= valid_a;
      bin_1       <= bin_a;
      valid_h     <= valid_1;
      bin_h       <= bin_1;
      pair_h      <= pair_b;
      valid_2     <= valid_1;
      third_2     <= third_b;
      bin_2       <= bin_1;
      state_bin   <= state_end;
      up_3        <= up_c;
      down_3      <= down_c;
      valid_3     <= valid_2;
      in_3        <= in_c;
      up          <= count_moves(up_3);
      down        <= count_moves(down_3);
      transitions <= count16(valid_3);
      in_state    <= count16(in_3);
    end

  // frequency lock: 64 words (1024 UI) with no move, >= 128 transitions, >= 85 % in the state
  // bin; the window's totals are judged in the word after it closes
  logic [6:0]  quiet_words;
  logic [10:0] window_transitions, window_in_state;
  logic [10:0] sum_transitions, sum_in_state;
  logic        judge;
  logic [15:0] score_in, score_all;

  assign sum_transitions = window_transitions + {6'd0, transitions};
  assign sum_in_state    = window_in_state + {6'd0, in_state};
  assign score_in        = {1'b0, window_in_state, 4'd0} + {3'd0, window_in_state, 2'd0};
  assign score_all       = {1'b0, window_transitions, 4'd0} + {5'd0, window_transitions};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      quiet_words        <= '0;
      window_transitions <= '0;
      window_in_state    <= '0;
      judge              <= 1'b0;
      lock               <= 1'b0;
    end else begin
      judge <= 1'b0;
      lock  <= run && judge && window_transitions >= 11'd128 && score_in >= score_all;
      if (!run || up != 0 || down != 0 || judge) begin
        quiet_words        <= '0;
        window_transitions <= '0;
        window_in_state    <= '0;
      end else begin
        quiet_words        <= quiet_words + 7'd1;
        window_transitions <= sum_transitions;
        window_in_state    <= sum_in_state;
        judge              <= quiet_words == 7'd63;
      end
    end

endmodule
