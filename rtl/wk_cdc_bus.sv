// Snapshots of src_data are carried continuously: a new one is held and the request toggled
// as soon as the previous one has been taken, so neither side ever waits on the other.
module wk_cdc_bus #(
  parameter int         W    = 8,
  parameter logic [W-1:0] INIT = '0
) (
  input  logic         src_clk,
  input  logic         src_rst_n,
  input  logic [W-1:0] src_data,
  input  logic         dst_clk,
  input  logic         dst_rst_n,
  output logic [W-1:0] dst_data
);

  logic         request;
  logic [W-1:0] held;
  logic         taken;
  logic         taken_src;
  logic         request_dst;

  wk_sync ack_sync (.clk(src_clk), .rst_n(src_rst_n), .d(taken), .q(taken_src));
  wk_sync req_sync (.clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_dst));

  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      request <= 1'b0;
      held    <= INIT;
    end else if (taken_src == request) begin
      request <= ~request;
      held    <= src_data;
    end

  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      taken    <= 1'b0;
      dst_data <= INIT;
    end else if (request_dst != taken) begin
      taken    <= request_dst;
      dst_data <= held;
    end

endmodule
