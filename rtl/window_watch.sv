// ----------------------------------------------------------------------------
// window_watch.sv  VCTRL held outside the comparator window
// ----------------------------------------------------------------------------
module window_watch #(
  parameter int HOLD = 32
) (
  input  logic clk,
  input  logic rstn,
  input  logic run,
  input  logic above,
  input  logic below,
  output logic left,
  output logic high
);
  // successive samples of one flag
  localparam int CW = $clog2(HOLD + 1);

  logic [CW-1:0] count;
  logic          side;   // 1 above, 0 below
  logic          one;
  assign one  = above ^ below;
  assign left = (count == CW'(HOLD));
  assign high = side;   // the flag held, with left

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      count <= '0;
      side  <= 1'b0;
    end else begin
      side <= above;
      // neither flag, or both
      if (!run || !one)
        count <= '0;
      else if (count != '0 && above != side)
        count <= CW'(1);   // the other flag, a new run
      else if (count != CW'(HOLD))
        count <= count + 1'b1;
    end
endmodule
