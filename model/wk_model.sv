// One rising edge of tick is one period of the samplers' clock: a ring period in the upper band,
// two in the lower. Every sample instant follows the ring's own phase.

module wk_model (
  input  logic        tick,
  input  logic        pclk, presetn, psel, penable, pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready, pslverr,
  output real         t_now_ui,
  output logic [2:0]  state,
  output logic        freq_lock, tracking,
  output logic        band
);

  // corner parameters
  localparam int NSTEP = 4096;
  localparam int NBUF = 1024;
  localparam int NISTEP = 4096;
  localparam int NIBUF = 512;
  // integral DAC step shapes: 0 any step, 1..6 the major carries 31/32, 32/31, 63/64, 64/63, 95/96, 96/95
  localparam int NSHAPE = 7;

  real f_code [0:127];
  real ki_code [0:127];
  real kp_code [0:127][0:4];
  real tau_dac, df_dvdd, df_dtemp, vdd_ref, temp_ref;
  real step_dt, step_v0, step_end;
  real step_v [0:NSTEP-1];
  int  step_n;
  real istep_dt [0:NSHAPE-1];
  real istep_area [0:NSHAPE-1][0:NISTEP];
  int  istep_n [0:NSHAPE-1];
  real offset_v [0:5];
  real noise_v, x45_ui, x225_ui, fire_ratio;

  // scenario
  real rate0, rate1, t_rate, idle_until, idle_from, idle_level, rj_ui, sj_ui, sj_hz, ring_jitter_s;
  real vdd0, vdd1, temp0, temp1, t_drift0, t_drift1, start_phase;
  real sj_delay_ui, t_sj0;
  int  relative, track_seen;
  int  poly, seed;
  int  force_on, force_fcode, force_icode, force_pstep, force_pd_en, force_acq_en, force_band;
  int  force_icode1;
  real t_icode1;
  int  dsample_log;
  int  log_fd, dlog_fd;

  // ring state
  real t_period;        // start of the current sampling period (D0 instant)
  real period_s;
  real lnf_dac, icode_dac;
  real ic_t [0:NIBUF-1];
  real ic_d [0:NIBUF-1];
  int  ic_s [0:NIBUF-1];
  int  ic_head, ic_tail;
  real ic_last;
  longint n_period;
  int  el_a, el_b, el_b_prev;
  logic d0, x0, e0, d1, x1, e1, d1_prev, e1_prev;
  logic [7:0]  dword, eword, xword;
  logic [7:0]  dnext, enext, xnext;
  real v_d0, v_d1;

  // data source
  real tr_t [0:NBUF-1];
  real tr_a [0:NBUF-1];
  int  tr_head, tr_tail;
  real rise_t [0:NBUF-1];
  int  rise_head, rise_tail;
  real t_gen, level_final, level_now;
  logic [30:0] lfsr;
  logic bit_prev;
  int  data_on_prev;
  real vmid, vhalf;
  real t50;

  // logic ports
  logic        wclk, rst_n;
  logic [7:0]  dout, eout, xout;
  logic [3:0]  fc_up, fc_flag;
  logic [6:0]  fcode, icode;
  logic [2:0]  pstep;
  logic        pd_en, cfd_en, cfd_clr, acq_en, wck;
  logic [15:0] rx_data;
  logic        no_data, over_range, under_range, band_logic, ff_up, ff_dn;
  int          ffu_count, ffd_count;
  logic        wck_q;

  wk_logic u_logic (
    .wclk, .rst_n, .dout, .eout, .xout, .fc_up,
    .fcode, .icode, .pstep, .pd_en, .cfd_en, .cfd_clr, .acq_en,
    .wck, .rx_data, .state, .freq_lock, .tracking, .no_data, .over_range, .under_range,
    .band(band_logic), .ff_up, .ff_dn,
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr
  );

  assign band = (force_on != 0) ? force_band != 0 : band_logic;

  // uniform (0,1) and gaussian from xorshift64*, one stream each for data, samplers and ring
  localparam int DATA = 0, NOISE = 1, RING = 2;
  logic [63:0] rng [0:2];

  function automatic real uniform(int stream);
    logic [63:0] x;
    x = rng[stream];
    x = x ^ (x >> 12);
    x = x ^ (x << 25);
    x = x ^ (x >> 27);
    rng[stream] = x;
    x = x * 64'h2545F4914F6CDD1D;
    return (real'(x[63:11]) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss(int stream);
    real u1, u2;
    u1 = uniform(stream);
    u2 = uniform(stream);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // step response, normalised 0..1 from v0 to its settled value
  function automatic real g_step(real t);
    real x, fr;
    int  i;
    if (t <= 0.0) return 0.0;
    x = t / step_dt;
    if (x >= real'(step_n - 1)) return 1.0;
    i = int'($floor(x));
    fr = x - real'(i);
    return ((step_v[i] + fr * (step_v[i+1] - step_v[i])) - step_v0) / (step_end - step_v0);
  endfunction

  // area of an integral DAC step of one shape still missing, from the step to t after it
  function automatic real missing_area(int s, real t);
    real x, fr;
    int  i;
    if (t <= 0.0) return 0.0;
    x = t / istep_dt[s];
    if (x >= real'(istep_n[s])) return istep_area[s][istep_n[s]];
    i = int'($floor(x));
    fr = x - real'(i);
    return istep_area[s][i] + fr * (istep_area[s][i+1] - istep_area[s][i]);
  endfunction

  // shape of the one-LSB step from k to k + dir: a major carry's own, or 0
  function automatic int carry_shape(int k, int dir);
    int low;
    low = (dir > 0) ? k : k - 1;
    if (low == 31) return (dir > 0) ? 1 : 2;
    if (low == 63) return (dir > 0) ? 3 : 4;
    if (low == 95) return (dir > 0) ? 5 : 6;
    return 0;
  endfunction

  task automatic push_step(real t, real d, int s);
    ic_t[ic_head] = t;
    ic_d[ic_head] = d;
    ic_s[ic_head] = s;
    ic_head = (ic_head + 1) % NIBUF;
    if (ic_head == ic_tail) $fatal(1, "wk_model: more than %0d integral DAC steps in flight", NIBUF);
  endtask

  task automatic read_shape(int fd, int s);
    int r, i;
    real g;
    r = $fscanf(fd, "%d %f", istep_n[s], istep_dt[s]);
    if (r != 2 || istep_n[s] > NISTEP || istep_n[s] < 1 || istep_dt[s] <= 0.0) begin
      $fatal(1, "wk_model: integral DAC step %0d of %0d points", s, istep_n[s]);
    end
    istep_area[s][0] = 0.0;
    for (i = 0; i < istep_n[s]; i++) begin
      r = $fscanf(fd, "%f", g);
      istep_area[s][i+1] = istep_area[s][i] + (1.0 - g) * istep_dt[s];
    end
  endtask

  // differential voltage at the sampler inputs
  function automatic real v_in(real t);
    real acc;
    int  k;
    acc = level_final;
    for (k = tr_tail; k != tr_head; k = (k + 1) % NBUF)
      acc = acc - tr_a[k] * (1.0 - g_step(t - tr_t[k]));
    return vmid + vhalf * acc;
  endfunction

  function automatic real rate_at(real t);
    return (t < t_rate) ? rate0 : rate1;
  endfunction

  function automatic real vdd_at(real t);
    if (t <= t_drift0) return vdd0;
    if (t >= t_drift1) return vdd1;
    return vdd0 + (vdd1 - vdd0) * (t - t_drift0) / (t_drift1 - t_drift0);
  endfunction

  function automatic real temp_at(real t);
    if (t <= t_drift0) return temp0;
    if (t >= t_drift1) return temp1;
    return temp0 + (temp1 - temp0) * (t - t_drift0) / (t_drift1 - t_drift0);
  endfunction

  // input phase of the test's sinusoidal jitter, in UI
  function automatic real sj_at(real t);
    if (t < t_sj0) return 0.0;
    return sj_ui * $sin(6.283185307179586 * sj_hz * (t - t_sj0));
  endfunction

  function automatic logic prbs_next();
    logic b;
    if (poly == 31) begin
      b = lfsr[30] ^ lfsr[27];
      lfsr = {lfsr[29:0], b};
    end else begin
      b = lfsr[6] ^ lfsr[5];
      lfsr = {24'd0, lfsr[5:0], b};
    end
    return b;
  endfunction

  // push transitions until t_until; an idle input holds idle_level (0 is 0 V differential)
  task automatic generate_data(real t_until);
    real ui, te, level, a;
    logic b;
    int on;
    while (t_gen < t_until) begin
      ui = 1.0 / rate_at(t_gen);
      on = (t_gen >= idle_until && t_gen < idle_from) ? 1 : 0;
      if (on != 0) begin
        b = prbs_next();
        level = b ? 1.0 : -1.0;
      end else begin
        b = bit_prev;
        level = idle_level;
      end
      a = level - level_now;
      if (a != 0.0) begin
        te = t_gen;
        if (on != 0 && data_on_prev != 0)
          te = te + (rj_ui * gauss(DATA) + sj_at(t_gen)) * ui;
        tr_t[tr_head] = te;
        tr_a[tr_head] = a;
        tr_head = (tr_head + 1) % NBUF;
        if (a > 0.0 && level > 0.0) begin
          rise_t[rise_head] = te + t50;
          rise_head = (rise_head + 1) % NBUF;
        end
        level_now = level;
        level_final = level;
      end
      bit_prev = b;
      data_on_prev = on;
      t_gen = t_gen + ui;
    end
  endtask

  task automatic prune(real t);
    while (tr_tail != tr_head && ((tr_head - tr_tail + NBUF) % NBUF) > 1 &&
           t - tr_t[tr_tail] > step_dt * real'(step_n))
      tr_tail = (tr_tail + 1) % NBUF;
    while (rise_tail != rise_head && t - rise_t[rise_tail] > 4.0 * period_s)
      rise_tail = (rise_tail + 1) % NBUF;
  endtask

  function automatic logic sample(real t, int which);
    return (v_in(t) + offset_v[which] + noise_v * gauss(NOISE)) > 0.0;
  endfunction

  // early/late of one pair: +1 late (ring must speed up), -1 early
  function automatic int pd_pair(logic da, logic e, logic db);
    if (da == db) return 0;
    return (e == db) ? 1 : -1;
  endfunction

  function automatic int rises_in(real t0, real t1);
    int k, n;
    n = 0;
    for (k = rise_tail; k != rise_head; k = (k + 1) % NBUF)
      if (rise_t[k] >= t0 && rise_t[k] < t1) n = n + 1;
    return n;
  endfunction

  task automatic read_params(string path);
    int fd, r, i, j, from, to;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $fatal(1, "wk_model: cannot open %s", path);
    end
    for (i = 0; i < 128; i++) r = $fscanf(fd, "%f", f_code[i]);
    for (i = 0; i < 128; i++) r = $fscanf(fd, "%f", ki_code[i]);
    for (i = 0; i < 128; i++)
      for (j = 0; j < 5; j++) r = $fscanf(fd, "%f", kp_code[i][j]);
    r = $fscanf(fd, "%f %f %f %f %f", tau_dac, df_dvdd, df_dtemp, vdd_ref, temp_ref);
    r = $fscanf(fd, "%d %f %f", step_n, step_dt, step_v0);
    if (step_n > NSTEP || step_n < 2) begin
      $fatal(1, "wk_model: step response of %0d points", step_n);
    end
    for (i = 0; i < step_n; i++) r = $fscanf(fd, "%f", step_v[i]);
    read_shape(fd, 0);
    for (i = 1; i < NSHAPE; i++) begin
      r = $fscanf(fd, "%d %d", from, to);
      if (r != 2 || carry_shape(from, to - from) != i || (to - from) * (to - from) != 1) begin
        $fatal(1, "wk_model: carry step %0d is %0d -> %0d", i, from, to);
      end
      read_shape(fd, i);
    end
    for (i = 0; i < 6; i++) r = $fscanf(fd, "%f", offset_v[i]);
    r = $fscanf(fd, "%f %f %f %f", noise_v, x45_ui, x225_ui, fire_ratio);
    if (r != 4) begin
      $fatal(1, "wk_model: params file ends early");
    end
    $fclose(fd);
    step_end = step_v[step_n - 1];
  endtask

  function automatic real plus_real(string name, real dflt);
    real v;
    if ($value$plusargs({name, "=%f"}, v)) return v;
    return dflt;
  endfunction

  function automatic int plus_int(string name, int dflt);
    int v;
    if ($value$plusargs({name, "=%d"}, v)) return v;
    return dflt;
  endfunction

  initial begin
    string ppath, lpath, dpath;
    int i;
    if (!$value$plusargs("params=%s", ppath)) begin
      $fatal(1, "wk_model: +params= missing");
    end
    read_params(ppath);
    rate0 = plus_real("rate", 1.25e9);
    rate1 = plus_real("rate1", rate0);
    t_rate = plus_real("t_rate", 1.0e9);
    idle_until = plus_real("idle_until", 0.0);
    idle_from = plus_real("idle_from", 1.0e9);
    idle_level = plus_real("idle_level", -1.0);
    rj_ui = plus_real("rj", 0.05);
    sj_ui = plus_real("sj", 0.0);
    sj_hz = plus_real("sj_hz", 1.0);
    ring_jitter_s = plus_real("ring_jitter", 0.0);
    vdd0 = plus_real("vdd0", vdd_ref);
    vdd1 = plus_real("vdd1", vdd0);
    temp0 = plus_real("temp0", temp_ref);
    temp1 = plus_real("temp1", temp0);
    t_drift0 = plus_real("t_drift0", 1.0e9);
    t_drift1 = plus_real("t_drift1", 2.0e9);
    start_phase = plus_real("phase", 0.0);
    relative = plus_int("relative", 0);
    sj_delay_ui = plus_real("sj_delay", 0.0);
    t_sj0 = (relative != 0) ? 1.0e9 : 0.0;
    track_seen = 0;
    poly = plus_int("poly", 7);
    seed = plus_int("seed", 1);
    noise_v = plus_real("noise_scale", 1.0) * noise_v;
    x45_ui = plus_real("x45", x45_ui);
    x225_ui = plus_real("x225", x225_ui);
    force_on = plus_int("force", 0);
    force_fcode = plus_int("fcode", 0);
    force_icode = plus_int("icode", 64);
    force_icode1 = plus_int("icode1", force_icode);
    t_icode1 = plus_real("t_icode1", 1.0e9);
    force_pstep = plus_int("pstep", 0);
    force_pd_en = plus_int("pd_en", 1);
    force_acq_en = plus_int("acq_en", 0);
    force_band = plus_int("fband", 0);
    dsample_log = plus_int("dlog", 0);
    if (!$value$plusargs("log=%s", lpath)) lpath = "model.log";
    log_fd = $fopen(lpath, "w");
    if (dsample_log != 0) begin
      if (!$value$plusargs("dlogfile=%s", dpath)) dpath = "dsamples.log";
      dlog_fd = $fopen(dpath, "w");
    end

    rng[DATA] = 64'h9E3779B97F4A7C15 ^ {32'd0, seed};
    rng[NOISE] = 64'hD1B54A32D192ED03 ^ {32'd1, seed};
    rng[RING] = 64'hA0761D6478BD642F ^ {32'd2, seed};
    for (i = 0; i < 10; i++) begin
      void'(uniform(DATA));
      void'(uniform(NOISE));
      void'(uniform(RING));
    end
    lfsr = (poly == 31) ? 31'h7FFFFFFF ^ 31'(seed * 7919) : 31'h7F;
    if (lfsr == 0) lfsr = 31'h1;

    vmid = 0.5 * (step_v0 + step_end);
    vhalf = 0.5 * (step_end - step_v0);
    t50 = 0.0;
    for (i = 0; i < step_n; i++)
      if (t50 == 0.0 && step_v[i] >= vmid) t50 = step_dt * real'(i);

    tr_head = 0; tr_tail = 0; rise_head = 0; rise_tail = 0;
    level_now = 0.0; level_final = 0.0; bit_prev = 0; data_on_prev = 0;
    t_gen = 0.0;

    lnf_dac = $ln(f_code[force_on != 0 ? force_fcode : 0]);
    icode_dac = (force_on != 0) ? real'(force_icode) : 64.0;
    ic_last = icode_dac;
    ic_head = 0; ic_tail = 0;
    period_s = ((force_on != 0 && force_band != 0) ? 2.0 : 1.0) / f_code[0];
    t_period = t50 + start_phase / rate0;
    n_period = 0;
    el_a = 0; el_b = 0; el_b_prev = 0;
    d1_prev = 0; e1_prev = 0;
    dword = 0; eword = 0; xword = 0;
    dout = 0; eout = 0; xout = 0; wclk = 0; rst_n = 0;
    fc_flag = 0; fc_up = 0;
    ffu_count = 0; ffd_count = 0; wck_q = 0;
    t_now_ui = 0.0;
  end

  // one sampling period a tick
  always @(posedge tick) begin : period
    int   code, ps, pd, acq, slot, x, divide, k, dir, plain;
    real  lnf, a_dac, ic, t0, tw, half1, half2, miss;

    // schedules of the relative cases start at the first tracking instant
    if (tracking && track_seen == 0) begin
      track_seen = 1;
      if (relative != 0) begin
        t_rate = t_period + t_rate / rate0;
        idle_from = t_period + idle_from / rate0;
        t_drift0 = t_period + t_drift0 / rate0;
        t_drift1 = t_period + t_drift1 / rate0;
        t_sj0 = t_period + sj_delay_ui / rate0;
      end
    end

    code = (force_on != 0) ? force_fcode : int'(fcode);
    ic   = (force_on != 0) ? real'((t0 >= t_icode1) ? force_icode1 : force_icode) : real'(icode);
    ps   = (force_on != 0) ? force_pstep : int'(pstep);
    pd   = (force_on != 0) ? force_pd_en : int'(pd_en);
    acq  = (force_on != 0) ? force_acq_en : int'(acq_en);
    divide = band ? 2 : 1;
    if (ps > 4) ps = 4;

    // data up to two periods ahead, then D0 of this period
    t0 = t_period;
    generate_data(t0 + 2.5 * period_s + step_dt * real'(step_n));
    prune(t0);
    d0 = sample(t0, 0);
    if (dsample_log != 0) v_d0 = v_in(t0);
    el_b_prev = el_b;
    el_b = pd_pair(d1_prev, e1_prev, d0);

    // ring: DAC filters, integral and proportional paths, drift; the lower band's samplers take
    // the ring divided by two, so a period spans two ring periods, each with its own jitter
    a_dac = 1.0 - $exp(-period_s / tau_dac);
    lnf_dac = lnf_dac + a_dac * ($ln(f_code[code]) - lnf_dac);

    // integral DAC: every icode step arrives along its measured step, each major carry crossed
    // along its own, and the part still missing is averaged over this period (the last period's
    // length)
    if (ic != ic_last) begin
      dir = (ic > ic_last) ? 1 : -1;
      plain = 0;
      for (k = int'(ic_last); k != int'(ic); k = k + dir) begin
        if (carry_shape(k, dir) != 0) push_step(t0, real'(dir), carry_shape(k, dir));
        else plain = plain + dir;
      end
      if (plain != 0) push_step(t0, real'(plain), 0);
      ic_last = ic;
    end
    while (ic_tail != ic_head && t0 - ic_t[ic_tail] >= istep_dt[ic_s[ic_tail]] * real'(istep_n[ic_s[ic_tail]]))
      ic_tail = (ic_tail + 1) % NIBUF;
    miss = 0.0;
    for (k = ic_tail; k != ic_head; k = (k + 1) % NIBUF)
      miss = miss + ic_d[k] * (missing_area(ic_s[k], t0 + period_s - ic_t[k])
                               - missing_area(ic_s[k], t0 - ic_t[k]));
    icode_dac = ic - miss / period_s;
    lnf = lnf_dac + ki_code[code] * (icode_dac - 64.0)
        + df_dvdd * (vdd_at(t0) - vdd_ref) + df_dtemp * (temp_at(t0) - temp_ref);
    if (pd != 0)
      lnf = lnf + 0.5 * kp_code[code][ps] * (real'(el_a) + 0.5 * real'(el_b_prev + el_b));
    half1 = 1.0 / $exp(lnf) + ring_jitter_s * gauss(RING);
    if (divide == 2) begin
      half2 = 1.0 / $exp(lnf) + ring_jitter_s * gauss(RING);
    end else begin
      half1 = 0.5 * half1;
      half2 = half1;
    end
    period_s = half1 + half2;

    // the other five samples of the period
    x0 = acq != 0 ? sample(t0 + x45_ui * half1, 4) : x0;
    e0 = sample(t0 + 0.5 * half1, 1);
    d1 = sample(t0 + half1, 2);
    if (dsample_log != 0) v_d1 = v_in(t0 + half1);
    x1 = acq != 0 ? sample(t0 + half1 + x225_ui * half2, 5) : x1;
    e1 = sample(t0 + half1 + 0.5 * half2, 3);
    el_a = pd_pair(d0, e0, d1);
    d1_prev = d1;
    e1_prev = e1;

    if (dsample_log != 0) begin
      $fwrite(dlog_fd, "%.6e %.6e %d %.6e %.6e %d\n",
              t0, v_d0, d0, t0 + half1, v_d1, d1);
    end

    // coarse detector: windows of CKx/2 on even periods, one sampling period long less its shortfall
    if (cfd_clr) fc_flag = 0;
    else if (cfd_en && n_period[0] == 1'b0) begin
      for (x = 0; x < 4; x++) begin
        tw = t0 + 0.25 * real'(x) * period_s;
        if (rises_in(tw, tw + fire_ratio * period_s) >= 2) fc_flag[x] = 1'b1;
      end
    end
    fc_up <= fc_flag;

    // demux: bits in arrival order, the word loaded on the falling wclk edge
    slot = int'(n_period % 4);
    dnext[2*slot] = d0;  dnext[2*slot+1] = d1;
    enext[2*slot] = e0;  enext[2*slot+1] = e1;
    xnext[2*slot] = x0;  xnext[2*slot+1] = x1;
    if (slot == 3) begin
      dword = dnext;
      eword = enext;
      xword = xnext;
    end
    if (slot == 1) begin
      dout <= dword;
      eout <= eword;
      xout <= xword;
      wclk <= 1'b0;
    end
    if (slot == 3) wclk <= 1'b1;
    if (n_period == 64) rst_n <= 1'b1;

    // log once a word clock
    wck_q <= wck;
    if (wck && !wck_q) begin
      if (ff_up) ffu_count = ffu_count + 1;
      if (ff_dn) ffd_count = ffd_count + 1;
      $fwrite(log_fd, "%.9e %0d %.6f %.6f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.6f %.4f %0d %0d\n",
              t0, n_period, (t0 - t50) * rate_at(t0) - 2.0 * real'(n_period), sj_at(t0 - t50),
              state, fcode, icode, pstep, freq_lock, tracking, no_data, over_range, under_range,
              ffu_count, ffd_count, pd_en, acq_en, $exp(lnf), vdd_at(t0), fc_up, divide - 1);
    end

    n_period = n_period + 1;
    t_period = t0 + period_s;
    t_now_ui = t_now_ui + period_s * rate_at(t0);
  end

  final begin
    $fclose(log_fd);
    if (dsample_log != 0) $fclose(dlog_fd);
  end

endmodule
