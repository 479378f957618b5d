// ----------------------------------------------------------------------------
// divprog.sv  Divider program, launched on the falling edge
// ----------------------------------------------------------------------------
module divprog #(
  parameter logic [5:0] N_DEFAULT = 6'd32
) (
  input  logic       clk,
  input  logic       rstn,
  input  logic [5:0] ndiv,
  output logic [3:0] p,
  output logic [1:0] s
);
  // N = 4P + S, P and S from one edge
  // The falling edge lies half a reference period from the locked reload.
  always_ff @(negedge clk or negedge rstn)
    if (!rstn) begin
      p <= N_DEFAULT[5:2];
      s <= N_DEFAULT[1:0];
    end else begin
      p <= ndiv[5:2];
      s <= ndiv[1:0];
    end
endmodule
