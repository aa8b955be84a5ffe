// =============================================================================================
// clamp_model.sv: fast clamp holding vctrl above vclamp
// =============================================================================================
`timescale 1ps/1fs
module clamp_model #(
  parameter real G_S = 5e-3                    // own fast path: 75 uA at 15 mV
) (
  input  real vctrl,
  input  real vclamp,
  output real g_s,                             // i = g_s (vclamp - vctrl) while below
  output real level
);
  always @* begin
    level = vclamp;
    g_s   = (vctrl < vclamp) ? G_S : 0.0;
  end
endmodule
