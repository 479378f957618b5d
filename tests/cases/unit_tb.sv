// ----------------------------------------------------------------------------
// unit_tb.sv  Unit checks: trim rule, thermometer, feedback count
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
