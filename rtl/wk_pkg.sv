package wk_pkg;

  typedef enum logic [2:0] {
    ST_RESET  = 3'd0,
    ST_COARSE = 3'd1,
    ST_FINE   = 3'd2,
    ST_PHASE  = 3'd3,
    ST_TRACK  = 3'd4,
    ST_UNDER  = 3'd5
  } state_t;

  // accumulators: 7 integer bits over 11 fraction bits, saturating at 127.0
  localparam logic [17:0] ACC_TOP = 18'd260096;
  localparam logic [17:0] ACC_MID = 18'd131072;

  function automatic logic [17:0] acc_add(input logic [17:0] acc, input logic signed [19:0] step);
    logic signed [20:0] sum;
    sum = $signed({3'b000, acc}) + 21'(step);
    if (sum < 0)
      return 18'd0;
    else if (sum > $signed({3'b000, ACC_TOP}))
      return ACC_TOP;
    else
      return sum[17:0];
  endfunction

  // history after 16 more bits of PRBS7 (b[n] = b[n-6] ^ b[n-7]) or PRBS31
  // (b[n] = b[n-28] ^ b[n-31]); bit 30 is the newest, so the new word is [30:15]
  function automatic logic [30:0] prbs_advance(input logic [30:0] history, input logic prbs31);
    logic [46:0] s;
    s = {16'd0, history};
    for (int k = 0; k < 16; k++)
      s[31 + k] = prbs31 ? (s[3 + k] ^ s[k]) : (s[25 + k] ^ s[24 + k]);
    return s[46:16];
  endfunction

endpackage
