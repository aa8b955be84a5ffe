// =============================================================================================
// pump_model.sv: charge pump, code x step with UP/DN mismatch
// =============================================================================================
`timescale 1ps/1fs
module pump_model (
  input  logic       up,
  input  logic       dn,
  input  logic [3:0] icp,
  input  logic [1:0] hold,                     // pump off while held
  input  logic       ready,                    // no current until the bias settles
  input  real        step_a,                   // A per code
  input  real        mismatch,                 // (I_up - I_dn) / mean
  input  logic       reversed,                 // wiring fault of the no-lock scenario
  output real        i_out                     // into vctrl: UP lowers vctrl, raises f
);
  real i_up, i_dn, i_net;

  always @* begin
    i_up  = icp * step_a * (1.0 + mismatch / 2.0);
    i_dn  = icp * step_a * (1.0 - mismatch / 2.0);
    i_net = (dn ? i_dn : 0.0) - (up ? i_up : 0.0);
    i_out = (hold != 2'b00 || !ready) ? 0.0 : (reversed ? -i_net : i_net);
  end
endmodule
