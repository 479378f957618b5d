// ----------------------------------------------------------------------------
// reset_tb.sv  Reset test: outputs never unknown after reset
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module reset_tb;
  localparam int MAX_CYCLES = 40000;

  // reference, 25 MHz
  logic refclk = 1'b0;
  always #20 refclk = ~refclk;

  logic        rst_n = 1'b1;
  logic [3:0]  addr  = 4'h0;
  logic [7:0]  wdata = 8'h00;
  logic        we    = 1'b0;
  logic [7:0]  rdata;
  logic        fb, above, below, vco_fb;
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
    .pre(pre), .sel(sel), .fb(vco_fb), .above(above), .below(below)
  );

  // fb low through reset
  assign fb = rst_n ? vco_fb : 1'b0;

  `include "regbus.svh"

  // every output bit, at every reference edge
  localparam int NOUT = 56;
  logic [NOUT-1:0] outs, unknown;
  bit              checking = 1'b0;
  assign outs = {en, rstb, p, s, trim, t, pre, preb, sel, rdata};

  function automatic string bit_name(input int i);
    if (i < 8)   return $sformatf("rdata[%0d]", i);
    if (i < 10)  return $sformatf("sel[%0d]", i - 8);
    if (i == 10) return "preb";
    if (i == 11) return "pre";
    if (i < 43)  return $sformatf("t[%0d]", i - 11);
    if (i < 48)  return $sformatf("trim[%0d]", i - 43);
    if (i < 50)  return $sformatf("s[%0d]", i - 48);
    if (i < 54)  return $sformatf("p[%0d]", i - 50);
    if (i == 54) return "rstb";
    return "en";
  endfunction

  initial unknown = '0;
  always @(refclk)
    if (checking)
      for (int i = 0; i < NOUT; i++)
        if (outs[i] !== 1'b0 && outs[i] !== 1'b1 && !unknown[i]) begin
          unknown[i] = 1'b1;
          $display("unknown output %s is %b at %0.1f ns", bit_name(i), outs[i], $realtime);
        end

  function automatic int unknown_count();
    int c = 0;
    for (int i = 0; i < NOUT; i++) if (unknown[i]) c++;
    return c;
  endfunction

  // states seen, through STATUS
  int  cycle = 0;
  bit  seen [8];
  always @(posedge refclk) begin
    cycle++;
    if (cycle > MAX_CYCLES) begin
      $display("reset test: time-out at %0d reference cycles", cycle);
      $fatal(1, "reset test did not complete");
    end
  end

  logic [7:0] status;
  task automatic poll(input int code);
    do begin
      reg_read(STATUS, status);
      seen[status[2:0]] = 1'b1;
    end while (status[2:0] != 3'(code));
  endtask

  task automatic poll_cal_err();
    do begin
      reg_read(STATUS, status);
      seen[status[2:0]] = 1'b1;
    end while (!status[4]);
  endtask

  task automatic wait_cycles(input int n);
    repeat (n) @(posedge refclk);
  endtask

  string which;
  logic [7:0] value, band_before;
  initial begin
    if (!$value$plusargs("case=%s", which)) which = "run";
    if (which == "stopped") vco.stopped = 1'b1;

    // reset, released between edges
    #3 rst_n = 1'b0;
    checking = 1'b1;
    #414 rst_n = 1'b1;
    wait_cycles(4);

    reg_write(CTRL, 8'h03);
    if (which == "stopped") begin
      // SEARCH and GAIN with no fb: C_H = C_L = 0
      poll(S_GAIN);
      poll(S_ACQUIRE);
      reg_read(STATUS, status);
      if (!status[4]) $fatal(1, "no cal_err after GAIN with fb stopped");
      reg_write(STATUS, 8'h10);
      // two ACQUIRE time-outs
      poll_cal_err();
      wait_cycles(700);
      reg_read(STATUS, status);
      $display("case stopped: state %s, cal_err %0d after %0d cycles",
               state_name(status[2:0]), status[4], cycle);
    end else begin
      poll(S_LOCKED);
      // new N
      reg_write(NDIV, 8'd16);
      poll(S_SEARCH);
      poll(S_LOCKED);
      // refused N
      reg_write(NDIV, 8'd40);
      // warming: dithered tracking steps
      reg_read(BAND, value);
      band_before = value;
      for (int i = 0; i < 100; i++) begin
        vco.heat = vco.heat - 0.0025;
        wait_cycles(40);
      end
      wait_cycles(200);
      reg_read(BAND, value);
      $display("case run: warming, band %0d to %0d", band_before, value);
      if (value >= band_before) $fatal(1, "case run: the drift made no tracking step");
      // gain on request
      reg_write(CTRL, 8'h07);
      poll(S_GAIN);
      poll(S_LOCKED);
      // lost lock
      vco.drop = 3;
      poll(S_SEARCH);
      poll(S_LOCKED);
      // off and on again
      reg_write(CTRL, 8'h00);
      poll(S_OFF);
      reg_write(CTRL, 8'h03);
      poll(S_LOCKED);
      reg_read(BAND, value);
      $display("case run: band %0d after %0d cycles", value, cycle);
    end

    $write("case %s: states seen", which);
    for (int i = 0; i < 8; i++) if (seen[i]) $write(" %s", state_name(i));
    $display("");
    $display("case %s: unknown output bits %0d", which, unknown_count());
    $display("reset_unknown_outputs = %0d", unknown_count());
    $finish;
  end
endmodule
