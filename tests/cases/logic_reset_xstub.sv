// =============================================================================================
// logic_reset_xstub.sv: a jolt_ctrl whose band is never reset
// =============================================================================================
module jolt_ctrl (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       rst_n,
  input  logic       below,
  input  logic       above,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [4:0] band,
  output logic [3:0] icp,
  output logic [3:0] p,
  output logic [1:0] hold,
  output logic       en
);
  always_ff @(posedge ref_clk) band <= band;   // no reset: stays X
  assign rdata = 8'd0;
  assign icp   = 4'd9;
  assign p     = 4'd0;
  assign hold  = 2'b00;
  assign en    = 1'b0;
endmodule
