module wk_prbs_gen
  import wk_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        prbs31,
  input  logic        inject,
  output logic [15:0] word
);

  logic [30:0] history;
  logic [30:0] advanced;

  assign advanced = prbs_advance(history, prbs31);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '1;
      word    <= '0;
    end else if (enable) begin
      history <= advanced;
      word    <= advanced[30:15] ^ {15'd0, inject};
    end

endmodule
