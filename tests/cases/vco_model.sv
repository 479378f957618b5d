// ----------------------------------------------------------------------------
// vco_model.sv  Behavioural ring, divider and window comparators
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module vco_model (
  input  logic        refclk,
  input  logic        en,
  input  logic        rstb,
  input  logic [3:0]  p,
  input  logic [1:0]  s,
  input  logic [31:1] t,
  input  logic        pre,
  input  logic [1:0]  sel,
  output logic        fb,
  output logic        above,
  output logic        below
);
  // tuning, frequency in MHz at VCTRL = v VDD
  //   f = f0 heat ratio^band (1 + slope (v - 0.5))
  real f0    = 1180.0;
  real ratio = 0.955;
  real slope = 1.1;
  real heat  = 1.0;      // scales f0, as temperature would

  // knobs for the benches
  bit  stopped    = 1'b0;  // fb held low
  int  drop       = 0;     // fb edges to swallow in lock
  int  slip       = 0;     // in lock, one edge swallowed every slip cycles
  bit  hold_above = 1'b0;  // ABOVE forced high
  bit  hold_below = 1'b0;  // BELOW forced high

  // notional control level, VCTRL / VDD
  real v         = 0.0;
  bit  phase_lock = 1'b0;
  real dt        = 40.0;   // ns, one reference cycle
  real tau_pre   = 100.0;  // precharge
  real tau_loop  = 1000.0; // loop settling

  function automatic int band_of(input logic [31:1] code);
    int b = 0;
    for (int k = 1; k <= 31; k++) if (code[k] === 1'b1) b++;
    return b;
  endfunction

  function automatic real f_at(input int b, input real level);
    return f0 * heat * (ratio ** b) * (1.0 + slope * (level - 0.5));
  endfunction

  function automatic real tap(input logic [1:0] code);
    case (code)
      2'b01:   return 0.32;
      2'b10:   return 0.68;
      default: return 0.5;
    endcase
  endfunction

  int  n, n_last = 0, slip_count = 0;
  real f, f_fb, target, v_lock;
  assign n = 4 * p + s;

  // control level, one step a reference cycle
  always @(posedge refclk) begin
    f      = f_at(band_of(t), v);
    target = 25.0 * n;
    if (en !== 1'b1) begin
      phase_lock = 1'b0;
    end else if (pre === 1'b1) begin
      phase_lock = 1'b0;
      v = v + (tap(sel) - v) * (1.0 - $exp(-dt / tau_pre));
    end else if (stopped) begin
      // no fb edge: the pump only charges
      phase_lock = 1'b0;
      v = v + (0.95 - v) * (1.0 - $exp(-dt / tau_loop));
    end else begin
      // a new N: frequency acquired again
      if (n != n_last) phase_lock = 1'b0;
      // loop: VCTRL drifts to the lock level
      v_lock = 0.5 + (target / f_at(band_of(t), 0.5) - 1.0) / slope;
      v = v + (v_lock - v) * (1.0 - $exp(-dt / tau_loop));
      if (v > 0.95) v = 0.95;
      if (v < 0.05) v = 0.05;
      f = f_at(band_of(t), v);
      if (!phase_lock && f / target < 1.0005 && f / target > 0.9995)
        phase_lock = 1'b1;
      else if (phase_lock && (v_lock > 0.95 || v_lock < 0.05))
        phase_lock = 1'b0;
    end
    n_last = n;
  end

  // comparators
  assign above = (en === 1'b1) && (v > 0.68 || hold_above);
  assign below = (en === 1'b1) && (v < 0.32 || hold_below);

  // divided clock
  real half;
  initial fb = 1'b0;
  always begin
    if (en !== 1'b1 || rstb !== 1'b1 || stopped) begin
      fb = 1'b0;
      @(posedge refclk);
    end else if (phase_lock) begin
      // in lock, one edge a reference cycle
      @(posedge refclk);
      slip_count = slip_count + 1;
      if (drop > 0) begin
        drop = drop - 1;
      end else if (slip > 0 && slip_count >= slip) begin
        slip_count = 0;
      end else begin
        #2 fb = 1'b1;
        #20 fb = 1'b0;
      end
    end else begin
      f_fb = f_at(band_of(t), v);
      if (f_fb < 10.0) f_fb = 10.0;
      half = 500.0 * n / f_fb;
      #(half) fb = ~fb;
    end
  end
endmodule
