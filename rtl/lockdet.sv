// ----------------------------------------------------------------------------
// lockdet.sv  Lock detector on the ref-minus-fb count
// ----------------------------------------------------------------------------
module lockdet #(
  parameter int WINDOW       = 64,
  parameter int LOCK_WINDOWS = 4
) (
  input  logic        clk,
  input  logic        rstn,
  input  logic        run,
  input  logic [11:0] fbc,
  output logic        window_end,
  output logic        locked
);
  // The change of the ref-minus-fb count over a window is WINDOW minus the
  // fb edges counted in it. Locked after LOCK_WINDOWS windows in a row with
  // no change; lost once the count has moved by 2 or more since lock.
  logic        run_q;
  logic [5:0]  phase;
  logic [11:0] snap;
  logic [2:0]  clean;
  logic [1:0]  drift;       // signed, -1..1 since lock

  logic [11:0] count;
  logic [13:0] change;      // signed
  logic [13:0] drift_next;  // signed
  logic        lose;
  assign count      = fbc - snap;
  assign change     = 14'(WINDOW) - {2'b00, count};
  assign drift_next = {{12{drift[1]}}, drift} + change;
  assign lose       = $signed(drift_next) >= 14'sd2 || $signed(drift_next) <= -14'sd2;

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      run_q      <= 1'b0;
      phase      <= '0;
      snap       <= '0;
      clean      <= '0;
      drift      <= '0;
      window_end <= 1'b0;
      locked     <= 1'b0;
    end else begin
      run_q      <= run;
      window_end <= 1'b0;
      if (!run) begin
        phase  <= '0;
        clean  <= '0;
        drift  <= '0;
        locked <= 1'b0;
      end else if (!run_q) begin
        snap  <= fbc;
        phase <= '0;
      end else if (phase == 6'(WINDOW - 1)) begin
        // window end
        phase      <= '0;
        snap       <= fbc;
        window_end <= 1'b1;
        if (!locked) begin
          if (change != 14'd0)
            clean <= '0;
          else if (clean == 3'(LOCK_WINDOWS - 1)) begin
            clean  <= '0;
            drift  <= '0;
            locked <= 1'b1;
          end else
            clean <= clean + 1'b1;
        end else if (lose)
          locked <= 1'b0;
        else
          drift <= drift_next[1:0];
      end else begin
        phase <= phase + 1'b1;
      end
    end
endmodule
