// ----------------------------------------------------------------------------
// ctrl_tb.sv  Directed checks of climb_ctrl around the ring model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module ctrl_tb;
  localparam int MAX_CYCLES = 200000;

  // reference, 25 MHz
  logic refclk = 1'b0;
  always #20 refclk = ~refclk;

  logic        rst_n = 1'b1;
  logic [3:0]  addr  = 4'h0;
  logic [7:0]  wdata = 8'h00;
  logic        we    = 1'b0;
  logic [7:0]  rdata;
  logic        fb, above, below;
  logic        en, rstb, pre, preb;
  logic [3:0]  p;
  logic [1:0]  s, sel;
  logic [4:0]  trim;
  logic [31:1] t;

  climb_ctrl dut (
    .refclk(refclk), .rst_n(rst_n),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .fb(fb), .above(above), .below(below),
    .en(en), .rstb(rstb), .p(p), .s(s), .trim(trim), .t(t),
    .pre(pre), .preb(preb), .sel(sel)
  );

  vco_model vco (
    .refclk(refclk), .en(en), .rstb(rstb), .p(p), .s(s), .t(t),
    .pre(pre), .sel(sel), .fb(fb), .above(above), .below(below)
  );

  `include "regbus.svh"

  // checks
  int cycle = 0;
  int checks = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failed++;
      $display("FAIL %s (at %0d cycles)", what, cycle);
    end else begin
      $display("ok   %s", what);
    end
  endtask

  // cycle count and time-out
  always @(posedge refclk) begin
    cycle++;
    if (cycle > MAX_CYCLES) $fatal(1, "ctrl test: time-out at %0d cycles", cycle);
  end

  // state changes, from the sequencer
  int  entered [8];
  int  entries [8];
  int  left [8];
  logic [2:0] state_q = 3'd0;
  always @(posedge refclk) begin
    #1;
    if (dut.state !== state_q) begin
      left[state_q]    = cycle;
      entered[dut.state] = cycle;
      entries[dut.state]++;
      if (dut.state == 3'd7) $display("note: LOST at %0d cycles", cycle);
      state_q = dut.state;
    end
  end

  // the rule of the trim, in wide integers
  function automatic int trim_rule(input int c_l, input int c_h, input int k);
    longint q;
    if (c_h <= c_l) return -1;
    q = (2 * longint'(k) * (c_h + c_l) + 64 * longint'(c_h - c_l)) / (128 * longint'(c_h - c_l));
    q = q - 1;
    if (q < 0) q = 0;
    if (q > 31) q = 31;
    return int'(q);
  endfunction

  // thermometer of a band
  function automatic logic [31:1] thermo_of(input int b);
    logic [31:1] code = '0;
    for (int k = 1; k <= 31; k++) code[k] = (k <= b);
    return code;
  endfunction

  // pins that always hold
  int  preb_bad = 0, t_bad = 0, ps_bad = 0, pre_sel_bad = 0;
  always @(posedge refclk) begin
    #1;
    if (rst_n === 1'b1) begin
      if (preb !== ~pre) preb_bad++;
      if (t !== thermo_of(vco.band_of(t))) t_bad++;
      if (!pre && sel !== 2'b00) pre_sel_bad++;
    end
  end
  // P and S move together on the falling edge
  always @(p or s) if (rst_n === 1'b1 && refclk !== 1'b0) ps_bad++;

  // band steps while locked
  // blanking 192 from the step, then a run of 4
  localparam int STEP_GAP = 196;
  int  band_steps_bad = 0, band_last_step = 0, band_prev = -1;
  int  band_down = 0, band_up = 0, band_steps_all = 0;
  always @(posedge refclk) begin
    #1;
    // in LOCKED, or a band step in ACQUIRE after a one-step write
    if ((dut.state == 3'd6 || (dut.state == 3'd5 && dut.nudging === 1'b1))
        && band_prev >= 0 && int'(dut.band) != band_prev) begin
      if (int'(dut.band) == band_prev - 1) band_down++;
      else if (int'(dut.band) == band_prev + 1) band_up++;
      else band_steps_bad++;
      if (band_last_step != 0 && cycle - band_last_step < STEP_GAP) band_steps_bad++;
      band_steps_all++;
      band_last_step = cycle;
    end
    band_prev = int'(dut.band);
  end

  // tracking steps as ramps, from the start of each transition
  // Sample n shows the dither of cycle n - 1 on t. The band register
  // moves at sample RAMP, and t holds the new code from RAMP + 1.
  localparam int RAMP = 64;
  int nudges = 0, nudge_at = -1, nudge_dir = 0, t_changes = 0;
  int  ramp_n = -1, ramp_b = 0, ramp_new = 0, ramp_line = 0, ramp_first_step = 0;
  bit  ramp_faster = 1'b0, ramp_flag_ok = 1'b0;
  int  ramp_ones [4];
  int  ramp_new_count [4];
  int  ramp_other = 0, ramp_band_bad = 0, ramp_start_bad = 0;
  int  ramps_faster = 0, ramps_slower = 0, ramps_bad = 0, ramps_abandoned = 0;
  int  ramps_done = 0, ramps_done_bad = 0;
  int  ramp_gap_least = 1000000;
  logic [31:1] ramp_old, ramp_end;
  task automatic ramp_finish();
    bit ok = 1'b1;
    real ideal;
    for (int q = 0; q < 4; q++) begin
      // new band's share, c = 16q..16q+15 of c / 64
      ideal = (16.0 * 16.0 * q + 120.0) / 64.0;
      if (ramp_new_count[q] > ideal + 1.0 || ramp_new_count[q] < ideal - 1.0) ok = 1'b0;
      if (q > 0 && ramp_faster && ramp_ones[q] >= ramp_ones[q - 1]) ok = 1'b0;
      if (q > 0 && !ramp_faster && ramp_ones[q] <= ramp_ones[q - 1]) ok = 1'b0;
    end
    ok = ok && ramp_other == 0 && ramp_band_bad == 0 && ramp_start_bad == 0 && ramp_flag_ok
         && ramp_line == (ramp_faster ? ramp_b : ramp_b + 1);
    ramps_done++;
    if (!ok) ramps_done_bad++;
    if (ok && ramp_faster) ramps_faster++;
    else if (ok)           ramps_slower++;
    else                   ramps_bad++;
    $display("%s ramp %s band %0d to %0d on t[%0d]: line high %0d %0d %0d %0d of 16, new band %0d %0d %0d %0d, other lines %0d, band early or late %0d",
             ok ? "note:" : "FAIL", ramp_faster ? "faster" : "slower", ramp_b, ramp_new, ramp_line,
             ramp_ones[0], ramp_ones[1], ramp_ones[2], ramp_ones[3],
             ramp_new_count[0], ramp_new_count[1], ramp_new_count[2], ramp_new_count[3],
             ramp_other, ramp_band_bad);
  endtask
  always @(posedge refclk) begin
    #1;
    if (ramp_n < 0 && dut.ramp_busy === 1'b1) begin
      // start: the comparator that asked, the old band on t
      ramp_n = 0;
      ramp_b = int'(dut.band);
      // tracking: the comparator that asked; a band step: the flag held
      ramp_faster = dut.nudging ? (nudge_dir < 0) : vco.above;
      ramp_flag_ok = dut.nudging ? 1'b1 : (vco.above ^ vco.below);
      ramp_new = ramp_faster ? ramp_b - 1 : ramp_b + 1;
      ramp_old = thermo_of(ramp_b);
      ramp_end = thermo_of(ramp_new);
      ramp_line = ramp_faster ? ramp_b : ramp_b + 1;
      ramp_other = 0; ramp_band_bad = 0;
      ramp_start_bad = (t !== ramp_old);
      for (int q = 0; q < 4; q++) begin ramp_ones[q] = 0; ramp_new_count[q] = 0; end
      if (ramp_first_step != 0 && cycle - ramp_first_step < ramp_gap_least)
        ramp_gap_least = cycle - ramp_first_step;
      ramp_first_step = cycle;
    end else if (ramp_n >= 0) begin
      ramp_n++;
      if (ramp_n < RAMP && dut.ramp_busy !== 1'b1) begin
        // abandoned: old band, old code from the next sample
        ramps_abandoned++;
        ramp_first_step = 0;
        $display("note: ramp %s band %0d abandoned at sample %0d", ramp_faster ? "faster" : "slower",
                 ramp_b, ramp_n);
        ramp_n = -2;
      end else if (ramp_n <= RAMP) begin
        // only the one line moves
        for (int k = 1; k <= 31; k++)
          if (k != ramp_line && t[k] !== ramp_old[k]) ramp_other++;
        if (t[ramp_line] === 1'b1) ramp_ones[(ramp_n - 1) / 16]++;
        if (t === ramp_end) ramp_new_count[(ramp_n - 1) / 16]++;
        // the band register at the end only
        if (ramp_n < RAMP && int'(dut.band) != ramp_b) ramp_band_bad++;
        if (ramp_n == RAMP && int'(dut.band) != ramp_new) ramp_band_bad++;
      end else begin
        if (t !== ramp_end || int'(dut.band) != ramp_new) ramp_band_bad++;
        ramp_finish();
        ramp_n = -1;
      end
    end else if (ramp_n == -2) begin
      if (t !== ramp_old || int'(dut.band) != ramp_b) begin
        ramps_bad++;
        ramps_done_bad++;
      end
      ramp_n = -1;
    end
  end

  // gain levels: VL then VH, no other level while precharging in GAIN
  int gain_levels = 0;
  logic [1:0] sel_q = 2'b00;
  always @(posedge refclk) begin
    #1;
    if (dut.state == 3'd4 && sel !== sel_q) begin
      if (gain_levels == 0 && sel == 2'b01) gain_levels = 1;
      else if (gain_levels == 1 && sel == 2'b10) gain_levels = 2;
      else if (gain_levels == 2 && sel == 2'b00) gain_levels = 3;
      else gain_levels = -100;
    end
    sel_q = sel;
  end

  logic [7:0] value, lo, hi, status;
  int c_l, c_h, k, band_now, trim_now, n_now, lol, gap_before;

  task automatic poll(input int code);
    do reg_read(STATUS, status); while (status[2:0] != 3'(code));
  endtask

  task automatic wait_cycles(input int n);
    repeat (n) @(posedge refclk);
  endtask

  // precharge, P and S, and the first ABOVE or BELOW in ACQUIRE
  localparam int LEAVE = 32;
  localparam int BLANK = 192;
  // outside_first holds until the next entry into ACQUIRE
  int  pre_cycles = 0, ps_cycle = 0, outside_first = -1;
  bit  acquiring = 1'b0;
  always @(posedge refclk) begin
    #1;
    if (pre === 1'b1) pre_cycles++;
    if (dut.state == 3'd5 && (!acquiring || dut.hop === 1'b1)) outside_first = -1;
    if (dut.state == 3'd5 && outside_first < 0 && (dut.above_s === 1'b1 || dut.below_s === 1'b1))
      outside_first = cycle;
    acquiring = (dut.state == 3'd5);
  end
  always @(p or s) ps_cycle = cycle;

  // heat that puts the lock level at level x VDD
  task automatic lock_level(input real level);
    vco.heat = vco.heat * 25.0 * n_now / vco.f_at(int'(dut.band), level);
  endtask

  // a one-step N change from LOCKED: ACQUIRE at once, nothing recalibrated
  task automatic hop_to(input int n_new);
    int c0, band0, trim0, acq;
    logic [31:1] t0;
    band0 = int'(dut.band); trim0 = int'(trim); t0 = t;
    entries[S_SEARCH] = 0; entries[S_GAIN] = 0; entries[S_ACQUIRE] = 0;
    pre_cycles = 0;
    reg_write(NDIV, 8'(n_new));
    c0 = cycle;
    poll(S_LOCKED);
    n_now = n_new;
    acq = entered[S_LOCKED] - entered[S_ACQUIRE];
    check(entered[S_ACQUIRE] == c0 + 1 && entries[S_ACQUIRE] == 1 && entries[S_SEARCH] == 0
          && entries[S_GAIN] == 0 && pre_cycles == 0,
          $sformatf("N %0d: ACQUIRE at the next edge, no SEARCH, no GAIN, precharge off", n_new));
    check(int'(dut.band) == band0 && int'(trim) == trim0 && t === t0,
          $sformatf("N %0d: band %0d and trim %0d kept", n_new, band0, trim0));
    check(4 * p + s == n_new && ps_cycle == c0,
          $sformatf("N %0d: p %0d, s %0d at the falling edge after the write", n_new, p, s));
    check(acq >= 4 * 64 + 2 && vco.f / (25.0 * n_new) < 1.0005 && vco.f / (25.0 * n_new) > 0.9995,
          $sformatf("N %0d: LOCKED %0d cycles after the step, %.2f MHz", n_new, acq, vco.f));
    $display("note: one step to N %0d: ACQUIRE %0d cycles, band %0d, VCTRL %.3f VDD",
             n_new, acq, band0, vco.v);
  endtask

  // band steps after one-step writes, and t's changes
  logic [31:1] t_q;
  always @(posedge refclk) begin
    #1;
    if (dut.nudge_faster === 1'b1 || dut.nudge_slower === 1'b1) begin
      nudges++;
      if (nudge_at < 0) nudge_at = cycle;
      nudge_dir = (dut.nudge_faster === 1'b1) ? -1 : 1;
    end
    if (t !== t_q) t_changes++;
    t_q = t;
  end

  // a one-step change whose lock level lies outside the window:
  // one dithered band step on tracking's path, no SEARCH
  task automatic hop_out(input int n_new, input real level);
    int band0, c0, want;
    lock_level(level);
    wait_cycles(400);
    band0 = int'(dut.band);
    want = (n_new > n_now) ? band0 - 1 : band0 + 1;
    entries[S_SEARCH] = 0; entries[S_ACQUIRE] = 0; entries[S_GAIN] = 0;
    nudges = 0; nudge_at = -1; t_changes = 0;
    reg_write(NDIV, 8'(n_new));
    c0 = cycle;
    n_now = n_new;
    poll(S_LOCKED);
    check(entered[S_ACQUIRE] == c0 + 1 && entries[S_ACQUIRE] == 1 && outside_first > c0
          && nudges == 1 && nudge_at - outside_first == LEAVE,
          $sformatf("N %0d from VCTRL %.3f VDD: ACQUIRE, %s held, band step %0d cycles after the first sample (want %0d), %0d step(s)",
                    n_new, level, want < band0 ? "ABOVE" : "BELOW",
                    nudge_at - outside_first, LEAVE, nudges));
    check(entries[S_SEARCH] == 0 && entries[S_GAIN] == 0 && int'(dut.band) == want
          && nudge_dir == want - band0 && t_changes > 4 && vco.v > 0.32 && vco.v < 0.68,
          $sformatf("N %0d: LOCKED with no SEARCH, band %0d to %0d (want %0d), %0d changes of t, VCTRL %.3f VDD",
                    n_new, band0, int'(dut.band), want, t_changes, vco.v));
    $display("note: one step to N %0d out of the window: band step %0d cycles after the write",
             n_new, nudge_at - c0);
  endtask

  // ABOVE forced for k cycles, starting cycles after a one-step change
  task automatic hop_flag(input int n_new, input int start, input int k, input bit want_search);
    int c0;
    entries[S_SEARCH] = 0; nudges = 0; nudge_at = -1;
    reg_write(NDIV, 8'(n_new));
    c0 = cycle;
    n_now = n_new;
    repeat (start) @(negedge refclk);
    vco.hold_above = 1'b1;
    repeat (k) @(negedge refclk);
    vco.hold_above = 1'b0;
    poll(S_LOCKED);
    check(entries[S_SEARCH] == (want_search ? 1 : 0),
          $sformatf("N %0d: ABOVE forced %0d cycles in ACQUIRE: %0d SEARCH (want %0d)", n_new, k,
                    entries[S_SEARCH], want_search ? 1 : 0));
  endtask

  // slow temperature ramp, 50 cycles a step
  task automatic ramp_heat(input real to, input int steps);
    real from = vco.heat;
    for (int i = 1; i <= steps; i++) begin
      vco.heat = from + (to - from) * i / steps;
      wait_cycles(50);
    end
  endtask

  task automatic read_counts();
    reg_read(CL_LO, lo); reg_read(CL_HI, hi); c_l = {hi[3:0], lo};
    reg_read(CH_LO, lo); reg_read(CH_HI, hi); c_h = {hi[3:0], lo};
    reg_read(K_LO, lo);  reg_read(K_HI, hi);  k   = {hi[1:0], lo};
    reg_read(TRIM, value); trim_now = value;
    reg_read(BAND, value); band_now = value;
    reg_read(NDIV, value); n_now = value;
  endtask

  // band search result against the model at Vmid (one count of 32 either way)
  task automatic check_band(input string what);
    real target, f_here, f_next;
    reg_read(BAND, value);
    band_now = value;
    target = 25.0 * n_now;
    f_here = vco.f_at(band_now, 0.5);
    f_next = vco.f_at(band_now + 1, 0.5);
    check(f_here >= target * 31.0 / 32.0 && (band_now == 31 || f_next <= target * 33.0 / 32.0),
          $sformatf("%s: band %0d at N %0d, %.1f MHz at Vmid, next %.1f", what,
                     band_now, n_now, f_here, f_next));
  endtask

  // gain counts against the model, and the trim by the rule
  task automatic check_gain(input string what);
    real fl, fh, el, eh;
    read_counts();
    fl = vco.f_at(band_now, 0.32);
    fh = vco.f_at(band_now, 0.68);
    el = 256.0 * fl / (25.0 * n_now);
    eh = 256.0 * fh / (25.0 * n_now);
    check(c_l > el - 2.0 && c_l < el + 2.0 && c_h > eh - 2.0 && c_h < eh + 2.0,
          $sformatf("%s: C_L %0d (model %.1f), C_H %0d (model %.1f)", what, c_l, el, c_h, eh));
    check(trim_now == trim_rule(c_l, c_h, k) && trim === 5'(trim_now),
          $sformatf("%s: trim %0d, rule %0d with K %0d", what, trim_now, trim_rule(c_l, c_h, k), k));
  endtask

  initial begin
    // --- reset values
    #3 rst_n = 1'b0;
    #414 rst_n = 1'b1;
    wait_cycles(4);
    check(en === 1'b0 && rstb === 1'b0 && pre === 1'b0 && preb === 1'b1 && sel === 2'b00,
          "reset: en, rstb, pre, preb, sel");
    check(p === 4'd8 && s === 2'd0 && trim === 5'd15 && t === thermo_of(16),
          "reset: p 8, s 0, trim 15, band 16");
    reg_read(CTRL, value);   check(value === 8'h00, "reset: CTRL 0");
    reg_read(NDIV, value);   check(value === 8'd32, "reset: NDIV 32");
    reg_read(STATUS, value); check(value === 8'h00, "reset: STATUS 0");
    reg_read(K_LO, lo); reg_read(K_HI, hi);
    check({hi[1:0], lo} == 10'd290, "reset: K 290");
    reg_read(LOLCNT, value); check(value === 8'h00, "reset: LOLCNT 0");
    reg_read(4'hf, value);   check(value === 8'h00, "reset: unused address reads 0");

    // --- power-up
    reg_write(CTRL, 8'h0f);
    reg_read(CTRL, value);
    check(value === 8'h03, "CTRL: gain and recalibrate read back 0");
    poll(S_LOCKED);
    check(entered[S_VCO_ON] - entered[S_BIAS] == 64, $sformatf("BIAS %0d cycles",
          entered[S_VCO_ON] - entered[S_BIAS]));
    check(entered[S_SEARCH] - entered[S_VCO_ON] == 2048, $sformatf("VCO_ON %0d cycles",
          entered[S_SEARCH] - entered[S_VCO_ON]));
    check(entries[S_SEARCH] == 1 && entries[S_GAIN] == 1 && entries[S_ACQUIRE] == 1
          && entered[S_GAIN] > entered[S_SEARCH] && entered[S_ACQUIRE] > entered[S_GAIN]
          && entered[S_LOCKED] > entered[S_ACQUIRE], "power-up: SEARCH, GAIN, ACQUIRE, LOCKED once each");
    check(entered[S_GAIN] - entered[S_SEARCH] == 1 + 16 + 5 * (8 + 32),
          $sformatf("SEARCH %0d cycles", entered[S_GAIN] - entered[S_SEARCH]));
    check(gain_levels == 3, "GAIN: VL, then VH, then Vmid");
    $display("power-up cycles: BIAS %0d, VCO_ON %0d, SEARCH %0d, GAIN %0d, ACQUIRE %0d (model)",
             entered[S_VCO_ON] - entered[S_BIAS], entered[S_SEARCH] - entered[S_VCO_ON],
             entered[S_GAIN] - entered[S_SEARCH], entered[S_ACQUIRE] - entered[S_GAIN],
             entered[S_LOCKED] - entered[S_ACQUIRE]);
    reg_read(NDIV, value); n_now = value;
    check_band("power-up");
    check_gain("power-up");
    reg_read(STATUS, status);
    check(status === 8'h0e, $sformatf("STATUS in lock 0x%02h", status));
    check(entered[S_LOCKED] - entered[S_ACQUIRE] >= 4 * 64,
          $sformatf("ACQUIRE to LOCKED %0d cycles (four windows at least)",
                     entered[S_LOCKED] - entered[S_ACQUIRE]));

    // --- refused N
    reg_write(NDIV, 8'd15);
    reg_read(NDIV, value);   check(value === 8'd32, "NDIV 15 refused");
    reg_read(STATUS, status); check(status[4] === 1'b1, "NDIV 15: cal_err");
    reg_write(STATUS, 8'h10);
    reg_read(STATUS, status); check(status[4] === 1'b0, "cal_err cleared by writing one");
    reg_write(NDIV, 8'd33);
    reg_read(NDIV, value);   check(value === 8'd32, "NDIV 33 refused");
    reg_read(STATUS, status); check(status[4] === 1'b1 && status[2:0] == 3'(S_LOCKED),
                                    "NDIV 33: cal_err, still LOCKED");
    reg_write(STATUS, 8'h10);

    // --- new N, trim kept
    trim_now = trim;
    entries[S_GAIN] = 0;
    reg_write(NDIV, 8'd16);
    poll(S_SEARCH);
    poll(S_LOCKED);
    reg_read(NDIV, value); n_now = value;
    check(p === 4'd4 && s === 2'd0, "N 16: p 4, s 0");
    check(entries[S_GAIN] == 0 && trim === 5'(trim_now), "N 16: no GAIN, trim kept");
    check_band("N 16");
    reg_write(NDIV, 8'd23);
    poll(S_SEARCH);
    poll(S_LOCKED);
    n_now = 23;
    check(p === 4'd5 && s === 2'd3, "N 23: p 5, s 3");
    check_band("N 23");

    // --- gain on request, with a new K
    reg_write(K_LO, 8'h90);
    reg_write(K_HI, 8'h01);
    reg_write(CTRL, 8'h07);
    poll(S_GAIN);
    poll(S_LOCKED);
    check_gain("GAIN on request, K 400");
    check(k == 400, "K over two addresses");

    // --- recalibration
    entries[S_GAIN] = 0;
    entries[S_SEARCH] = 0;
    reg_write(CTRL, 8'h0b);
    poll(S_SEARCH);
    poll(S_LOCKED);
    check(entries[S_SEARCH] == 1 && entries[S_GAIN] == 0, "recalibration: SEARCH only");

    // --- one-step N changes: ACQUIRE at once, band and trim kept
    hop_to(22);
    hop_to(23);
    // two steps search
    entries[S_SEARCH] = 0; entries[S_ACQUIRE] = 0;
    reg_write(NDIV, 8'd25);
    poll(S_LOCKED);
    n_now = 25;
    check(entries[S_SEARCH] == 1 && entered[S_ACQUIRE] > entered[S_SEARCH], "N 23 to 25: SEARCH, then ACQUIRE");
    check_band("N 25");
    entries[S_SEARCH] = 0;
    reg_write(NDIV, 8'd23);
    poll(S_LOCKED);
    n_now = 23;
    check(entries[S_SEARCH] == 1, "N 25 to 23: SEARCH");
    // a step in ACQUIRE restarts it
    entries[S_SEARCH] = 0; entries[S_ACQUIRE] = 0;
    reg_write(NDIV, 8'd24);
    wait_cycles(100);
    reg_write(NDIV, 8'd25);
    gap_before = cycle;
    poll(S_LOCKED);
    n_now = 25;
    check(entries[S_SEARCH] == 0 && entries[S_ACQUIRE] == 1 && entered[S_LOCKED] - gap_before >= 4 * 64 + 3
          && 4 * p + s == 25,
          $sformatf("N 24 then 25 in ACQUIRE: no SEARCH, LOCKED %0d cycles after the second",
                    entered[S_LOCKED] - gap_before));
    // ABOVE in ACQUIRE: one sample short of the count, then the count
    hop_flag(24, 20, LEAVE - 1, 1'b0);
    // the count: one band step, no SEARCH
    hop_flag(25, 20, LEAVE, 1'b0);
    check(nudges == 1 && nudge_dir == -1, $sformatf("N 25: ABOVE held, %0d band step(s) faster", nudges));
    // held on past the step's blanking: a second band step, no SEARCH
    hop_flag(24, 20, 2 * LEAVE + BLANK + 16, 1'b0);
    check(nudges == 2 && nudge_dir == -1,
          $sformatf("N 24: ABOVE held past the blanking, %0d band steps faster (want 2)", nudges));
    // steps whose lock level leaves the window, and the next steps
    hop_out(25, 0.665);
    hop_out(26, 0.665);
    hop_out(25, 0.335);
    hop_out(24, 0.335);
    vco.heat = 1.0;
    reg_write(CTRL, 8'h0b);
    poll(S_SEARCH);
    poll(S_LOCKED);

    // --- tracking
    reg_write(NDIV, 8'd32);
    poll(S_SEARCH);
    poll(S_LOCKED);
    n_now = 32;
    band_down = 0; band_up = 0; band_steps_bad = 0; band_last_step = 0;
    ramps_faster = 0; ramps_slower = 0; ramps_bad = 0;
    ramp_heat(0.76, 60);
    reg_read(STATUS, status);
    check(band_down >= 2 && band_up == 0 && band_steps_bad == 0 && status[2:0] == 3'(S_LOCKED),
          $sformatf("warming: %0d steps faster, none slower, one at a time, still locked", band_down));
    check(ramps_faster == band_down && ramps_slower == 0 && ramps_bad == 0,
          $sformatf("warming: %0d ramps faster on t[b], duty falling by quarters within one count, no other line, band at the end",
                     ramps_faster));
    band_down = 0; band_up = 0; band_last_step = 0;
    ramps_faster = 0; ramps_slower = 0;
    ramp_heat(1.30, 60);
    reg_read(STATUS, status);
    check(band_up >= 2 && band_down == 0 && band_steps_bad == 0 && status[2:0] == 3'(S_LOCKED),
          $sformatf("cooling: %0d steps slower, none faster, still locked", band_up));
    check(ramps_slower == band_up && ramps_faster == 0 && ramps_bad == 0,
          $sformatf("cooling: %0d ramps slower on t[b+1], duty rising by quarters within one count, no other line, band at the end",
                     ramps_slower));

    // --- out of range at both ends
    ramp_heat(0.5, 150);
    wait_cycles(500);
    reg_read(STATUS, status);
    reg_read(BAND, value);
    check(value === 8'd0 && status[5] === 1'b1 && status[2:0] == 3'(S_LOCKED) && band_steps_bad == 0,
          "too slow: band 0, out_of_range, held, locked");
    reg_write(STATUS, 8'h20);
    reg_read(STATUS, status); check(status[5] === 1'b0, "out_of_range cleared by writing one");
    band_up = 0;
    ramp_heat(1.0, 60);
    wait_cycles(500);
    reg_read(STATUS, status);
    check(band_up >= 3 && vco.v >= 0.32 && vco.v <= 0.68
          && status[2:0] == 3'(S_LOCKED),
          $sformatf("cooled: %0d steps slower, VCTRL %.3f VDD in the window", band_up, vco.v));
    reg_write(NDIV, 8'd16);
    poll(S_SEARCH);
    poll(S_LOCKED);
    ramp_heat(2.0, 150);
    wait_cycles(500);
    reg_read(STATUS, status);
    reg_read(BAND, value);
    check(value === 8'd31 && status[5] === 1'b1 && status[2:0] == 3'(S_LOCKED) && band_steps_bad == 0,
          "too fast: band 31, out_of_range, held, locked");
    reg_write(STATUS, 8'h20);
    ramp_heat(1.0, 150);
    reg_write(NDIV, 8'd32);
    poll(S_SEARCH);
    poll(S_LOCKED);

    // --- tracking off
    reg_write(CTRL, 8'h01);
    band_down = 0; band_up = 0;
    vco.heat = 0.97;
    wait_cycles(2000);
    check(band_down == 0 && band_up == 0, "tracking off: band held");
    vco.heat = 1.0;
    reg_write(CTRL, 8'h03);
    wait_cycles(2000);

    // --- tracking off during a band step: abandoned, old band kept
    ramps_abandoned = 0;
    band_down = 0; band_up = 0;
    for (int i = 0; i < 4000 && dut.ramp_busy !== 1'b1; i++) begin
      vco.heat = vco.heat - 0.0002;
      @(posedge refclk);
    end
    band_now = int'(dut.band);
    wait_cycles(30);
    reg_write(CTRL, 8'h01);
    wait_cycles(100);
    check(ramps_abandoned == 1 && band_down == 0 && band_up == 0 && int'(dut.band) == band_now
          && t === thermo_of(band_now) && ramps_bad == 0,
          $sformatf("tracking off in a ramp: abandoned, band %0d kept, its code on t", band_now));
    vco.heat = 1.0;
    reg_write(CTRL, 8'h03);
    wait_cycles(2000);

    // --- ABOVE held: steps back to back, each ramp whole
    band_down = 0; band_up = 0;
    ramps_faster = 0; ramps_bad = 0;
    gap_before = ramp_gap_least;
    ramp_first_step = 0; ramp_gap_least = 1000000;
    band_now = int'(dut.band);
    // three steps: the third 399 cycles in, a fourth at 595
    vco.hold_above = 1'b1;
    wait_cycles(450);
    vco.hold_above = 1'b0;
    wait(ramp_n == -1);
    check(band_down == 3 && ramps_faster == 3 && ramps_bad == 0 && ramp_gap_least == STEP_GAP
          && int'(dut.band) == band_now - 3,
          $sformatf("ABOVE held: %0d ramps faster, starts %0d cycles apart (blanking 192 from the start, run 4)",
                     ramps_faster, ramp_gap_least));
    if (gap_before < ramp_gap_least) ramp_gap_least = gap_before;
    wait_cycles(2000);

    // --- loss of lock: one slipped edge is kept, two are lost
    entries[S_LOST] = 0;
    vco.drop = 1;
    wait_cycles(300);
    reg_read(STATUS, status);
    check(status[2:0] == 3'(S_LOCKED) && entries[S_LOST] == 0, "one slipped edge: still locked");
    vco.drop = 1;
    poll(S_SEARCH);
    reg_read(STATUS, status);
    reg_read(LOLCNT, value);
    check(entries[S_LOST] == 1 && status[6] === 1'b1 && value === 8'd1,
          $sformatf("second slipped edge: LOST %0d, lost flag %b, LOLCNT %0d",
                     entries[S_LOST], status[6], value));
    poll(S_LOCKED);
    vco.drop = 3;
    poll(S_SEARCH);
    poll(S_LOCKED);
    reg_read(LOLCNT, value); check(value === 8'd2, $sformatf("LOLCNT %0d", value));
    reg_write(LOLCNT, 8'h00);
    reg_read(LOLCNT, value); check(value === 8'd0, "LOLCNT cleared by a write");
    reg_write(STATUS, 8'h40);
    reg_read(STATUS, status); check(status[6] === 1'b0, "lost cleared by writing one");

    // --- lock never declared: two ACQUIRE time-outs, cal_err
    entries[S_SEARCH] = 0; entries[S_ACQUIRE] = 0;
    vco.slip = 40;
    poll(S_SEARCH);
    poll(S_ACQUIRE);
    poll(S_SEARCH);
    check(left[S_ACQUIRE] - entered[S_ACQUIRE] >= 8 * 64 && outside_first < 0,
          $sformatf("slipping: first time-out after %0d cycles, VCTRL in the window", left[S_ACQUIRE] - entered[S_ACQUIRE]));
    poll(S_ACQUIRE);
    reg_read(STATUS, status); check(status[4] === 1'b0, "slipping: no cal_err after the first time-out");
    do reg_read(STATUS, status); while (!status[4]);
    check(cycle - entered[S_ACQUIRE] >= 8 * 64 && entries[S_SEARCH] == 2 && vco.v > 0.32 && vco.v < 0.68,
          $sformatf("slipping: second time-out after %0d cycles, cal_err, one recalibration",
                    cycle - entered[S_ACQUIRE]));
    vco.slip = 0;
    poll(S_LOCKED);
    check(entries[S_SEARCH] == 2, "slips stopped: LOCKED from that ACQUIRE");
    reg_write(STATUS, 8'h10);

    // --- feedback stopped: band 0, VCTRL to the top, two window exits, cal_err
    entries[S_SEARCH] = 0;
    entries[S_ACQUIRE] = 0;
    vco.stopped = 1'b1;
    poll(S_SEARCH);
    poll(S_ACQUIRE);
    reg_read(BAND, value); check(value === 8'd0, "fb stopped: search ends at band 0");
    poll(S_SEARCH);
    check(left[S_ACQUIRE] - entered[S_ACQUIRE] < 8 * 64 && left[S_ACQUIRE] - outside_first == LEAVE + 1,
          $sformatf("fb stopped: ABOVE held, first ACQUIRE left after %0d cycles, %0d after the first flag",
                    left[S_ACQUIRE] - entered[S_ACQUIRE], left[S_ACQUIRE] - outside_first));
    poll(S_ACQUIRE);
    reg_read(STATUS, status); check(status[4] === 1'b0, "fb stopped: no cal_err after the first exit");
    do reg_read(STATUS, status); while (!status[4]);
    check(cycle - entered[S_ACQUIRE] < 8 * 64 && entries[S_SEARCH] == 2,
          $sformatf("fb stopped: second exit after %0d cycles, cal_err, one recalibration",
                     cycle - entered[S_ACQUIRE]));
    wait_cycles(1500);
    reg_read(STATUS, status);
    check(status[2:0] == 3'(S_ACQUIRE) && entries[S_SEARCH] == 2, "after cal_err: stays in ACQUIRE");
    reg_write(STATUS, 8'h10);
    trim_now = trim;
    reg_write(CTRL, 8'h07);
    poll(S_GAIN);
    poll(S_ACQUIRE);
    reg_read(STATUS, status);
    check(status[4] === 1'b1 && trim === 5'(trim_now), "GAIN with fb stopped: cal_err, trim kept");

    // --- back to running from a recalibration
    vco.stopped = 1'b0;
    reg_write(CTRL, 8'h0b);
    poll(S_LOCKED);
    check_band("after the stop");

    // --- off
    reg_write(CTRL, 8'h00);
    wait_cycles(2);
    check(en === 1'b0 && rstb === 1'b0 && pre === 1'b0 && dut.state == 3'd0, "disable: OFF");

    // --- asynchronous reset while running
    reg_write(CTRL, 8'h03);
    poll(S_LOCKED);
    @(posedge refclk);
    #7 rst_n = 1'b0;
    #1;
    check(en === 1'b0 && rstb === 1'b0 && trim === 5'd15 && p === 4'd8, "reset without a clock edge");
    #500 rst_n = 1'b1;

    // pins
    check(ramps_done == band_steps_all && ramps_done_bad == 0 && ramp_gap_least >= STEP_GAP,
          $sformatf("every tracking or one-step band step a ramp: %0d ramps for %0d band steps, %0d bad, starts %0d cycles apart at least",
                     ramps_done, band_steps_all, ramps_done_bad, ramp_gap_least));
    check(preb_bad == 0, "preb is the complement of pre");
    check(t_bad == 0, "t is a thermometer code");
    check(ps_bad == 0, "p and s change on the falling edge only");
    check(pre_sel_bad == 0, "sel at Vmid while precharge is off");

    $display("ctrl checks %0d, failed %0d", checks, failed);
    if (failed != 0) $fatal(1, "ctrl test failed");
    $finish;
  end
endmodule
