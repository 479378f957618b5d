// ----------------------------------------------------------------------------
// track.sv  Band tracking on the window comparators
// ----------------------------------------------------------------------------
module track #(
  parameter int RUN   = 4,
  parameter int BLANK = 192
) (
  input  logic       clk,
  input  logic       rstn,
  input  logic       run,
  input  logic       above,
  input  logic       below,
  input  logic       busy,
  input  logic [4:0] band,
  output logic       step_faster,
  output logic       step_slower,
  output logic       out_of_range
);
  // above: VCTRL > VH, so one band faster (band - 1)
  // below: VCTRL < VL, so one band slower (band + 1)
  localparam int BW = $clog2(BLANK + 1);

  logic [2:0]    above_run, below_run;
  logic [BW-1:0] blank;
  logic          above_full, below_full;
  assign above_full = above && above_run == 3'(RUN - 1);
  assign below_full = below && below_run == 3'(RUN - 1);

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      above_run    <= '0;
      below_run    <= '0;
      blank        <= '0;
      step_faster  <= 1'b0;
      step_slower  <= 1'b0;
      out_of_range <= 1'b0;
    end else begin
      step_faster  <= 1'b0;
      step_slower  <= 1'b0;
      out_of_range <= 1'b0;
      if (!run) begin
        above_run <= '0;
        below_run <= '0;
        blank     <= '0;
      end else if (blank != '0 || busy) begin
        // blanking, and no end before the band step's
        above_run <= '0;
        below_run <= '0;
        if (blank != '0) blank <= blank - 1'b1;
      end else if (above_full || below_full) begin
        above_run <= '0;
        below_run <= '0;
        blank     <= BW'(BLANK);
        // hold at either end
        if (above_full) begin
          if (band == 5'd0)  out_of_range <= 1'b1;
          else               step_faster  <= 1'b1;
        end else begin
          if (band == 5'd31) out_of_range <= 1'b1;
          else               step_slower  <= 1'b1;
        end
      end else begin
        above_run <= above ? above_run + 1'b1 : 3'd0;
        below_run <= below ? below_run + 1'b1 : 3'd0;
      end
    end
endmodule
