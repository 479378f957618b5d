// ----------------------------------------------------------------------------
// bandcal.sv  Band search and gain counts, band and trim
// ----------------------------------------------------------------------------
module bandcal #(
  parameter int         SETTLE_SEARCH = 8,
  parameter int         SETTLE_GAIN   = 16,
  parameter logic [4:0] BAND_DEFAULT  = 5'd16,
  parameter logic [4:0] TRIM_DEFAULT  = 5'd15
) (
  input  logic        clk,
  input  logic        rstn,
  input  logic        start_search,
  input  logic        start_gain,
  input  logic        abort,
  input  logic [11:0] fbc,
  input  logic [9:0]  k,
  input  logic        step_faster,
  input  logic        step_slower,
  output logic [4:0]  band,
  output logic [4:0]  trim,
  output logic [1:0]  sel,
  output logic [11:0] c_l,
  output logic [11:0] c_h,
  output logic        done,
  output logic        gain_err
);
  // count windows, reference cycles
  localparam int SEARCH_W = 32;
  localparam int GAIN_W   = 256;

  // precharge levels
  localparam logic [1:0] SEL_MID = 2'b00;
  localparam logic [1:0] SEL_VL  = 2'b01;
  localparam logic [1:0] SEL_VH  = 2'b10;

  typedef enum logic [3:0] {
    IDLE, MID, TRY_SETTLE, TRY_COUNT, LOW_SETTLE, LOW_COUNT,
    HIGH_SETTLE, HIGH_COUNT, TRIM, BACK
  } phase_t;

  phase_t      phase;
  logic [7:0]  timer;
  logic [11:0] snap;
  logic [4:0]  kept;
  logic [4:0]  bit_mask;
  logic [11:0] count;
  logic        keep;
  logic [4:0]  band_kept;
  assign count     = fbc - snap;
  assign keep      = (count >= 12'(SEARCH_W));
  assign band_kept = keep ? band : kept;

  // a phase ends this cycle
  logic advance;
  assign advance = !abort && !start_search && !start_gain && timer == 8'd0;

  // trim rule
  logic       trim_start, trim_done, trim_err;
  logic [4:0] trim_new;

  trimcalc u_trimcalc (
    .clk(clk), .rstn(rstn), .start(trim_start),
    .c_l(c_l), .c_h(c_h), .k(k),
    .done(trim_done), .err(trim_err), .trim(trim_new)
  );

  // phase sequence
  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      phase      <= IDLE;
      timer      <= '0;
      snap       <= '0;
      kept       <= '0;
      bit_mask   <= '0;
      sel        <= SEL_MID;
      c_l        <= '0;
      c_h        <= '0;
      trim_start <= 1'b0;
      done       <= 1'b0;
      gain_err   <= 1'b0;
    end else begin
      trim_start <= 1'b0;
      done       <= 1'b0;
      gain_err   <= 1'b0;
      if (abort) begin
        phase <= IDLE;
        sel   <= SEL_MID;
      end else if (start_search) begin
        phase    <= MID;
        timer    <= 8'(SETTLE_GAIN - 1);
        sel      <= SEL_MID;
        kept     <= '0;
        bit_mask <= 5'b10000;
      end else if (start_gain) begin
        phase <= LOW_SETTLE;
        timer <= 8'(SETTLE_GAIN - 1);
        sel   <= SEL_VL;
      end else if (timer != 8'd0) begin
        timer <= timer - 1'b1;
      end else begin
        case (phase)
          IDLE: ;
          // Vmid first, then MSB first
          MID: begin
            phase <= TRY_SETTLE;
            timer <= 8'(SETTLE_SEARCH - 1);
          end
          TRY_SETTLE: begin
            snap  <= fbc;
            phase <= TRY_COUNT;
            timer <= 8'(SEARCH_W - 1);
          end
          // keep the bit while fb >= ref
          TRY_COUNT: begin
            kept     <= band_kept;
            bit_mask <= bit_mask >> 1;
            if (bit_mask == 5'b00001) begin
              phase <= IDLE;
              done  <= 1'b1;
            end else begin
              phase <= TRY_SETTLE;
              timer <= 8'(SETTLE_SEARCH - 1);
            end
          end
          // C_L at VL
          LOW_SETTLE: begin
            snap  <= fbc;
            phase <= LOW_COUNT;
            timer <= 8'(GAIN_W - 1);
          end
          LOW_COUNT: begin
            c_l   <= count;
            sel   <= SEL_VH;
            phase <= HIGH_SETTLE;
            timer <= 8'(SETTLE_GAIN - 1);
          end
          // C_H at VH
          HIGH_SETTLE: begin
            snap  <= fbc;
            phase <= HIGH_COUNT;
            timer <= 8'(GAIN_W - 1);
          end
          HIGH_COUNT: begin
            c_h        <= count;
            sel        <= SEL_MID;
            trim_start <= 1'b1;
            phase      <= TRIM;
          end
          TRIM:
            if (trim_done) begin
              gain_err <= trim_err;
              phase    <= BACK;
              timer    <= 8'(SETTLE_GAIN - 1);
            end
          // back at Vmid for ACQUIRE
          BACK: begin
            phase <= IDLE;
            done  <= 1'b1;
          end
          default: phase <= IDLE;
        endcase
      end
    end

  // band register
  // Trials during the search, one step at a time when tracking.
  always_ff @(posedge clk or negedge rstn)
    if (!rstn)
      band <= BAND_DEFAULT;
    else if (advance && phase == MID)
      band <= 5'b10000;
    else if (advance && phase == TRY_COUNT)
      band <= band_kept | (bit_mask >> 1);
    else if (phase == IDLE && step_faster && band != 5'd0)
      band <= band - 1'b1;
    else if (phase == IDLE && step_slower && band != 5'd31)
      band <= band + 1'b1;

  // trim register
  // Kept on a gain error.
  always_ff @(posedge clk or negedge rstn)
    if (!rstn)
      trim <= TRIM_DEFAULT;
    else if (advance && phase == TRIM && trim_done && !trim_err)
      trim <= trim_new;
endmodule
