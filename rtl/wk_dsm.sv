module wk_dsm (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [6:0] whole,
  input  logic [6:0] fraction,
  output logic [6:0] code
);

  logic [6:0] residue;
  logic [7:0] sum;
  logic [7:0] next_code;

  assign sum       = {1'b0, residue} + {1'b0, fraction};
  assign next_code = {1'b0, whole} + {7'd0, sum[7]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      residue <= '0;
      code    <= '0;
    end else if (!enable) begin
      residue <= '0;
      code    <= whole;
    end else begin
      residue <= sum[6:0];
      code    <= next_code[7] ? 7'd127 : next_code[6:0];
    end

endmodule
