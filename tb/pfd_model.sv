// =============================================================================================
// pfd_model.sv: tristate phase-frequency detector
// =============================================================================================
`timescale 1ps/1fs
module pfd_model #(
  parameter real T_RST_PS = 200.0              // reset delay, no dead zone
) (
  input  logic ref_in,
  input  logic fb,
  output logic up,
  output logic dn
);
  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge ref_in) up = 1'b1;
  always @(posedge fb)     dn = 1'b1;

  // both set: reset after the delay
  always @(up or dn)
    if (up && dn) begin
      up <= #(T_RST_PS) 1'b0;
      dn <= #(T_RST_PS) 1'b0;
    end
endmodule
