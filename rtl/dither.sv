// ----------------------------------------------------------------------------
// dither.sv  Band step spread by a first-order sigma-delta
// ----------------------------------------------------------------------------
module dither #(
  parameter int RAMP = 64
) (
  input  logic       clk,
  input  logic       rstn,
  input  logic       run,
  input  logic       step_faster,
  input  logic       step_slower,
  input  logic [4:0] band,
  output logic [4:0] band_shown,
  output logic       busy,
  output logic       commit_faster,
  output logic       commit_slower
);
  // cycle count c = 0..RAMP-1, duty c / RAMP
  localparam int CW = $clog2(RAMP);

  logic          active;
  logic          faster;
  logic [CW-1:0] cycle;
  logic [CW-1:0] acc;
  logic [CW:0]   sum;
  logic          overflow;
  logic          last;
  logic [4:0]    band_new;
  assign sum      = {1'b0, acc} + {1'b0, cycle};
  assign overflow = sum >= (CW + 1)'(RAMP);
  assign last     = cycle == CW'(RAMP - 1);
  assign band_new = faster ? band - 1'b1 : band + 1'b1;

  // new band on an overflow
  assign busy          = active && run;
  assign band_shown    = (busy && overflow) ? band_new : band;
  assign commit_faster = busy && last && faster;
  assign commit_slower = busy && last && !faster;

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      active <= 1'b0;
      faster <= 1'b0;
      cycle  <= '0;
      acc    <= '0;
    end else if (!run) begin
      // abandoned, old band kept
      active <= 1'b0;
    end else if (active) begin
      cycle <= cycle + 1'b1;
      acc   <= overflow ? CW'(sum - (CW + 1)'(RAMP)) : sum[CW-1:0];
      if (last) active <= 1'b0;
    end else if (step_faster || step_slower) begin
      // half an LSB in, so the count rounds
      active <= 1'b1;
      faster <= step_faster;
      cycle  <= '0;
      acc    <= CW'(RAMP / 2);
    end
endmodule
