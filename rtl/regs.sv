// ----------------------------------------------------------------------------
// regs.sv  Register file on the reference clock
// ----------------------------------------------------------------------------
module regs #(
  parameter logic [5:0] N_DEFAULT = 6'd32,
  parameter logic [9:0] K_DEFAULT = 10'd290
) (
  input  logic        clk,
  input  logic        rstn,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,
  output logic        enable,
  output logic        track_en,
  output logic        gain_req,
  output logic        recal_req,
  output logic [5:0]  ndiv,
  output logic        ndiv_new,
  output logic        ndiv_hop,
  output logic [9:0]  k,
  input  logic [2:0]  state,
  input  logic        locked,
  input  logic [4:0]  band,
  input  logic [4:0]  trim,
  input  logic [11:0] c_l,
  input  logic [11:0] c_h,
  input  logic        cal_err_set,
  input  logic        oor_set,
  input  logic        lost_set
);
  // addresses (doc/registers.md)
  localparam logic [3:0] A_CTRL   = 4'h0;
  localparam logic [3:0] A_NDIV   = 4'h1;
  localparam logic [3:0] A_STATUS = 4'h2;
  localparam logic [3:0] A_BAND   = 4'h3;
  localparam logic [3:0] A_TRIM   = 4'h4;
  localparam logic [3:0] A_K_LO   = 4'h5;
  localparam logic [3:0] A_K_HI   = 4'h6;
  localparam logic [3:0] A_CL_LO  = 4'h7;
  localparam logic [3:0] A_CL_HI  = 4'h8;
  localparam logic [3:0] A_CH_LO  = 4'h9;
  localparam logic [3:0] A_CH_HI  = 4'ha;
  localparam logic [3:0] A_LOLCNT = 4'hb;

  logic       cal_err, out_of_range, lost;
  logic [7:0] lolcnt;
  logic       wr_ctrl, wr_ndiv, wr_status, wr_lolcnt;
  logic       ndiv_ok, ndiv_one;
  assign wr_ctrl   = we && addr == A_CTRL;
  assign wr_ndiv   = we && addr == A_NDIV;
  assign wr_status = we && addr == A_STATUS;
  assign wr_lolcnt = we && addr == A_LOLCNT;
  // N = 16..32 only
  assign ndiv_ok   = wdata >= 8'd16 && wdata <= 8'd32;
  // one step from N
  assign ndiv_one  = wdata[5:0] == ndiv + 6'd1 || wdata[5:0] == ndiv - 6'd1;

  // CTRL, NDIV, K
  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      enable    <= 1'b0;
      track_en  <= 1'b0;
      gain_req  <= 1'b0;
      recal_req <= 1'b0;
      ndiv      <= N_DEFAULT;
      ndiv_new  <= 1'b0;
      ndiv_hop  <= 1'b0;
      k         <= K_DEFAULT;
    end else begin
      // self-clearing requests
      gain_req  <= wr_ctrl && wdata[2];
      recal_req <= wr_ctrl && wdata[3];
      ndiv_new  <= wr_ndiv && ndiv_ok && wdata[5:0] != ndiv;
      ndiv_hop  <= wr_ndiv && ndiv_ok && ndiv_one;
      if (wr_ctrl) begin
        enable   <= wdata[0];
        track_en <= wdata[1];
      end
      if (wr_ndiv && ndiv_ok)
        ndiv <= wdata[5:0];
      if (we && addr == A_K_LO)
        k[7:0] <= wdata;
      if (we && addr == A_K_HI)
        k[9:8] <= wdata[1:0];
    end

  // STATUS flags, set wins over write-one-to-clear
  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      cal_err      <= 1'b0;
      out_of_range <= 1'b0;
      lost         <= 1'b0;
      lolcnt       <= '0;
    end else begin
      if (cal_err_set || (wr_ndiv && !ndiv_ok))
        cal_err <= 1'b1;
      else if (wr_status && wdata[4])
        cal_err <= 1'b0;
      if (oor_set)
        out_of_range <= 1'b1;
      else if (wr_status && wdata[5])
        out_of_range <= 1'b0;
      if (lost_set)
        lost <= 1'b1;
      else if (wr_status && wdata[6])
        lost <= 1'b0;
      // saturating, a write clears
      if (wr_lolcnt)
        lolcnt <= '0;
      else if (lost_set && lolcnt != 8'hff)
        lolcnt <= lolcnt + 1'b1;
    end

  // read, one cycle
  logic [7:0] rmux, k_lo, k_hi, cl_lo, cl_hi, ch_lo, ch_hi;
  assign k_lo  = k[7:0];
  assign k_hi  = {6'b0, k[9:8]};
  assign cl_lo = c_l[7:0];
  assign cl_hi = {4'b0, c_l[11:8]};
  assign ch_lo = c_h[7:0];
  assign ch_hi = {4'b0, c_h[11:8]};
  always_comb
    case (addr)
      A_CTRL:   rmux = {6'b0, track_en, enable};
      A_NDIV:   rmux = {2'b0, ndiv};
      A_STATUS: rmux = {1'b0, lost, out_of_range, cal_err, locked, state};
      A_BAND:   rmux = {3'b0, band};
      A_TRIM:   rmux = {3'b0, trim};
      A_K_LO:   rmux = k_lo;
      A_K_HI:   rmux = k_hi;
      A_CL_LO:  rmux = cl_lo;
      A_CL_HI:  rmux = cl_hi;
      A_CH_LO:  rmux = ch_lo;
      A_CH_HI:  rmux = ch_hi;
      A_LOLCNT: rmux = lolcnt;
      default:  rmux = 8'h00;
    endcase

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) rdata <= '0;
    else       rdata <= rmux;
endmodule
