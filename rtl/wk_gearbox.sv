// The macro updates dout, eout and xout on the falling wclk edge; they are taken on the
// rising edge. The 16-bit words change on the wclk edge where wck falls, so the wck domain
// sees them a whole wclk period before and after its own rising edge.
module wk_gearbox (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic [7:0]  dout,
  input  logic [7:0]  eout,
  input  logic [7:0]  xout,
  output logic        wck,
  output logic [15:0] word_d,
  output logic [15:0] word_e,
  output logic [15:0] word_x
);

  logic [7:0] first_d, first_e, first_x;

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      wck     <= 1'b0;
      first_d <= '0;
      first_e <= '0;
      first_x <= '0;
      word_d  <= '0;
      word_e  <= '0;
      word_x  <= '0;
    end else begin
      wck <= ~wck;
      if (!wck) begin
        first_d <= dout;
        first_e <= eout;
        first_x <= xout;
      end else begin
        word_d <= {dout, first_d};
        word_e <= {eout, first_e};
        word_x <= {xout, first_x};
      end
    end

endmodule
