// ----------------------------------------------------------------------------
// unit_tb.sv  Unit checks: trim, thermometer, counts, dither, tracking, sequencer
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module unit_tb;
  logic clk = 1'b0;
  always #20 clk = ~clk;
  logic rstn = 1'b0;

  int checks = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  // trimcalc
  logic        start = 1'b0;
  logic [11:0] c_l = '0, c_h = '0;
  logic [9:0]  k = '0;
  logic        done, err;
  logic [4:0]  trim;

  trimcalc u_trimcalc (
    .clk(clk), .rstn(rstn), .start(start), .c_l(c_l), .c_h(c_h), .k(k),
    .done(done), .err(err), .trim(trim)
  );

  // the rule, in wide integers; -1 for an error
  function automatic int rule(input int cl, input int ch, input int kk);
    longint q;
    if (ch <= cl) return -1;
    q = (2 * longint'(kk) * (ch + cl) + 64 * longint'(ch - cl)) / (128 * longint'(ch - cl));
    q = q - 1;
    if (q < 0) q = 0;
    if (q > 31) q = 31;
    return int'(q);
  endfunction

  // one calculation through the module
  task automatic run_trim(input int cl, input int ch, input int kk, output int got);
    int n = 0;
    @(negedge clk);
    c_l = 12'(cl); c_h = 12'(ch); k = 10'(kk); start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (!done) begin
      @(negedge clk);
      n++;
      if (n > 40) $fatal(1, "trimcalc: no done after 40 cycles");
    end
    got = err ? -1 : int'(trim);
  endtask

  int known_total = 0;
  task automatic known(input int cl, input int ch, input int kk, input int want);
    int got;
    run_trim(cl, ch, kk, got);
    known_total++;
    check(got == want && rule(cl, ch, kk) == want,
          $sformatf("known C_L %0d C_H %0d K %0d: module %0d, rule %0d, want %0d",
                     cl, ch, kk, got, rule(cl, ch, kk), want));
  endtask

  int swept = 0;
  task automatic against_rule(input int cl, input int ch, input int kk);
    int got;
    if (kk < 0 || kk > 1023) return;
    run_trim(cl, ch, kk, got);
    swept++;
    check(got == rule(cl, ch, kk),
          $sformatf("C_L %0d C_H %0d K %0d: module %0d, rule %0d", cl, ch, kk, got, rule(cl, ch, kk)));
  endtask

  // K on both sides of each half-integer of K (C_H + C_L) / (64 (C_H - C_L))
  task automatic boundaries(input int cl, input int ch);
    longint s = ch + cl, d = ch - cl, kb;
    for (int m = 1; m <= 33; m++) begin
      kb = (32 * d * (2 * m - 1) + s - 1) / s;
      against_rule(cl, ch, int'(kb));
      against_rule(cl, ch, int'(kb) - 1);
    end
  endtask

  // thermo
  logic [4:0]  band;
  logic [31:1] t;
  thermo u_thermo (.band(band), .t(t));

  // dither, three ramp lengths
  localparam int NRAMP = 3;
  function automatic int ramp_of(input int i);
    case (i)
      0:       return 64;
      1:       return 48;
      default: return 16;
    endcase
  endfunction

  logic                  d_run = 1'b0, d_faster = 1'b0, d_slower = 1'b0;
  logic [4:0]            d_band = 5'd10;
  logic [NRAMP-1:0][4:0] d_shown;
  logic [NRAMP-1:0]      d_busy, d_commit_faster, d_commit_slower;

  for (genvar i = 0; i < NRAMP; i++) begin : g_dither
    dither #(.RAMP(ramp_of(i))) u_dither (
      .clk(clk), .rstn(rstn), .run(d_run),
      .step_faster(d_faster), .step_slower(d_slower), .band(d_band),
      .band_shown(d_shown[i]), .busy(d_busy[i]),
      .commit_faster(d_commit_faster[i]), .commit_slower(d_commit_slower[i])
    );
  end

  // first-order sigma-delta, half an LSB in; 1 = new band
  function automatic bit ramp_bit(input int r, input int c);
    int acc = r / 2, sum = 0;
    bit over = 1'b0;
    for (int j = 0; j <= c; j++) begin
      sum  = acc + j;
      over = sum >= r;
      acc  = over ? sum - r : sum;
    end
    return over;
  endfunction

  // one step request, then 80 cycles sampled after each rising edge
  // Inputs change just after a sample, so the next edge takes them.
  int d_new_cycles [NRAMP];
  int d_busy_cycles [NRAMP];
  int d_commits [NRAMP];
  int d_commit_at [NRAMP];
  int d_wrong [NRAMP];
  int d_quarter [NRAMP][4];
  int d_first_new [NRAMP];
  task automatic ramp_run(input bit faster, input int b, input int stop_at, input int other_at);
    int band_new = faster ? b - 1 : b + 1;
    for (int i = 0; i < NRAMP; i++) begin
      d_new_cycles[i] = 0; d_busy_cycles[i] = 0; d_commits[i] = 0; d_commit_at[i] = -1;
      d_wrong[i] = 0; d_first_new[i] = -1;
      for (int q = 0; q < 4; q++) d_quarter[i][q] = 0;
    end
    @(negedge clk);
    d_band = 5'(b);
    d_faster = faster;
    d_slower = !faster;
    for (int n = 0; n < 80; n++) begin
      @(posedge clk);
      #1;
      for (int i = 0; i < NRAMP; i++) begin
        if (d_busy[i]) d_busy_cycles[i]++;
        if (d_commit_faster[i] || d_commit_slower[i]) begin
          d_commits[i]++;
          d_commit_at[i] = n;
          if (d_commit_faster[i] !== faster || d_commit_slower[i] !== !faster) d_wrong[i]++;
        end
        if (int'(d_shown[i]) == band_new) begin
          d_new_cycles[i]++;
          if (d_first_new[i] < 0) d_first_new[i] = n;
          if (n < 64) d_quarter[i][n / 16]++;
        end else if (int'(d_shown[i]) != b) begin
          d_wrong[i]++;
        end
        // bit for bit against the model, old band after it
        if (n < ramp_of(i) && n <= stop_at) begin
          if ((int'(d_shown[i]) == band_new) != ramp_bit(ramp_of(i), n)) d_wrong[i]++;
        end else if (int'(d_shown[i]) != b) begin
          d_wrong[i]++;
        end
      end
      // requests last one cycle
      d_faster = 1'b0;
      d_slower = 1'b0;
      // a second request while busy, the other way
      if (n == other_at) begin
        d_faster = !faster;
        d_slower = faster;
      end
      // run low for one cycle
      d_run = (n != stop_at);
    end
  endtask

  // cycles at the new band in the model, c = 0..last
  function automatic int ramp_sum(input int r, input int last);
    int total = 0;
    for (int c = 0; c <= last && c < r; c++) total += ramp_bit(r, c);
    return total;
  endfunction

  int dither_runs = 0;
  task automatic ramp_check(input bit faster, input int b);
    int r, want;
    ramp_run(faster, b, 1000, 1000);
    dither_runs++;
    for (int i = 0; i < NRAMP; i++) begin
      r = ramp_of(i);
      // the ramp c / R over c = 0..R-1 sums to (R - 1) / 2; rounded
      want = (r / 2 + r * (r - 1) / 2) / r;
      check(d_new_cycles[i] == want && want == r / 2,
            $sformatf("dither R %0d, band %0d %s: %0d cycles at the new band, want %0d",
                       r, b, faster ? "faster" : "slower", d_new_cycles[i], want));
      check(d_busy_cycles[i] == r && d_commits[i] == 1 && d_commit_at[i] == r - 1 && d_wrong[i] == 0,
            $sformatf("dither R %0d, band %0d %s: busy %0d, %0d commit at %0d, %0d wrong",
                       r, b, faster ? "faster" : "slower", d_busy_cycles[i], d_commits[i],
                       d_commit_at[i], d_wrong[i]));
    end
    // known answer, R 64: floor((32 + c (c + 1) / 2) / 64) at c = 15, 31, 47, 63
    check(d_quarter[0][0] == 2 && d_quarter[0][1] == 6 && d_quarter[0][2] == 10
          && d_quarter[0][3] == 14 && d_first_new[0] == 8,
          $sformatf("dither R 64 quarters %0d %0d %0d %0d, first new at cycle %0d",
                     d_quarter[0][0], d_quarter[0][1], d_quarter[0][2], d_quarter[0][3],
                     d_first_new[0]));
  endtask

  // fbcount
  logic        fb = 1'b0, run = 1'b0;
  logic [11:0] count;
  real         fb_half = 10.0;
  bit          fb_on = 1'b0;
  int          fb_edges = 0;
  fbcount #(.WIDTH(12)) u_fbcount (
    .refclk(clk), .rstn(rstn), .run(run), .fb(fb), .count(count)
  );
  always begin
    if (fb_on) begin
      #(fb_half) fb = 1'b1;
      fb_edges++;
      #(fb_half) fb = 1'b0;
    end else begin
      fb = 1'b0;
      #1;
    end
  end

  // counts over windows of W reference cycles against edges driven
  task automatic count_check(input real mhz, input int w);
    int c0, e0, c1, e1, got, want, worst = 0;
    fb_half = 500.0 / mhz;
    repeat (8) @(posedge clk);
    for (int i = 0; i < 20; i++) begin
      @(posedge clk); #1;
      c0 = count; e0 = fb_edges;
      repeat (w) @(posedge clk);
      #1;
      c1 = count; e1 = fb_edges;
      got  = (c1 - c0) & 12'hfff;
      want = e1 - e0;
      if (got - want > worst || want - got > worst) worst = (got > want) ? got - want : want - got;
    end
    check(worst <= 1, $sformatf("fbcount at %.1f MHz over %0d cycles: worst error %0d", mhz, w, worst));
  endtask

  // window_watch, two lengths
  logic w_run = 1'b0, w_above = 1'b0, w_below = 1'b0;
  logic w_left32, w_left5, w_high32, w_high5;
  window_watch #(.HOLD(32)) u_watch32 (
    .clk(clk), .rstn(rstn), .run(w_run), .above(w_above), .below(w_below), .left(w_left32),
    .high(w_high32)
  );
  window_watch #(.HOLD(5)) u_watch5 (
    .clk(clk), .rstn(rstn), .run(w_run), .above(w_above), .below(w_below), .left(w_left5),
    .high(w_high5)
  );

  // samples: 0 neither, 1 above, 2 below, 3 both, 4 run low
  // The reference keeps the run of one flag in plain integers.
  int w_seq [$];
  int w_first32, w_first5, w_bad;
  task automatic watch_run();
    int run_len = 0, side = 0;
    bit want32, want5;
    w_first32 = -1; w_first5 = -1; w_bad = 0;
    for (int i = 0; i < w_seq.size(); i++) begin
      @(negedge clk);
      w_run   = (w_seq[i] != 4);
      w_above = (w_seq[i] == 1 || w_seq[i] == 3);
      w_below = (w_seq[i] == 2 || w_seq[i] == 3);
      if (w_seq[i] == 1 || w_seq[i] == 2) begin
        run_len = (w_seq[i] == side) ? run_len + 1 : 1;
        side = w_seq[i];
      end else begin
        run_len = 0;
        side = 0;
      end
      want32 = run_len >= 32;
      want5  = run_len >= 5;
      @(posedge clk);
      #1;
      if (w_left32 !== want32 || w_left5 !== want5) w_bad++;
      // the side held, with left
      if (want32 && w_high32 !== (side == 1)) w_bad++;
      if (want5 && w_high5 !== (side == 1)) w_bad++;
      if (w_left32 === 1'b1 && w_first32 < 0) w_first32 = i + 1;
      if (w_left5 === 1'b1 && w_first5 < 0) w_first5 = i + 1;
    end
    @(negedge clk);
    w_run = 1'b0; w_above = 1'b0; w_below = 1'b0;
    @(posedge clk);
    w_seq.delete();
  endtask
  task automatic watch_add(input int code, input int n);
    repeat (n) w_seq.push_back(code);
  endtask

  // track, the product's blanking and a short one
  logic       k_run = 1'b0, k_above = 1'b0, k_below = 1'b0, k_busy = 1'b0;
  logic [4:0] k_band = 5'd10;
  logic       k_faster192, k_slower192, k_range192;
  logic       k_faster40, k_slower40, k_range40;
  track #(.BLANK(192)) u_track192 (
    .clk(clk), .rstn(rstn), .run(k_run), .above(k_above), .below(k_below), .busy(k_busy),
    .band(k_band), .step_faster(k_faster192), .step_slower(k_slower192), .out_of_range(k_range192)
  );
  track #(.BLANK(40)) u_track40 (
    .clk(clk), .rstn(rstn), .run(k_run), .above(k_above), .below(k_below), .busy(k_busy),
    .band(k_band), .step_faster(k_faster40), .step_slower(k_slower40), .out_of_range(k_range40)
  );

  // samples: bit 0 above, 1 below, 2 busy, 3 run low
  // Pulses are kept by sample, 1 for the first, in six lists:
  // faster, slower, out_of_range at BLANK 192, then at BLANK 40.
  localparam int F192 = 0, S192 = 1, R192 = 2, F40 = 3, S40 = 4, R40 = 5;
  int k_seq [$];
  int k_at [6][32];
  int k_n [6];
  task automatic track_run(input int band);
    int code;
    logic [5:0] pulse;
    for (int j = 0; j < 6; j++) k_n[j] = 0;
    k_band = 5'(band);
    for (int i = 0; i < k_seq.size(); i++) begin
      @(negedge clk);
      code    = k_seq[i];
      k_above = code[0];
      k_below = code[1];
      k_busy  = code[2];
      k_run   = !code[3];
      @(posedge clk);
      #1;
      pulse = {k_range40, k_slower40, k_faster40, k_range192, k_slower192, k_faster192};
      for (int j = 0; j < 6; j++)
        if (pulse[j] === 1'b1 && k_n[j] < 32) begin
          k_at[j][k_n[j]] = i + 1;
          k_n[j]++;
        end
    end
    // run low between runs: blanking cleared
    @(negedge clk);
    k_run = 1'b0; k_above = 1'b0; k_below = 1'b0; k_busy = 1'b0;
    @(posedge clk);
    k_seq.delete();
  endtask
  task automatic track_add(input int code, input int n);
    repeat (n) k_seq.push_back(code);
  endtask
  // list j pulses at first, first + gap, ... up to sample n
  function automatic bit spaced(input int j, input int first, input int gap, input int n);
    int want = 0;
    for (int at = first; at <= n; at += gap) begin
      if (want >= k_n[j] || k_at[j][want] != at) return 1'b0;
      want++;
    end
    return want == k_n[j];
  endfunction
  function automatic string listed(input int j);
    string text = "";
    for (int i = 0; i < k_n[j]; i++) text = {text, $sformatf(" %0d", k_at[j][i])};
    if (k_n[j] == 0) text = " none";
    return text;
  endfunction

  // regs: the NDIV decode
  logic [3:0]  r_addr = 4'h0;
  logic [7:0]  r_wdata = 8'h00, r_rdata;
  logic        r_we = 1'b0;
  logic        r_enable, r_track, r_gain, r_recal, r_new, r_hop;
  logic [5:0]  r_ndiv;
  logic [9:0]  r_k;
  regs u_regs (
    .clk(clk), .rstn(rstn), .addr(r_addr), .wdata(r_wdata), .we(r_we), .rdata(r_rdata),
    .enable(r_enable), .track_en(r_track), .gain_req(r_gain), .recal_req(r_recal),
    .ndiv(r_ndiv), .ndiv_new(r_new), .ndiv_hop(r_hop), .k(r_k),
    .state(3'd0), .locked(1'b0), .band(5'd0), .trim(5'd0), .c_l(12'd0), .c_h(12'd0),
    .cal_err_set(1'b0), .oor_set(1'b0), .lost_set(1'b0)
  );

  // one NDIV write; new and hop read after its edge
  logic got_new, got_hop;
  task automatic ndiv_write(input int value);
    @(negedge clk);
    r_addr = 4'h1; r_wdata = 8'(value); r_we = 1'b1;
    @(posedge clk);
    #1;
    got_new = r_new;
    got_hop = r_hop;
    @(negedge clk);
    r_we = 1'b0;
  endtask

  int decode_total = 0;
  task automatic decode(input int old, input int value);
    bit ok, want_new, want_hop;
    if (int'(r_ndiv) != old) ndiv_write(old);
    ndiv_write(value);
    decode_total++;
    ok       = value >= 16 && value <= 32;
    want_new = ok && value != old;
    want_hop = ok && (value == old + 1 || value == old - 1);
    check(got_new === want_new && got_hop === want_hop && int'(r_ndiv) == (ok ? value : old),
          $sformatf("NDIV %0d to %0d: new %b hop %b, N %0d", old, value, got_new, got_hop, r_ndiv));
  endtask

  // seq, short waits
  logic       q_enable = 1'b0, q_gain = 1'b0, q_recal = 1'b0, q_new = 1'b0, q_hop_in = 1'b0;
  logic       q_done = 1'b0, q_locked = 1'b0, q_wend = 1'b0, q_left = 1'b0;
  logic [2:0] q_state;
  logic       q_en, q_rstb, q_pre, q_preb, q_start_search, q_start_gain, q_abort, q_hop;
  logic       q_err, q_lost;
  logic       q_high = 1'b1, q_nf, q_ns, q_nudging;
  logic [4:0] q_band = 5'd10;
  seq #(.BIAS_CYCLES(4), .VCO_CYCLES(4), .ACQ_WINDOWS(2), .BLANK(6)) u_seq (
    .clk(clk), .rstn(rstn), .enable(q_enable), .gain_req(q_gain), .recal_req(q_recal),
    .ndiv_new(q_new), .ndiv_hop(q_hop_in), .cal_done(q_done), .locked(q_locked),
    .window_end(q_wend), .window_left(q_left), .window_high(q_high), .band(q_band),
    .state(q_state),
    .en(q_en), .rstb(q_rstb), .pre(q_pre), .preb(q_preb),
    .start_search(q_start_search), .start_gain(q_start_gain), .cal_abort(q_abort), .hop(q_hop),
    .nudge_faster(q_nf), .nudge_slower(q_ns), .nudging(q_nudging),
    .acquire_err(q_err), .lost(q_lost)
  );

  // one cycle of seq: inputs at the falling edge, outputs after the rising
  int  q_searches = 0, q_gains = 0, q_errs = 0, q_hops = 0, q_pre_high = 0;
  int  q_faster = 0, q_slower = 0, q_blanked = 0;
  task automatic seq_cycle(input logic new_n, input logic one_step, input logic done,
                           input logic wend, input logic left);
    @(negedge clk);
    q_new = new_n; q_hop_in = one_step; q_done = done; q_wend = wend; q_left = left;
    #1;
    if (q_start_search) q_searches++;
    if (q_start_gain) q_gains++;
    if (q_hop) q_hops++;
    if (q_nf) q_faster++;
    if (q_ns) q_slower++;
    if (q_nudging) q_blanked++;
    @(posedge clk);
    #1;
    if (q_err) q_errs++;
    if (q_pre) q_pre_high++;
    @(negedge clk);
    q_new = 1'b0; q_hop_in = 1'b0; q_done = 1'b0; q_wend = 1'b0; q_left = 1'b0;
  endtask
  task automatic seq_idle(input int n);
    repeat (n) seq_cycle(1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
  endtask
  task automatic seq_counts_clear();
    q_searches = 0; q_gains = 0; q_errs = 0; q_hops = 0; q_pre_high = 0;
    q_faster = 0; q_slower = 0; q_blanked = 0;
  endtask
  // to LOCKED from ACQUIRE, locked from the detector
  task automatic seq_lock();
    q_locked = 1'b1;
    seq_idle(1);
  endtask
  // a SEARCH to its end, then ACQUIRE
  task automatic seq_search_done();
    seq_idle(2);
    seq_cycle(1'b0, 1'b0, 1'b1, 1'b0, 1'b0);
  endtask

  int got, seed = 20261220, cl, ch, kk;
  initial begin
    #30 rstn = 1'b1;

    // known answers, by hand from the rule
    known(213, 319, 230, 17);    // 251504 / 13568 = 18.54
    known(200, 299, 230, 17);    // 235876 / 12672 = 18.61
    known(319, 213, 230, -1);    // C_H < C_L
    known(100, 100, 230, -1);    // C_H = C_L
    known(0, 0, 230, -1);        // fb stopped
    known(0, 1, 32, 0);          // x = 0.5, q 1
    known(0, 1, 31, 0);          // x = 0.48, q 0, clamped
    known(0, 1, 96, 1);          // x = 1.5, q 2
    known(0, 1, 95, 0);          // x = 1.48, q 1
    known(1, 2, 352, 16);        // x = 16.5, q 17
    known(1, 2, 351, 15);        // x = 16.45, q 16
    known(1, 2, 672, 31);        // x = 31.5, q 32
    known(1, 2, 671, 30);        // x = 31.45, q 31
    known(1000, 1001, 1023, 31); // x = 31985, saturated
    known(0, 4095, 1023, 15);    // x = 15.98, q 16
    known(100, 4095, 1023, 16);  // x = 16.78, q 17
    known(4094, 4095, 0, 0);     // K = 0
    known(4000, 4095, 1023, 31); // x = 1362
    check(known_total == 18, "known answers run");

    // rounding boundaries
    boundaries(0, 1);
    boundaries(1, 2);
    boundaries(200, 299);
    boundaries(213, 319);
    boundaries(150, 300);
    boundaries(1000, 1500);
    boundaries(3000, 4095);
    boundaries(4094, 4095);
    // seeded spread
    begin
      for (int i = 0; i < 400; i++) begin
        cl = $urandom(seed) % 4096;
        seed = seed + 1;
        ch = $urandom(seed) % 4096;
        seed = seed + 1;
        kk = $urandom(seed) % 1024;
        seed = seed + 1;
        against_rule(cl, ch, kk);
      end
    end
    $display("trimcalc: %0d known answers, %0d against the rule", known_total, swept);

    // thermometer, every band
    for (int b = 0; b < 32; b++) begin
      band = 5'(b);
      #1;
      for (int kk = 1; kk <= 31; kk++)
        check(t[kk] === (kk <= b), $sformatf("thermo band %0d: t[%0d] = %b", b, kk, t[kk]));
    end
    band = 5'd0; #1; check(t === 31'h0, "thermo band 0: all off");
    band = 5'd31; #1; check(t === {31{1'b1}}, "thermo band 31: all on");

    // dither: exact counts both ways, against the model bit for bit
    d_run = 1'b1;
    ramp_check(1'b1, 10);
    ramp_check(1'b0, 10);
    ramp_check(1'b1, 31);
    ramp_check(1'b0, 0);
    // run low at cycle 30: abandoned, old band, no commit
    ramp_run(1'b1, 12, 30, 1000);
    for (int i = 0; i < NRAMP; i++)
      check(d_commits[i] == (ramp_of(i) <= 30 ? 1 : 0)
            && d_busy_cycles[i] == (ramp_of(i) <= 30 ? ramp_of(i) : 31) && d_wrong[i] == 0
            && d_new_cycles[i] == ramp_sum(ramp_of(i), 30),
            $sformatf("dither R %0d abandoned at 30: busy %0d, %0d commits, %0d new, %0d wrong",
                       ramp_of(i), d_busy_cycles[i], d_commits[i], d_new_cycles[i], d_wrong[i]));
    // a request while busy is ignored
    ramp_run(1'b0, 12, 1000, 10);
    for (int i = 0; i < NRAMP; i++)
      check(d_commits[i] == 1 && d_busy_cycles[i] == ramp_of(i) && d_wrong[i] == 0
            && d_new_cycles[i] == ramp_of(i) / 2,
            $sformatf("dither R %0d, other request at 10: busy %0d, %0d commit, %0d new, %0d wrong",
                       ramp_of(i), d_busy_cycles[i], d_commits[i], d_new_cycles[i], d_wrong[i]));
    // a request with run low is ignored
    @(negedge clk);
    d_run = 1'b0;
    ramp_run(1'b1, 12, 1000, 1000);
    check(d_busy == '0 && d_busy_cycles[0] == 0 && d_commits[0] == 0 && d_new_cycles[0] == 0,
          "dither: a request with run low is ignored");
    $display("dither: %0d ramps at R 64, 48, 16, checked bit for bit", dither_runs);

    // feedback count: held in reset, then slow to fast
    @(negedge clk);
    fb_half = 4.5;
    fb_on = 1'b1;
    repeat (20) @(posedge clk);
    #1 check(count == 12'd0, "fbcount held at 0 while run is low");
    run = 1'b1;
    repeat (10) @(posedge clk);
    count_check(3.1, 256);
    count_check(25.0, 64);
    count_check(24.9, 256);
    count_check(110.0, 256);
    count_check(145.0, 256);
    fb_on = 1'b0;
    run = 1'b0;
    repeat (4) @(posedge clk);
    #1 check(count == 12'd0, "fbcount back to 0 with run low");

    // window_watch: known answers at HOLD 32 and 5
    watch_add(1, 31); watch_add(0, 3);
    watch_run();
    check(w_first32 < 0 && w_first5 == 5 && w_bad == 0,
          $sformatf("watch: ABOVE 31 samples, left at 32: %0d, at 5: %0d, %0d wrong", w_first32, w_first5, w_bad));
    watch_add(1, 32); watch_add(0, 2);
    watch_run();
    check(w_first32 == 32 && w_first5 == 5 && w_bad == 0,
          $sformatf("watch: ABOVE 32 samples, left at sample %0d (32), %0d (5), %0d wrong", w_first32, w_first5, w_bad));
    watch_add(2, 32); watch_add(0, 2);
    watch_run();
    check(w_first32 == 32 && w_bad == 0, $sformatf("watch: BELOW 32 samples, left at sample %0d", w_first32));
    watch_add(1, 20); watch_add(2, 20); watch_add(1, 4);
    watch_run();
    check(w_first32 < 0 && w_first5 == 5 && w_bad == 0,
          $sformatf("watch: ABOVE 20 then BELOW 20, a new run: left at 32 %0d, %0d wrong", w_first32, w_bad));
    watch_add(2, 31); watch_add(1, 31);
    watch_run();
    check(w_first32 < 0 && w_bad == 0, "watch: BELOW 31 then ABOVE 31, no exit");
    watch_add(3, 40);
    watch_run();
    check(w_first32 < 0 && w_first5 < 0 && w_bad == 0, "watch: both flags 40 samples, no run");
    watch_add(1, 20); watch_add(4, 1); watch_add(1, 31); watch_add(1, 1);
    watch_run();
    check(w_first32 == 53 && w_bad == 0,
          $sformatf("watch: run low at sample 21 restarts, left at sample %0d (53)", w_first32));
    watch_add(1, 31); watch_add(0, 1); watch_add(1, 31);
    watch_run();
    check(w_first32 < 0 && w_bad == 0, "watch: one sample inside restarts the count");
    // seeded runs against the reference, bit for bit
    for (int i = 0; i < 60; i++) begin
      kk = $urandom(seed) % 5;
      seed = seed + 1;
      watch_add(kk, 1 + $urandom(seed) % 45);
      seed = seed + 1;
    end
    watch_run();
    check(w_bad == 0, $sformatf("watch: 60 seeded runs against the reference, %0d wrong", w_bad));
    $display("window_watch: 9 sequences at HOLD 32 and 5");

    // track: steps BLANK + 4 apart under a held flag
    track_add(1, 600);
    track_run(10);
    check(spaced(F192, 4, 196, 600) && k_n[S192] == 0 && k_n[R192] == 0,
          $sformatf("track 192: ABOVE held 600, faster at%s (4, 200, 396, 592)", listed(F192)));
    check(spaced(F40, 4, 44, 600) && k_n[S40] == 0 && k_n[R40] == 0,
          $sformatf("track 40: ABOVE held 600, faster at%s (4 then every 44)", listed(F40)));
    track_add(2, 600);
    track_run(10);
    check(spaced(S192, 4, 196, 600) && k_n[F192] == 0 && k_n[R192] == 0,
          $sformatf("track 192: BELOW held 600, slower at%s (4, 200, 396, 592)", listed(S192)));
    check(spaced(S40, 4, 44, 600) && k_n[F40] == 0,
          $sformatf("track 40: BELOW held 600, slower at%s", listed(S40)));
    // a flag that clears at the blanking's end: one step only
    track_add(2, 199); track_add(0, 300);
    track_run(10);
    check(spaced(S192, 4, 1000, 500) && k_n[F192] == 0,
          $sformatf("track 192: BELOW 199 samples then none, slower at%s (4 only)", listed(S192)));
    track_add(2, 200); track_add(0, 300);
    track_run(10);
    check(spaced(S192, 4, 196, 200) && k_n[F192] == 0,
          $sformatf("track 192: BELOW 200 samples then none, slower at%s (4, 200)", listed(S192)));
    // a transition longer than the blanking holds it
    track_add(1, 4); track_add(5, 250); track_add(1, 100);
    track_run(10);
    check(k_n[F192] == 2 && k_at[F192][1] == 258
          && k_n[F40] == 4 && k_at[F40][1] == 258 && k_at[F40][2] == 302 && k_at[F40][3] == 346,
          $sformatf("track: busy to sample 254, faster at%s (4, 258) and%s (4, 258, 302, 346)",
                    listed(F192), listed(F40)));
    // a run broken by the other flag or by run low
    track_add(1, 3); track_add(2, 3); track_add(1, 3); track_add(8, 1); track_add(1, 3); track_add(0, 5);
    track_run(10);
    check(k_n[F192] == 0 && k_n[S192] == 0 && k_n[F40] == 0 && k_n[S40] == 0,
          "track: runs of 3 broken by BELOW and by run low, no step");
    // both ends hold and flag, blanked as a step
    track_add(1, 300);
    track_run(0);
    check(k_n[F192] == 0 && spaced(R192, 4, 196, 300),
          $sformatf("track 192: band 0 ABOVE, out_of_range at%s (4, 200), no step", listed(R192)));
    track_add(2, 300);
    track_run(31);
    check(k_n[S192] == 0 && spaced(R192, 4, 196, 300),
          $sformatf("track 192: band 31 BELOW, out_of_range at%s (4, 200), no step", listed(R192)));
    $display("track: 8 sequences at BLANK 192 and 40");

    // NDIV decode: every N against 0..63 and three with bits 7:6
    decode(32, 31);   // known: one down, hop
    check(got_hop === 1'b1, "NDIV 32 to 31 is a hop");
    decode(32, 33);   // known: refused, no hop
    check(got_hop === 1'b0 && got_new === 1'b0 && r_ndiv == 6'd32, "NDIV 32 to 33 refused");
    decode(16, 15);
    check(got_hop === 1'b0 && r_ndiv == 6'd16, "NDIV 16 to 15 refused");
    decode(20, 22);
    check(got_hop === 1'b0 && got_new === 1'b1, "NDIV 20 to 22 is new, not a hop");
    for (int old = 16; old <= 32; old++) begin
      for (int value = 0; value < 64; value++) decode(old, value);
      decode(old, old + 1 + 64);
      decode(old, old - 1 + 128);
      decode(old, old + 1 + 192);
    end
    $display("regs: %0d NDIV writes decoded", decode_total);

    // seq: power-up to LOCKED
    q_enable = 1'b1;
    seq_idle(4 + 4 + 1);
    check(q_state == 3'd3 && q_pre == 1'b1, $sformatf("seq: SEARCH after BIAS and VCO_ON (%0d)", q_state));
    seq_search_done();
    check(q_state == 3'd4, "seq: GAIN after the first SEARCH");
    seq_search_done();
    check(q_state == 3'd5 && q_pre == 1'b0, "seq: ACQUIRE, precharge off");
    seq_lock();
    check(q_state == 3'd6, "seq: LOCKED");
    // hop from LOCKED: ACQUIRE at the next edge, nothing else
    seq_counts_clear();
    seq_cycle(1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
    check(q_state == 3'd5 && q_hops == 1 && q_searches == 0 && q_gains == 0 && q_pre_high == 0,
          $sformatf("seq: one step in LOCKED, ACQUIRE at once (state %0d, hop %0d, search %0d, pre %0d)",
                    q_state, q_hops, q_searches, q_pre_high));
    q_locked = 1'b0;   // the detector restarts
    seq_idle(3);
    check(q_state == 3'd5 && q_pre_high == 0, "seq: stays in ACQUIRE, precharge off");
    // hop in ACQUIRE: windows start again
    seq_cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b0);
    seq_cycle(1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
    seq_cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b0);
    check(q_state == 3'd5 && q_searches == 0, "seq: one step in ACQUIRE restarts the windows");
    seq_cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b0);
    check(q_state == 3'd3 && q_searches == 1 && q_errs == 0,
          "seq: time-out two windows after the step, SEARCH");
    // a time-out again: cal_err, stays
    seq_search_done();
    seq_idle(1);
    seq_cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b0);
    seq_cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b0);
    check(q_state == 3'd5 && q_errs == 1 && q_searches == 1, "seq: second time-out, cal_err, ACQUIRE");
    // a hop restores the budget; the window left: one band step, faster
    seq_counts_clear();
    q_high = 1'b1; q_band = 5'd10;
    seq_cycle(1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
    seq_cycle(1'b0, 1'b0, 1'b0, 1'b0, 1'b1);
    check(q_state == 3'd5 && q_searches == 0 && q_errs == 0 && q_faster == 1 && q_slower == 0,
          $sformatf("seq: after a step, ABOVE left: one band step faster, no SEARCH (faster %0d, slower %0d, search %0d)",
                    q_faster, q_slower, q_searches));
    seq_idle(8);
    // two clocks a seq_cycle: BLANK 6 is 3 samples
    check(q_blanked == 3 && q_state == 3'd5, $sformatf("seq: the band step blanks the watch 6 cycles (%0d samples)", q_blanked));
    // the next step, still outside (below): one band step slower
    seq_counts_clear();
    q_high = 1'b0;
    seq_cycle(1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
    seq_cycle(1'b0, 1'b0, 1'b0, 1'b0, 1'b1);
    check(q_state == 3'd5 && q_searches == 0 && q_slower == 1 && q_faster == 0,
          "seq: the next step, BELOW left: one band step slower, no SEARCH");
    seq_idle(8);
    // a hop in the blanking ends it
    seq_counts_clear();
    seq_cycle(1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
    seq_cycle(1'b0, 1'b0, 1'b0, 1'b0, 1'b1);
    seq_idle(2);
    seq_cycle(1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
    check(q_nudging == 1'b0 && q_slower == 1 && q_state == 3'd5, "seq: a step in the blanking ends it");
    seq_cycle(1'b0, 1'b0, 1'b0, 1'b0, 1'b1);
    check(q_slower == 2 && q_searches == 0, "seq: and the step after it makes its own band step");
    seq_idle(8);
    // at band 31 no slower step: SEARCH
    seq_counts_clear();
    q_band = 5'd31;
    seq_cycle(1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
    seq_cycle(1'b0, 1'b0, 1'b0, 1'b0, 1'b1);
    check(q_state == 3'd3 && q_searches == 1 && q_slower == 0, "seq: BELOW left at band 31: SEARCH");
    seq_search_done();
    seq_lock();
    // at band 0 no faster step: SEARCH
    seq_counts_clear();
    q_band = 5'd0; q_high = 1'b1;
    seq_cycle(1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
    q_locked = 1'b0;
    seq_cycle(1'b0, 1'b0, 1'b0, 1'b0, 1'b1);
    check(q_state == 3'd3 && q_searches == 1 && q_faster == 0, "seq: ABOVE left at band 0: SEARCH");
    seq_search_done();
    seq_lock();
    // an exit after the blanking: a second band step; at band 0, SEARCH
    seq_counts_clear();
    q_band = 5'd10;
    seq_cycle(1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
    q_locked = 1'b0;
    seq_cycle(1'b0, 1'b0, 1'b0, 1'b0, 1'b1);
    seq_idle(4);
    seq_cycle(1'b0, 1'b0, 1'b0, 1'b0, 1'b1);
    check(q_state == 3'd5 && q_searches == 0 && q_faster == 2,
          $sformatf("seq: the window left again after the blanking: a second band step (%0d), no SEARCH", q_faster));
    seq_idle(4);
    q_band = 5'd0;
    seq_cycle(1'b0, 1'b0, 1'b0, 1'b0, 1'b1);
    check(q_state == 3'd3 && q_searches == 1 && q_errs == 0 && q_faster == 2,
          "seq: and at band 0 the next exit: SEARCH at the next edge");
    seq_search_done();
    check(q_state == 3'd5, "seq: ACQUIRE after that SEARCH");
    seq_cycle(1'b0, 1'b0, 1'b0, 1'b0, 1'b1);
    check(q_state == 3'd5 && q_errs == 1 && q_searches == 1,
          "seq: the window left again: cal_err, no third SEARCH");
    seq_cycle(1'b0, 1'b0, 1'b0, 1'b0, 1'b1);
    seq_cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b0);
    seq_cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b0);
    check(q_state == 3'd5 && q_errs == 1 && q_searches == 1,
          "seq: after cal_err neither the window nor the time-out acts");
    seq_lock();
    // a step of two from LOCKED searches
    seq_counts_clear();
    seq_cycle(1'b1, 1'b0, 1'b0, 1'b0, 1'b0);
    check(q_state == 3'd3 && q_searches == 1 && q_hops == 0 && q_pre == 1'b1,
          "seq: any other new N in LOCKED: SEARCH, precharge");
    q_locked = 1'b0;
    // a hop in SEARCH searches again
    seq_counts_clear();
    seq_cycle(1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
    check(q_state == 3'd3 && q_searches == 1 && q_hops == 0, "seq: one step in SEARCH: SEARCH again");
    seq_search_done();
    seq_lock();
    // a hop as the lock is lost: the loss wins
    seq_counts_clear();
    q_locked = 1'b0;
    seq_cycle(1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
    check(q_state == 3'd3 && q_hops == 0 && q_searches == 1,
          "seq: one step with the lock lost in the same cycle: SEARCH");
    q_enable = 1'b0;
    seq_idle(2);
    check(q_state == 3'd0, "seq: OFF");

    $display("unit checks %0d, failed %0d", checks, failed);
    if (failed != 0) $fatal(1, "unit test failed");
    $finish;
  end
endmodule
