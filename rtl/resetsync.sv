// ----------------------------------------------------------------------------
// resetsync.sv  Reset asserted at once, released on clock
// ----------------------------------------------------------------------------
module resetsync (
  input  logic clk,
  input  logic arstn,
  output logic rstn
);
  logic meta;

  always_ff @(posedge clk or negedge arstn)
    if (!arstn) {rstn, meta} <= 2'b00;
    else        {rstn, meta} <= {meta, 1'b1};
endmodule
