// ----------------------------------------------------------------------------
// thermo.sv  Band code to bank thermometer
// ----------------------------------------------------------------------------
module thermo (
  input  logic [4:0]  band,
  output logic [31:1] t
);
  // band b sets t[1..b]
  always_comb
    for (int k = 1; k <= 31; k++)
      t[k] = (band >= 5'(k));
endmodule
