// wck is divided by 32 before the synchroniser, so a wck near pclk cannot alias into a level
// that looks constant. 400 pclk cycles are 4 us at 100 MHz and 40 us at 10 MHz, against the
// 1.45 us that one level of wck/32 lasts at the slowest word clock (11 MHz).
module wk_clock_alive (
  input  logic wck,
  input  logic wck_rst_n,
  input  logic pclk,
  input  logic pclk_rst_n,
  output logic alive
);

  localparam int WINDOW = 400;

  logic [3:0] divider;
  logic       toggle;

  always_ff @(posedge wck or negedge wck_rst_n)
    if (!wck_rst_n) begin
      divider <= '0;
      toggle  <= 1'b0;
    end else begin
      divider <= divider + 4'd1;
      if (divider == 4'd15)
        toggle <= ~toggle;
    end

  logic       toggle_p, toggle_last;
  logic [8:0] since;

  wk_sync toggle_sync (.clk(pclk), .rst_n(pclk_rst_n), .d(toggle), .q(toggle_p));

  always_ff @(posedge pclk or negedge pclk_rst_n)
    if (!pclk_rst_n) begin
      toggle_last <= 1'b0;
      since       <= 9'(WINDOW);
      alive       <= 1'b0;
    end else begin
      toggle_last <= toggle_p;
      if (toggle_p != toggle_last)
        since <= '0;
      else if (since != 9'(WINDOW))
        since <= since + 9'd1;
      alive <= since != 9'(WINDOW);
    end

endmodule
