// =============================================================================================
// jolt_fb_domain.sv: fb Gray counter and reference-loss watchdog
// =============================================================================================
module jolt_fb_domain #(
  parameter int WD_CYCLES = 8                 // fb cycles with no reference edge
) (
  input  logic       fb,
  input  logic       rst_n,                   // synchronised to fb
  input  logic [3:0] ref_gray,                // reference edge counter, ref_clk domain
  input  logic       clr,                     // ref_clk domain: reference back, clear the flag
  output logic [7:0] fb_gray,                 // fb edges, Gray coded
  output logic       ref_lost                 // no reference edge in WD_CYCLES fb cycles
);
  logic [7:0] fb_bin;                          // 256 > 64 x (167 MHz / 50 MHz)
  logic [3:0] ref_s, ref_prev;                 // 16 > highest ref/fb ratio, so no aliasing
  logic       wd_rst_n;                         // reset, or cleared from the reference side
  logic [3:0] quiet;                           // fb cycles since a reference edge
  logic       ref_seen;

  // ---- Gray counter ----
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      fb_bin  <= '0;
      fb_gray <= '0;
    end else begin
      fb_bin  <= fb_bin + 8'd1;
      fb_gray <= (fb_bin + 8'd1) ^ ((fb_bin + 8'd1) >> 1);
    end

  // ---- reference activity into the fb domain ----
  jolt_sync #(.W(4)) u_ref_s (.clk(fb), .rst_n(rst_n), .d(ref_gray), .q(ref_s));

  assign ref_seen = (ref_s != ref_prev);

  // ---- watchdog: cleared without an fb edge (the divider may be stopped) ----
  assign wd_rst_n = rst_n && !clr;

  always_ff @(posedge fb or negedge wd_rst_n)
    if (!wd_rst_n) begin
      ref_prev <= '0;
      quiet    <= '0;
      ref_lost <= 1'b0;
    end else begin
      ref_prev <= ref_s;
      if (ref_seen)
        quiet <= '0;
      else if (quiet != 4'(WD_CYCLES))
        quiet <= quiet + 4'd1;
      if (!ref_seen && quiet == 4'(WD_CYCLES - 1))
        ref_lost <= 1'b1;                      // set on the 8th quiet cycle
    end
endmodule
