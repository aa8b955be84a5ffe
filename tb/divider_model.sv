// =============================================================================================
// divider_model.sv: divide by 16 + p, stops above its fmax
// =============================================================================================
`timescale 1ps/1fs
module divider_model #(
  parameter real DT_PS = 1000.0                // phase step
) (
  input  logic       run,
  input  real        f_hz,                     // oscillator
  input  logic [3:0] p,
  input  real        fmax_hz,                  // stuck divider above this
  input  real        delay_ps,                 // fb phase excursion
  output logic       fb
);
  real cyc, adv, t_edge;
  int  n;

  initial begin
    fb  = 1'b0;
    cyc = 0.0;
  end

  // oscillator phase in cycles since the last fb edge; edges placed inside the step
  always #(DT_PS) begin
    n = 16 + p;
    if (run && f_hz > 0.0 && f_hz <= fmax_hz) begin
      adv = f_hz * DT_PS * 1e-12;
      if (cyc + adv >= n) begin
        t_edge = (n - cyc) / f_hz * 1e12;
        cyc    = cyc + adv - n;
        fb <= #(t_edge + delay_ps) 1'b1;
        fb <= #(t_edge + delay_ps + 0.5e12 * n / f_hz) 1'b0;
      end else
        cyc = cyc + adv;
    end
  end
endmodule
