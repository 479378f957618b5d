// ----------------------------------------------------------------------------
// climb_ctrl.sv  Control logic of the climb-tile PLL
// ----------------------------------------------------------------------------
module climb_ctrl #(
  parameter int         BIAS_CYCLES   = 64,
  parameter int         VCO_CYCLES    = 2048,
  parameter int         SETTLE_SEARCH = 8,
  parameter int         SETTLE_GAIN   = 16,
  parameter int         ACQ_WINDOWS   = 8,
  parameter int         LEAVE_SAMPLES = 32,
  parameter int         BLANK_CYCLES  = 192,  // ramp, loop settling, comparator delay
  parameter int         RAMP_CYCLES   = 64,   // 2.1 x the 1.22 us ramp
  parameter logic [9:0] K_DEFAULT     = 10'd290,
  parameter logic [5:0] N_DEFAULT     = 6'd32,
  parameter logic [4:0] TRIM_DEFAULT  = 5'd15,
  parameter logic [4:0] BAND_DEFAULT  = 5'd16
) (
  // reference and reset
  input  logic        refclk,
  input  logic        rst_n,
  // register port
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,
  // from the analog
  input  logic        fb,
  input  logic        above,
  input  logic        below,
  // to the analog
  output logic        en,
  output logic        rstb,
  output logic [3:0]  p,
  output logic [1:0]  s,
  output logic [4:0]  trim,
  output logic [31:1] t,
  output logic        pre,
  output logic        preb,
  output logic [1:0]  sel
);
  // seq state codes
  localparam logic [2:0] STATE_ACQUIRE = 3'd5;
  localparam logic [2:0] STATE_LOCKED  = 3'd6;
  // thermometer of BAND_DEFAULT
  localparam logic [31:1] T_DEFAULT = 31'((32'd1 << BAND_DEFAULT) - 32'd1);

  // band step within the blanking
  if (RAMP_CYCLES < 2 || RAMP_CYCLES > BLANK_CYCLES) begin : g_ramp_check
    $error("RAMP_CYCLES must lie in 2..BLANK_CYCLES");
  end
  // window exit well inside the ACQUIRE time-out
  if (LEAVE_SAMPLES < 2 || LEAVE_SAMPLES > 64 * ACQ_WINDOWS / 2) begin : g_leave_check
    $error("LEAVE_SAMPLES must lie in 2..32 x ACQ_WINDOWS");
  end

  // reference domain reset
  logic rstn;
  resetsync u_reset (.clk(refclk), .arstn(rst_n), .rstn(rstn));

  // comparators
  logic above_s, below_s;
  sync2 u_above (.clk(refclk), .rstn(rstn), .d(above), .q(above_s));
  sync2 u_below (.clk(refclk), .rstn(rstn), .d(below), .q(below_s));

  // feedback count
  logic [11:0] fbc;
  fbcount #(.WIDTH(12)) u_fbcount (
    .refclk(refclk), .rstn(rstn), .run(rstb), .fb(fb), .count(fbc)
  );

  // registers
  logic        enable, track_en, gain_req, recal_req, ndiv_new, ndiv_hop;
  logic [5:0]  ndiv;
  logic [9:0]  k;
  logic [2:0]  state;
  logic        locked;
  logic [4:0]  band;
  logic [11:0] c_l, c_h;
  logic        acquire_err, gain_err, oor, lost;

  regs #(.N_DEFAULT(N_DEFAULT), .K_DEFAULT(K_DEFAULT)) u_regs (
    .clk(refclk), .rstn(rstn),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .enable(enable), .track_en(track_en), .gain_req(gain_req),
    .recal_req(recal_req), .ndiv(ndiv), .ndiv_new(ndiv_new), .ndiv_hop(ndiv_hop), .k(k),
    .state(state), .locked(locked && state == STATE_LOCKED), .band(band), .trim(trim),
    .c_l(c_l), .c_h(c_h),
    .cal_err_set(acquire_err || gain_err), .oor_set(oor), .lost_set(lost)
  );

  // sequencer
  logic start_search, start_gain, cal_abort, cal_done, window_end, window_left, hop;
  logic window_high, nudge_faster, nudge_slower, nudging;

  seq #(
    .BIAS_CYCLES(BIAS_CYCLES), .VCO_CYCLES(VCO_CYCLES), .ACQ_WINDOWS(ACQ_WINDOWS),
    .BLANK(BLANK_CYCLES)
  ) u_seq (
    .clk(refclk), .rstn(rstn),
    .enable(enable), .gain_req(gain_req), .recal_req(recal_req),
    .ndiv_new(ndiv_new), .ndiv_hop(ndiv_hop), .cal_done(cal_done), .locked(locked),
    .window_end(window_end), .window_left(window_left), .window_high(window_high),
    .band(band), .state(state),
    .en(en), .rstb(rstb), .pre(pre), .preb(preb),
    .start_search(start_search), .start_gain(start_gain), .cal_abort(cal_abort), .hop(hop),
    .nudge_faster(nudge_faster), .nudge_slower(nudge_slower), .nudging(nudging),
    .acquire_err(acquire_err), .lost(lost)
  );

  // band search, gain counts, trim
  logic step_faster, step_slower;
  logic commit_faster, commit_slower;

  bandcal #(
    .SETTLE_SEARCH(SETTLE_SEARCH), .SETTLE_GAIN(SETTLE_GAIN),
    .BAND_DEFAULT(BAND_DEFAULT), .TRIM_DEFAULT(TRIM_DEFAULT)
  ) u_bandcal (
    .clk(refclk), .rstn(rstn),
    .start_search(start_search), .start_gain(start_gain), .abort(cal_abort),
    .fbc(fbc), .k(k), .step_faster(commit_faster), .step_slower(commit_slower),
    .band(band), .trim(trim), .sel(sel), .c_l(c_l), .c_h(c_h),
    .done(cal_done), .gain_err(gain_err)
  );

  // lock detector, in ACQUIRE and LOCKED
  // A one-step N change or band step restarts it.
  lockdet u_lockdet (
    .clk(refclk), .rstn(rstn),
    .run((state == STATE_ACQUIRE || state == STATE_LOCKED) && !hop
         && !nudge_faster && !nudge_slower),
    .fbc(fbc), .window_end(window_end), .locked(locked)
  );

  // window left in ACQUIRE
  // Blanked over a band step, as tracking.
  window_watch #(.HOLD(LEAVE_SAMPLES)) u_window (
    .clk(refclk), .rstn(rstn),
    .run(state == STATE_ACQUIRE && !hop && !nudge_faster && !nudge_slower && !nudging),
    .above(above_s), .below(below_s), .left(window_left), .high(window_high)
  );

  // tracking, in LOCKED
  logic tracking, ramp_busy;
  assign tracking = track_en && state == STATE_LOCKED;

  track #(.BLANK(BLANK_CYCLES)) u_track (
    .clk(refclk), .rstn(rstn), .run(tracking),
    .above(above_s), .below(below_s), .busy(ramp_busy), .band(band),
    .step_faster(step_faster), .step_slower(step_slower), .out_of_range(oor)
  );

  // tracking step as a ramp
  logic [4:0] band_shown;

  // tracking's steps, or the band step after a one-step N
  logic ramp_run;
  assign ramp_run = tracking || nudge_faster || nudge_slower || nudging;

  dither #(.RAMP(RAMP_CYCLES)) u_dither (
    .clk(refclk), .rstn(rstn), .run(ramp_run),
    .step_faster(step_faster || nudge_faster), .step_slower(step_slower || nudge_slower),
    .band(band),
    .band_shown(band_shown), .busy(ramp_busy),
    .commit_faster(commit_faster), .commit_slower(commit_slower)
  );

  // divider program
  divprog #(.N_DEFAULT(N_DEFAULT)) u_divprog (
    .clk(refclk), .rstn(rstn), .ndiv(ndiv), .p(p), .s(s)
  );

  // bank thermometer, registered
  logic [31:1] t_next;
  thermo u_thermo (.band(band_shown), .t(t_next));

  always_ff @(posedge refclk or negedge rstn)
    if (!rstn) t <= T_DEFAULT;
    else       t <= t_next;
endmodule
