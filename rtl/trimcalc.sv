// ----------------------------------------------------------------------------
// trimcalc.sv  Pump trim from the two gain counts
// ----------------------------------------------------------------------------
module trimcalc (
  input  logic        clk,
  input  logic        rstn,
  input  logic        start,
  input  logic [11:0] c_l,
  input  logic [11:0] c_h,
  input  logic [9:0]  k,
  output logic        done,
  output logic        err,
  output logic [4:0]  trim
);
  // the rule, in integers
  //   C_H <= C_L: error, trim unchanged
  //   q    = floor((2 K (C_H + C_L) + 64 (C_H - C_L)) / (128 (C_H - C_L)))
  //   trim = clamp(q - 1, 0, 31)
  // The product is built by shift and add over K's bits, the quotient by
  // restoring division; q of 32 or more gives trim 31 at once.
  typedef enum logic [1:0] {IDLE, MUL, DIV} step_t;

  step_t       step;
  logic [25:0] num;       // numerator, then remainder
  logic [25:0] addend;    // 2 (C_H + C_L) shifted
  logic [25:0] divisor;   // 128 (C_H - C_L) shifted
  logic [9:0]  kbits;
  logic [3:0]  n;
  logic [4:0]  q;

  logic [12:0] sum;
  logic [11:0] diff;
  assign sum  = {1'b0, c_h} + {1'b0, c_l};
  assign diff = c_h - c_l;

  // one adder: num + addend, or num - divisor
  logic [26:0] acc;
  logic        fits;
  logic [4:0]  q_next;
  assign acc    = (step == DIV) ? {1'b0, num} + {1'b0, ~divisor} + 27'd1
                                : {1'b0, num} + {1'b0, addend};
  assign fits   = acc[26];
  assign q_next = q | (5'(fits) << n[2:0]);

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      step    <= IDLE;
      num     <= '0;
      addend  <= '0;
      divisor <= '0;
      kbits   <= '0;
      n       <= '0;
      q       <= '0;
      done    <= 1'b0;
      err     <= 1'b0;
      trim    <= '0;
    end else begin
      done <= 1'b0;
      case (step)
        IDLE:
          if (start) begin
            if (c_h <= c_l) begin
              err  <= 1'b1;
              done <= 1'b1;
            end else begin
              err     <= 1'b0;
              num     <= 26'(diff) << 6;
              addend  <= 26'(sum) << 1;
              divisor <= 26'(diff) << 12;
              kbits   <= k;
              n       <= 4'd9;
              q       <= '0;
              step    <= MUL;
            end
          end
        // num += 2 K (C_H + C_L), one bit of K a cycle
        MUL: begin
          if (kbits[0]) num <= acc[25:0];
          addend <= addend << 1;
          kbits  <= kbits >> 1;
          if (n == 4'd0) begin
            n    <= 4'd5;
            step <= DIV;
          end else begin
            n <= n - 1'b1;
          end
        end
        // q bit 5 saturates, then bits 4..0
        DIV: begin
          divisor <= divisor >> 1;
          n       <= n - 1'b1;
          if (n == 4'd5) begin
            if (fits) begin
              trim <= 5'd31;
              done <= 1'b1;
              step <= IDLE;
            end
          end else begin
            if (fits) num <= acc[25:0];
            q <= q_next;
            if (n == 4'd0) begin
              trim <= (q_next == 5'd0) ? 5'd0 : q_next - 1'b1;
              done <= 1'b1;
              step <= IDLE;
            end
          end
        end
        default: step <= IDLE;
      endcase
    end
endmodule
