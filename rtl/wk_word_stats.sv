module wk_word_stats (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [15:0]       d,
  input  logic [15:0]       e,
  input  logic [15:0]       x,
  output logic [4:0]        transitions,
  output logic [4:0]        patterns,
  output logic              isolated,
  output logic [4:0]        slips,
  output logic [4:0]        late,
  output logic [4:0]        early
);

  logic [2:0]  last_d;
  logic        last_e;
  logic [18:0] bits;
  logic [15:0] edge_d, pattern, single, slip, is_late, is_early;
  logic [16:0] d_next;
  logic [16:0] e_this;

  // bits[2:0] are the previous word's last three data samples
  assign bits   = {d, last_d};
  assign d_next = {d, last_d[2]};
  assign e_this = {e, last_e};

  always_comb begin
    for (int i = 0; i < 16; i++) begin
      edge_d[i]  = bits[i + 3] ^ bits[i + 2];
      pattern[i] = (bits[i + 3 -: 4] == 4'b1010);
      single[i]  = (bits[i + 3 -: 3] == 3'b010) || (bits[i + 3 -: 3] == 3'b101);
      slip[i]    = d[i] ^ x[i];
      // bit i of d_next/e_this is the UI before d_next[i + 1]
      is_late[i]  = (d_next[i] != d_next[i + 1]) && (e_this[i] == d_next[i + 1]);
      is_early[i] = (d_next[i] != d_next[i + 1]) && (e_this[i] == d_next[i]);
    end
  end

  function automatic logic [4:0] count16(input logic [15:0] v);
    logic [4:0] n;
    n = '0;
    for (int i = 0; i < 16; i++)
      n = n + {4'd0, v[i]};
    return n;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_d           <= '0;
      last_e           <= 1'b0;
      transitions      <= '0;
      patterns         <= '0;
      isolated         <= 1'b0;
      slips            <= '0;
      late             <= '0;
      early            <= '0;
    end else begin
      last_d           <= d[15:13];
      last_e           <= e[15];
      transitions      <= count16(edge_d);
      patterns         <= count16(pattern);
      isolated         <= |single;
      slips            <= count16(slip);
      late             <= count16(is_late);
      early            <= count16(is_early);
    end

endmodule
