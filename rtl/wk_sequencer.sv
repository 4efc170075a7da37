module wk_sequencer
  import wk_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,

  input  logic [4:0]        transitions,
  input  logic [4:0]        patterns,
  input  logic              isolated,
  input  logic [4:0]        slips,
  input  logic [4:0]        late,
  input  logic [4:0]        early,
  input  logic [2:0]        fine_up,
  input  logic [2:0]        fine_down,
  input  logic              fine_lock,
  input  logic              fc_seen,

  input  logic              hold_fll,
  input  logic              restart_request,
  input  logic              clear_over,
  input  logic              clear_under,
  input  logic              clear_no_data,
  input  logic [6:0]        k_fi,
  input  logic [6:0]        k_fi_down,
  input  logic [2:0]        ki,
  input  logic [4:0]        ramp_lag,
  input  logic [1:0]        band_mode,

  output logic [6:0]        fcode,
  output logic [6:0]        icode,
  output logic [2:0]        pstep,
  output logic              pd_en,
  output logic              cfd_en,
  output logic              cfd_clr,
  output logic              acq_en,
  output state_t            state,
  output logic              fine_run,
  output logic              freq_lock,
  output logic              tracking,
  output logic              no_data,
  output logic              no_data_seen,
  output logic              over_range,
  output logic              under_range,
  output logic              band
);

  localparam int DWELL_WORDS   = 32;
  localparam int CLEAR_WORDS   = 4;
  localparam int CAPTURE_FROM  = 8;
  localparam int QUIET_WORDS   = 256;
  localparam int MIN_PATTERNS  = 16;
  localparam int RANGE_DWELLS  = 8;
  localparam int RANGE_EDGES   = 8;
  localparam int STALE_WINDOWS = 4;
  localparam int FC_DWELLS     = 32;
  localparam int FC_RETURN     = 28;
  localparam int TOP_DWELLS    = 64;
  localparam int FINE_WORDS    = 16384;
  localparam int STEP_WORDS    = 1024;
  localparam int MONITOR_WORDS = 1024;
  localparam int SLIP_LIMIT    = 256;
  localparam int SILENT_WORDS  = 256;
  localparam int RETEST_WORDS  = 1024;
  localparam int SETTLE_WORDS  = 16;
  localparam int RAMP_WORDS    = 512;
  localparam logic [17:0] RECENTRE_HIGH = 18'd196608;
  localparam logic [17:0] RECENTRE_LOW  = 18'd65536;
  localparam logic [1:0]  UPPER_ONLY    = 2'd1;
  localparam logic [1:0]  LOWER_ONLY    = 2'd2;

  logic [17:0] acc, acc_i;
  logic        fll_held;
  logic [4:0]  settle;

  logic [4:0]  dwell;
  logic        dwell_fc;
  logic [8:0]  quiet;
  logic [4:0]  pattern_count;
  logic [2:0]  zero_dwells;
  logic [3:0]  zero_edges;
  logic [1:0]  stale;
  logic [FC_DWELLS-1:0] fc_history;
  logic [5:0]  fc_dwells;
  logic [6:0]  top_dwells, top_fc;

  logic [13:0] fine_timer;
  logic        pushed_low, pushed_high;

  logic [9:0]  step_timer;
  logic [9:0]  monitor_timer;
  logic [8:0]  slip_count;
  logic [10:0] no_single;
  // read by tb_logic's re-centring test
  logic [9:0]  ramp        /* verilator public_flat_rd */;
  logic        ramp_up     /* verilator public_flat_rd */;
  logic [6:0]  ramp_weight /* verilator public_flat_rd */;
  logic [9:0]  ramp_i      /* verilator public_flat_rd */;
  logic [4:0]  ramp_wait;
  logic        ramp_busy;

  logic [9:0]  retest_timer;
  logic [8:0]  silent;
  logic        restart_pending, restart_quiet, restart_lower;

  logic        dsm_f_on;

  // fraction moved into the integral path at frequency lock, as remainder x weight by shift and
  // add, one bit of the weight a word; the lock's 64 quiet words leave it settled. A negative
  // remainder lies below the frozen code, so it takes the weight of the step down.
  logic               round_up;
  logic signed [11:0] remainder, remainder_q;
  logic [6:0]         handover_weight, weight_left;
  logic signed [19:0] term;
  logic [2:0]         product_bit;
  logic signed [19:0] product, moved_q;
  logic [17:0]        handover_i;

  assign round_up        = acc[10];
  assign remainder       = $signed({round_up, acc[10:0]});
  assign handover_weight = remainder_q[11] ? k_fi_down : k_fi;

  // flags and steps of this word
  logic in_capture, dwell_end, at_zero, at_top, range_end, range_low, quiet_full, window_done;
  logic lost_lock, silent_now;
  logic upper_only, lower_only, wrong_band;
  logic signed [19:0] fine_step, integral_step, ramp_step_f, ramp_step_i;
  logic signed [19:0] fine_step_q, step_i_q;
  logic               fine_up_q, fine_down_q;

  // integral add with its upper clamp tested in parallel (acc_i + step - (ACC_TOP + 1) >= 0),
  // against a bound registered with the step, to keep two carry chains out of series
  logic signed [20:0] step_i_over_q, sum_i;
  logic               over_top;
  logic [17:0]        integral_next;

  assign sum_i         = $signed({3'b000, acc_i}) + 21'(step_i_q);
  assign over_top      = $signed({3'b000, acc_i}) + step_i_over_q >= 0;
  assign integral_next = sum_i < 0 ? 18'd0 : over_top ? ACC_TOP : sum_i[17:0];

  assign in_capture  = dwell >= 5'(CAPTURE_FROM);
  assign dwell_end   = dwell == 5'(DWELL_WORDS - 1);
  // acc holds whole codes where these two are used, but for at_top in the fine search's return
  assign at_zero     = acc[17:11] == 7'd0;
  assign at_top      = acc[17:11] == 7'd127;
  assign range_end   = at_zero && !(dwell_fc || (in_capture && fc_seen)) && zero_dwells == 3'(RANGE_DWELLS - 1);
  assign range_low   = range_end && zero_edges >= 4'(RANGE_EDGES);
  assign quiet_full  = quiet + 9'(DWELL_WORDS) >= 9'(QUIET_WORDS);
  assign window_done = monitor_timer == 10'(MONITOR_WORDS - 1);
  assign silent_now  = transitions == 5'd0 && silent >= 9'(SILENT_WORDS - 1);

  // band: 0 upper (samplers on the ring), 1 lower (samplers on the ring divided by two)
  assign upper_only = band_mode == UPPER_ONLY;
  assign lower_only = band_mode == LOWER_ONLY;
  assign wrong_band = (upper_only && band) || (lower_only && !band)
                      || (state == ST_UNDER && !band && !upper_only);

  assign fine_step     = $signed({13'd0, fine_up, 4'd0}) - $signed({13'd0, fine_down, 4'd0});
  assign integral_step = ($signed({15'd0, late}) - $signed({15'd0, early})) <<< ki;
  // one code (2^11) and the weight in icode codes, each spread evenly over the 512-word ramp
  assign ramp_step_f   = ramp_up ? 20'sd4 : -20'sd4;
  assign ramp_step_i   = ramp_up ? -$signed({11'd0, ramp_weight, 2'd0}) : $signed({11'd0, ramp_weight, 2'd0});

  // The integral share of a re-centring waits ramp_lag words, the frequency DAC filter's lag, so
  // that both shares reach the ring together; the lower band's words are twice as long.
  assign ramp_busy = ramp != 0 || ramp_i != 0;

  assign lost_lock = acc_i == 18'd0 || acc_i == ACC_TOP
                     || slip_count + {4'd0, slips} >= 9'(SLIP_LIMIT)
                     || (transitions != 0 && !isolated && no_single == 11'(MONITOR_WORDS - 1));

  always_ff @(posedge clk or negedge rst_n) begin : step
    logic        restart, set_over, set_under, stepped, pinned_low, pinned_high, to_lower, sparse;
    logic [17:0] stepped_acc;
    logic [5:0]  fc_dwells_next;

    restart     = 1'b0;
    set_over    = 1'b0;
    set_under   = 1'b0;
    stepped     = 1'b0;
    pinned_low  = 1'b0;
    pinned_high = 1'b0;
    to_lower    = 1'b0;
    sparse      = 1'b0;
    stepped_acc = acc;
    fc_dwells_next = fc_dwells;

    if (!rst_n) begin
      state         <= ST_RESET;
      acc           <= '0;
      acc_i         <= ACC_MID;
      fll_held      <= 1'b0;
      settle        <= '0;
      dwell         <= '0;
      dwell_fc      <= 1'b0;
      quiet         <= '0;
      pattern_count <= '0;
      zero_dwells   <= '0;
      zero_edges    <= '0;
      stale         <= '0;
      fc_history    <= '0;
      fc_dwells     <= '0;
      top_dwells    <= '0;
      top_fc        <= '0;
      fine_timer    <= '0;
      pushed_low    <= 1'b0;
      pushed_high   <= 1'b0;
      pstep         <= '0;
      step_timer    <= '0;
      monitor_timer <= '0;
      slip_count    <= '0;
      no_single     <= '0;
      ramp          <= '0;
      ramp_i        <= '0;
      ramp_wait     <= '0;
      ramp_up       <= 1'b0;
      ramp_weight   <= '0;
      retest_timer  <= '0;
      silent        <= '0;
      no_data       <= 1'b0;
      no_data_seen  <= 1'b0;
      over_range    <= 1'b0;
      under_range   <= 1'b0;
      band          <= 1'b0;
      restart_pending <= 1'b0;
      restart_quiet   <= 1'b0;
      restart_lower   <= 1'b0;
    end else begin
      // no data holds the search at code 0. A band excluded by band_mode restarts the search,
      // as does the upper band's under-range hold once the lower band is allowed.
      restart = restart_request || no_data || silent_now || (wrong_band && !restart_pending);

      // loss of signal
      if (transitions != 0) begin
        silent  <= '0;
        no_data <= 1'b0;
      end else if (silent_now) begin
        no_data <= 1'b1;
      end else begin
        silent <= silent + 9'd1;
      end

      // a restart decided in one word takes effect in the next, to keep the fan-out off the
      // decision path
      if (restart_pending) begin
        if (restart_quiet)
          state <= ST_COARSE;
        else
          state <= ST_RESET;
        band          <= restart_lower;
        acc           <= '0;
        acc_i         <= ACC_MID;
        fll_held      <= 1'b0;
        settle        <= '0;
        dwell         <= '0;
        dwell_fc      <= 1'b0;
        quiet         <= '0;
        pattern_count <= '0;
        zero_dwells   <= '0;
        zero_edges    <= '0;
        stale         <= '0;
        fc_history    <= '0;
        fc_dwells     <= '0;
        top_dwells    <= '0;
        top_fc        <= '0;
        fine_timer    <= '0;
        pushed_low    <= 1'b0;
        pushed_high   <= 1'b0;
        pstep         <= '0;
        step_timer    <= '0;
        monitor_timer <= '0;
        slip_count    <= '0;
        no_single     <= '0;
        ramp          <= '0;
        ramp_i        <= '0;
        ramp_wait     <= '0;
        retest_timer  <= '0;
      end else begin
        case (state)
          ST_RESET: begin
            settle <= settle + 5'd1;
            if (settle == 5'(SETTLE_WORDS - 1))
              state <= ST_COARSE;
          end

          // coarse search from code 0, one code a dwell with fc_up
          ST_COARSE: begin
            dwell         <= dwell + 5'd1;
            dwell_fc      <= dwell_fc || (in_capture && fc_seen);
            pattern_count <= ({1'b0, pattern_count} + {1'b0, patterns} >= 6'(MIN_PATTERNS))
                             ? 5'(MIN_PATTERNS) : pattern_count + patterns;
            if (at_zero)
              zero_edges <= ({1'b0, zero_edges} + transitions >= 5'(RANGE_EDGES)) ? 4'(RANGE_EDGES)
                                                                                 : zero_edges + 4'(transitions);

            if (dwell_end) begin
              stepped = dwell_fc || (in_capture && fc_seen);
              dwell_fc <= 1'b0;

              if (at_zero) begin
                zero_dwells <= zero_dwells + 3'd1;
                if (zero_dwells == 3'(RANGE_DWELLS - 1)) begin
                  zero_dwells <= '0;
                  zero_edges  <= '0;
                end
              end

              if (at_top) begin
                top_dwells <= top_dwells + 7'd1;
                top_fc     <= top_fc + {6'd0, stepped};
              end

              // range test at code 0: the lower band, or the hold once in it; too few
              // transitions for the test count as no data
              if (range_end && !range_low) begin
                sparse = 1'b1;
              end else if (range_low && !band && !upper_only) begin
                to_lower = 1'b1;
                restart  = 1'b1;
              end else if (range_low) begin
                set_under = 1'b1;
                state        <= ST_UNDER;
                retest_timer <= '0;
              end else if (at_top && top_dwells == 7'(TOP_DWELLS - 1)) begin
                // above the lower band's reach the restart alone returns to the upper band
                if (top_fc + {6'd0, stepped} > 7'(TOP_DWELLS / 2)) begin
                  set_over = !band || lower_only;
                  restart  = 1'b1;
                end else begin
                  state <= ST_FINE;
                end
              end else if (stepped) begin
                acc           <= acc_add(acc, 20'sd2048);
                quiet         <= '0;
                pattern_count <= '0;
                zero_dwells   <= '0;
                zero_edges    <= '0;
                stale         <= '0;
              end else if (quiet_full && !at_zero) begin
                // four windows with neither fc_up nor '0101' mean a ring far too fast
                if (pattern_count >= 5'(MIN_PATTERNS)) begin
                  state <= ST_FINE;
                  stale <= '0;
                end else if (stale == 2'(STALE_WINDOWS - 1)) begin
                  restart = 1'b1;
                end else begin
                  stale <= stale + 2'd1;
                end
                quiet         <= '0;
                pattern_count <= '0;
              end else if (!at_zero) begin
                quiet <= quiet + 9'(DWELL_WORDS);
              end
            end
          end

          // fine loop: one 1/128 code step a move; frequency lock freezes fcode
          ST_FINE: begin
            if (!fll_held) begin
              // the coarse detector stays on; fc_up in 28 of the last 32 dwells means a slow ring, because
              // at the fine search's own target it already fires in 40 to 50 % of dwells
              dwell    <= dwell + 5'd1;
              dwell_fc <= dwell_fc || (in_capture && fc_seen);
              if (dwell_end) begin
                stepped        = dwell_fc || (in_capture && fc_seen);
                dwell_fc       <= 1'b0;
                fc_history     <= {fc_history[FC_DWELLS-2:0], stepped};
                fc_dwells_next = fc_dwells + {5'd0, stepped} - {5'd0, fc_history[FC_DWELLS-1]};
                fc_dwells      <= fc_dwells_next;
              end

              stepped_acc = acc_add(acc, fine_step_q);
              acc         <= stepped_acc;
              fine_timer  <= fine_timer + 14'd1;
              pushed_low  <= stepped_acc == 18'd0 && (pushed_low || fine_down_q);
              pushed_high <= stepped_acc == ACC_TOP && (pushed_high || fine_up_q);

              if (fine_lock) begin
                acc   <= {acc[17:11] + {6'd0, round_up}, 11'd0};
                acc_i <= handover_i;
                if (hold_fll) begin
                  fll_held <= 1'b1;
                end else begin
                  state <= ST_PHASE;
                end
              end else if (fc_dwells_next >= 6'(FC_RETURN) && at_top) begin
                // the search returns at the top code only when the rate lies beyond the reach
                set_over = !band || lower_only;
                restart  = 1'b1;
              end else if (fc_dwells_next >= 6'(FC_RETURN)) begin
                state         <= ST_COARSE;
                acc           <= {acc[17:11], 11'd0};
                quiet         <= '0;
                pattern_count <= '0;
                zero_dwells   <= '0;
                zero_edges    <= '0;
                stale         <= '0;
                top_dwells    <= '0;
                top_fc        <= '0;
                fine_timer    <= '0;
                pushed_low    <= 1'b0;
                pushed_high   <= 1'b0;
                fc_history    <= '0;
                fc_dwells     <= '0;
              end else if (fine_timer == 14'(FINE_WORDS - 1)) begin
                pinned_low  = pushed_low && stepped_acc == 18'd0;
                pinned_high = pushed_high && stepped_acc == ACC_TOP;
                to_lower    = pinned_low && !band && !upper_only;
                set_under   = pinned_low && (band || upper_only);
                set_over    = pinned_high && (!band || lower_only);
                restart     = 1'b1;
              end
            end else if (!hold_fll) begin
              fll_held <= 1'b0;
              state    <= ST_PHASE;
            end
          end

          // phase loop: proportional step halved every 1024 words, integral path, re-centring
          ST_PHASE, ST_TRACK: begin
            if (ramp != 0) begin
              acc  <= acc_add(acc, ramp_step_f);
              ramp <= ramp - 10'd1;
            end
            if (ramp_wait != 0)
              ramp_wait <= ramp_wait - 5'd1;
            else if (ramp_i != 0)
              ramp_i <= ramp_i - 10'd1;

            if (!ramp_busy && acc_i >= RECENTRE_HIGH && !at_top) begin
              ramp        <= 10'(RAMP_WORDS);
              ramp_i      <= 10'(RAMP_WORDS);
              ramp_wait   <= band ? ramp_lag >> 1 : ramp_lag;
              ramp_up     <= 1'b1;
              ramp_weight <= k_fi;
            end else if (!ramp_busy && acc_i < RECENTRE_LOW && !at_zero) begin
              ramp        <= 10'(RAMP_WORDS);
              ramp_i      <= 10'(RAMP_WORDS);
              ramp_wait   <= band ? ramp_lag >> 1 : ramp_lag;
              ramp_up     <= 1'b0;
              ramp_weight <= k_fi_down;
            end else if (!ramp_busy && state == ST_PHASE) begin
              step_timer <= step_timer + 10'd1;
              if (step_timer == 10'(STEP_WORDS - 1)) begin
                if (pstep == 3'd4)
                  state <= ST_TRACK;
                else
                  pstep <= pstep + 3'd1;
              end
            end
            acc_i <= integral_next;

            monitor_timer <= monitor_timer + 10'd1;
            slip_count    <= window_done ? '0 : slip_count + {4'd0, slips};
            if (transitions != 0)
              no_single <= isolated ? '0 : no_single + 11'd1;

            if (lost_lock)
              restart = 1'b1;
          end

          // under-range hold: a dwell with the coarse detector every 1024 words
          ST_UNDER: begin
            retest_timer <= (retest_timer == 10'(RETEST_WORDS - 1)) ? '0 : retest_timer + 10'd1;
            if (retest_timer == '0)
              dwell_fc <= 1'b0;
            else if (retest_timer >= 10'(CAPTURE_FROM) && retest_timer < 10'(DWELL_WORDS) && fc_seen)
              dwell_fc <= 1'b1;
            if (retest_timer == 10'(DWELL_WORDS) && dwell_fc)
              restart = 1'b1;
          end

          default: restart = 1'b1;
        endcase
      end

      if (sparse)
        no_data <= 1'b1;

      restart_pending <= restart;
      restart_quiet   <= no_data || silent_now;
      restart_lower   <= to_lower || lower_only;

      // sticky flags: set wins over a clear in the same word
      over_range   <= set_over || (over_range && !clear_over);
      under_range  <= set_under || (under_range && !clear_under);
      no_data_seen <= no_data || silent_now || sparse || (no_data_seen && !clear_no_data);
    end
  end

  // steps are taken one word after they are formed; the integral path's share of a
  // re-centring follows the frequency code's by that word and ramp_wait
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fine_step_q <= '0;
      fine_up_q   <= 1'b0;
      fine_down_q <= 1'b0;
      step_i_q      <= '0;
      step_i_over_q <= -$signed({3'b000, ACC_TOP}) - 21'sd1;
      remainder_q   <= '0;
      product_bit   <= '0;
      product       <= '0;
      term          <= '0;
      weight_left   <= '0;
      moved_q       <= '0;
      handover_i    <= ACC_MID;
    end else begin
      remainder_q <= remainder;
      product_bit <= product_bit + 3'd1;
      if (product_bit == 3'd0) begin
        product     <= handover_weight[0] ? 20'(remainder_q) : '0;
        term        <= 20'(remainder_q) <<< 1;
        weight_left <= handover_weight >> 1;
      end else if (product_bit != 3'd7) begin
        if (weight_left[0])
          product <= product + term;
        term        <= term <<< 1;
        weight_left <= weight_left >> 1;
      end
      if (product_bit == 3'd7)
        moved_q <= product;
      handover_i  <= acc_add(ACC_MID, moved_q);
      fine_step_q <= fine_run ? fine_step : '0;
      fine_up_q   <= fine_run && fine_up != 0;
      fine_down_q <= fine_run && fine_down != 0;
      if ((state == ST_PHASE || state == ST_TRACK) && !restart_pending)
        step_i_q <= integral_step + (ramp_i != 0 && ramp_wait == 0 ? ramp_step_i : 20'sd0);
      else
        step_i_q <= '0;
      if ((state == ST_PHASE || state == ST_TRACK) && !restart_pending)
        step_i_over_q <= 21'(integral_step) + 21'(ramp_i != 0 && ramp_wait == 0 ? ramp_step_i : 20'sd0)
                         - $signed({3'b000, ACC_TOP}) - 21'sd1;
      else
        step_i_over_q <= -$signed({3'b000, ACC_TOP}) - 21'sd1;
    end

  // codes
  assign dsm_f_on = (state == ST_FINE && !fll_held) || ramp != 0;

  wk_dsm dsm_f (
    .clk(clk), .rst_n(rst_n), .enable(dsm_f_on),
    .whole(acc[17:11]), .fraction(acc[10:4]), .code(fcode)
  );

  wk_dsm dsm_i (
    .clk(clk), .rst_n(rst_n), .enable(1'b1),
    .whole(acc_i[17:11]), .fraction(acc_i[10:4]), .code(icode)
  );

  assign pd_en     = state == ST_PHASE || state == ST_TRACK;
  assign cfd_en    = state == ST_COARSE || fine_run || (state == ST_UNDER && retest_timer < 10'(DWELL_WORDS));
  assign cfd_clr   = state == ST_RESET || ((state == ST_COARSE || fine_run) && dwell < 5'(CLEAR_WORDS))
                     || (state == ST_UNDER && retest_timer < 10'(CLEAR_WORDS));
  assign acq_en    = state == ST_FINE || state == ST_PHASE || state == ST_TRACK;
  assign fine_run  = state == ST_FINE && !fll_held;
  assign freq_lock = (state == ST_FINE && fll_held) || state == ST_PHASE || state == ST_TRACK;
  assign tracking  = state == ST_TRACK;

endmodule
