// ----------------------------------------------------------------------------
// unit_tb.sv  Unit checks: trim rule, thermometer, counts, dither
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

    $display("unit checks %0d, failed %0d", checks, failed);
    if (failed != 0) $fatal(1, "unit test failed");
    $finish;
  end
endmodule
