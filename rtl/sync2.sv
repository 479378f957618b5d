// ----------------------------------------------------------------------------
// sync2.sv  Two-flop synchroniser for an asynchronous level
// ----------------------------------------------------------------------------
module sync2 (
  input  logic clk,
  input  logic rstn,
  input  logic d,
  output logic q
);
  logic meta;

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) {q, meta} <= 2'b00;
    else       {q, meta} <= {meta, d};
endmodule
