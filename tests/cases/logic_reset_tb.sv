// =============================================================================================
// logic_reset_tb.sv: every output of jolt_ctrl known after reset
// =============================================================================================
`timescale 1ns/1ps
module reset_tb;
  logic       ref_clk, fb, rst_n, below, above, we;
  logic [2:0] addr;
  logic [7:0] wdata;
  wire  [7:0] rdata;
  wire  [4:0] band;
  wire  [3:0] icp, p;
  wire  [1:0] hold;
  wire        en;
  int         bad;

  jolt_ctrl dut (
    .ref_clk(ref_clk), .fb(fb), .rst_n(rst_n), .below(below), .above(above),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .band(band), .icp(icp), .p(p), .hold(hold), .en(en)
  );

  // every address, every output
  task automatic look(input string when);
    for (int a = 0; a < 8; a++) begin
      addr = 3'(a);
      #1;
      if ($isunknown(rdata) || $isunknown(band) || $isunknown(icp) || $isunknown(p)
          || $isunknown(hold) || $isunknown(en)) begin
        bad++;
        $display("XZ %s, addr %0d: rdata %b band %b icp %b p %b hold %b en %b",
                 when, a, rdata, band, icp, p, hold, en);
      end
    end
  endtask

  task automatic ref_cycles(input int n);
    repeat (n) begin
      #10 ref_clk = 1'b1;
      #10 ref_clk = 1'b0;
    end
  endtask

  initial begin
    bad   = 0;
    ref_clk = 1'b0; fb = 1'b0; below = 1'b0; above = 1'b0; we = 1'b0;
    addr  = 3'd0; wdata = 8'd0;
    rst_n = 1'b0;
    #5 look("in reset, no clock yet");
    ref_cycles(3);
    look("in reset, clocked");
    rst_n = 1'b1;
    ref_cycles(10);
    look("after reset, fb idle");
    fork
      repeat (200) begin
        #3 fb = 1'b1;
        #3 fb = 1'b0;
      end
    join_none
    ref_cycles(20);
    look("after reset, fb running");
    $display("RESET_XZ bad = %0d", bad);
    $finish;
  end
endmodule
