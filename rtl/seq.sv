// ----------------------------------------------------------------------------
// seq.sv  Start-up and calibration sequencer
// ----------------------------------------------------------------------------
module seq #(
  parameter int BIAS_CYCLES = 64,
  parameter int VCO_CYCLES  = 2048,
  parameter int ACQ_WINDOWS = 8,
  parameter int BLANK       = 192
) (
  input  logic       clk,
  input  logic       rstn,
  input  logic       enable,
  input  logic       gain_req,
  input  logic       recal_req,
  input  logic       ndiv_new,
  input  logic       ndiv_hop,
  input  logic       cal_done,
  input  logic       locked,
  input  logic       window_end,
  input  logic       window_left,
  input  logic       window_high,
  input  logic [4:0] band,
  output logic [2:0] state,
  output logic       en,
  output logic       rstb,
  output logic       pre,
  output logic       preb,
  output logic       start_search,
  output logic       start_gain,
  output logic       cal_abort,
  output logic       hop,
  output logic       nudge_faster,
  output logic       nudge_slower,
  output logic       nudging,
  output logic       acquire_err,
  output logic       lost
);
  // state codes, as STATUS reads them
  localparam logic [2:0] OFF     = 3'd0;
  localparam logic [2:0] BIAS    = 3'd1;
  localparam logic [2:0] VCO_ON  = 3'd2;
  localparam logic [2:0] SEARCH  = 3'd3;
  localparam logic [2:0] GAIN    = 3'd4;
  localparam logic [2:0] ACQUIRE = 3'd5;
  localparam logic [2:0] LOCKED  = 3'd6;
  localparam logic [2:0] LOST    = 3'd7;

  localparam int LONGEST = (VCO_CYCLES > BIAS_CYCLES) ? VCO_CYCLES : BIAS_CYCLES;
  localparam int WAIT_W  = $clog2(LONGEST);
  localparam int BW      = $clog2(BLANK + 1);

  logic [2:0]        next;
  logic [WAIT_W-1:0] wait_cnt;
  logic [3:0]        windows;
  logic              gain_pending;
  logic              retried;
  logic              gave_up;
  logic              restart;
  logic              timeout;
  logic              leave;
  logic              fail;
  logic              fresh;
  logic              hopped;
  logic              nudge;
  logic [BW-1:0]     settle;

  // N one step away, in lock or acquiring
  // Band and trim hold; a loss of lock in the same cycle wins.
  assign hop     = ndiv_new && ndiv_hop
                   && (state == ACQUIRE || (state == LOCKED && locked));
  // other new N, or recalibration
  assign restart = (state >= SEARCH) && (recal_req || (ndiv_new && !hop));
  // last window of ACQUIRE
  assign timeout = (state == ACQUIRE) && window_end && !locked && !gave_up
                   && windows == 4'(ACQ_WINDOWS - 1);
  // VCTRL held outside the window
  assign leave   = (state == ACQUIRE) && window_left && !locked && !gave_up;
  // after a one-step N: a band step an exit
  // Tracking's dithered path; no search, no retry spent.
  assign nudge_faster = leave && hopped && window_high && band != 5'd0;
  assign nudge_slower = leave && hopped && !window_high && band != 5'd31;
  assign nudge        = nudge_faster || nudge_slower;
  assign nudging      = (state == ACQUIRE) && settle != '0;
  // either spends the one retry
  assign fail    = timeout || (leave && !nudge);

  // next state
  always_comb begin
    next = state;
    case (state)
      OFF:     if (enable) next = BIAS;
      BIAS:    if (wait_cnt == WAIT_W'(BIAS_CYCLES - 1)) next = VCO_ON;
      VCO_ON:  if (wait_cnt == WAIT_W'(VCO_CYCLES - 1)) next = SEARCH;
      SEARCH:  if (cal_done) next = gain_pending ? GAIN : ACQUIRE;
      GAIN:    if (cal_done) next = ACQUIRE;
      ACQUIRE: if (locked)            next = LOCKED;
               else if (gain_pending) next = GAIN;
               else if (fail && !retried) next = SEARCH;
      LOCKED:  if (!locked)           next = LOST;
               else if (gain_pending) next = GAIN;
      LOST:    next = SEARCH;
      default: next = OFF;
    endcase
    if (hop) next = ACQUIRE;
    if (restart) next = SEARCH;
    if (!enable) next = OFF;
  end

  // VCTRL held at the precharge level
  logic precharge;
  assign precharge = (next == BIAS) || (next == VCO_ON) || (next == SEARCH) || (next == GAIN);

  // bandcal control, with the state change
  assign start_search = enable && next == SEARCH && (state != SEARCH || restart);
  assign start_gain   = enable && next == GAIN && state != GAIN;
  assign cal_abort    = !enable;

  // a new budget of two acquisitions
  assign fresh = (state == OFF) || restart || hop || (state == LOST) || start_gain
                 || (next == LOCKED);

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      state        <= OFF;
      en           <= 1'b0;
      rstb         <= 1'b0;
      pre          <= 1'b0;
      preb         <= 1'b1;
      wait_cnt     <= '0;
      windows      <= '0;
      gain_pending <= 1'b0;
      retried      <= 1'b0;
      gave_up      <= 1'b0;
      acquire_err  <= 1'b0;
      lost         <= 1'b0;
      hopped       <= 1'b0;
      settle       <= '0;
    end else begin
      state <= next;

      // analog controls
      en   <= (next != OFF);
      rstb <= (next != OFF) && (next != BIAS);
      pre  <= precharge;
      preb <= !precharge;

      // BIAS and VCO_ON waits
      if (next != state || !(state == BIAS || state == VCO_ON))
        wait_cnt <= '0;
      else
        wait_cnt <= wait_cnt + 1'b1;

      // ACQUIRE windows
      if (hop || nudge || (next == ACQUIRE && state != ACQUIRE))
        windows <= '0;
      else if (state == ACQUIRE && window_end && windows != 4'hf)
        windows <= windows + 1'b1;

      // GAIN at power-up and on request, until one completes
      if (state == OFF || gain_req)
        gain_pending <= 1'b1;
      else if (state == GAIN && cal_done)
        gain_pending <= 1'b0;

      // one recalibration, then an error
      acquire_err <= 1'b0;
      if (fresh) begin
        retried <= 1'b0;
        gave_up <= 1'b0;
      end else if (fail && !retried) begin
        retried <= 1'b1;
      end else if (fail) begin
        gave_up     <= 1'b1;
        acquire_err <= 1'b1;
      end

      lost <= (next == LOST) && (state != LOST);

      // band steps until lock, after a one-step write
      if (hop)
        hopped <= 1'b1;
      else if (next != ACQUIRE)
        hopped <= 1'b0;

      // band step and its blanking
      if (hop || next != ACQUIRE)
        settle <= '0;
      else if (nudge)
        settle <= BW'(BLANK);
      else if (settle != '0)
        settle <= settle - 1'b1;
    end
endmodule
