// =============================================================================================
// hold_model.sv: hold driver to vmid, vfast or vslow
// =============================================================================================
`timescale 1ps/1fs
module hold_model #(
  parameter real G_S  = 5e-3,                  // 0.5 mA at 0.1 V error
  parameter real IMAX = 0.7e-3                 // class-A output stage
) (
  input  logic [1:0] hold,                     // 00 off, 01 vmid, 10 vfast, 11 vslow
  input  logic       ready,                    // bias levels settled
  input  real        vmid,
  input  real        vfast,
  input  real        vslow,
  output real        g_s,                      // i = g_s (level - vctrl), |i| <= i_max
  output real        level,
  output real        i_max
);
  always @* begin
    case (hold)
      2'b01:   level = vmid;
      2'b10:   level = vfast;
      default: level = vslow;
    endcase
    g_s   = (hold == 2'b00 || !ready) ? 0.0 : G_S;
    i_max = IMAX;
  end
endmodule
