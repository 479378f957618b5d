// ----------------------------------------------------------------------------
// fbcount.sv  Feedback edge counter, Gray code across clocks
// ----------------------------------------------------------------------------
module fbcount #(
  parameter int WIDTH = 12
) (
  input  logic             refclk,
  input  logic             rstn,
  input  logic             run,
  input  logic             fb,
  output logic [WIDTH-1:0] count
);
  // fb domain reset
  // Asserted at once by rstn or run low, released on the second fb edge.
  logic fb_arstn, fb_rstn;
  assign fb_arstn = rstn & run;
  resetsync u_fb_reset (.clk(fb), .arstn(fb_arstn), .rstn(fb_rstn));

  // binary and Gray counts
  // The Gray register feeds the reference domain straight from its flops.
  logic [WIDTH-1:0] bin, gray, bin_next;
  assign bin_next = bin + 1'b1;

  always_ff @(posedge fb or negedge fb_rstn)
    if (!fb_rstn) begin
      bin  <= '0;
      gray <= '0;
    end else begin
      bin  <= bin_next;
      gray <= bin_next ^ (bin_next >> 1);
    end

  // two flops on the falling edge
  // One Gray bit moves per fb edge, so a sample reads the old or new count.
  logic [WIDTH-1:0] gray_meta, gray_sync;

  always_ff @(negedge refclk or negedge rstn)
    if (!rstn) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  // Gray to binary
  logic [WIDTH-1:0] bin_sync;

  for (genvar i = 0; i < WIDTH; i++) begin : g_bin
    assign bin_sync[i] = ^(gray_sync >> i);
  end

  always_ff @(posedge refclk or negedge rstn)
    if (!rstn) count <= '0;
    else       count <= bin_sync;
endmodule
