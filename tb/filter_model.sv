// =============================================================================================
// filter_model.sv: R, C1, C2 returned to VDD; the vctrl node
// =============================================================================================
`timescale 1ps/1fs
module filter_model #(
  parameter real DT_PS = 1000.0                // R C2 = 20 ns: 20 steps
) (
  input  real  i_pump,                         // pulses: charge taken edge by edge
  input  real  g_hold,                         // hold driver: conductance, level, limit
  input  real  v_hold,
  input  real  i_hold_max,
  input  real  g_clamp,                        // clamp: conductance, level
  input  real  v_clamp,
  input  real  r_ohm,
  input  real  c1_f,
  input  real  c2_f,
  input  real  vdd_v,                          // pump compliance: rails
  output real  vctrl,
  output real  v1                              // C1 node
);
  real q_pump, i_prev, t_prev, i_r, i_in, g, dt;

  initial begin
    q_pump = 0.0;
    i_prev = 0.0;
    t_prev = 0.0;
    dt     = DT_PS * 1e-12;
  end

  // pump charge between steps, exact at each edge
  always @(i_pump) begin
    q_pump = q_pump + i_prev * ($realtime - t_prev) * 1e-12;
    t_prev = $realtime;
    i_prev = i_pump;
  end

  // C2 dv/dt = i_pump + i_hold + i_clamp - (vctrl - v1)/R ; C1 dv1/dt = (vctrl - v1)/R
  // hold and clamp implicit (stiff), the rest explicit
  always #(DT_PS) begin
    q_pump = q_pump + i_prev * ($realtime - t_prev) * 1e-12;
    t_prev = $realtime;
    i_r    = (vctrl - v1) / r_ohm;
    i_in   = q_pump / dt - i_r + g_clamp * v_clamp;
    g      = g_clamp;
    if (g_hold > 0.0) begin
      if (g_hold * (v_hold - vctrl) > i_hold_max) i_in = i_in + i_hold_max;
      else if (g_hold * (v_hold - vctrl) < -i_hold_max) i_in = i_in - i_hold_max;
      else begin
        i_in = i_in + g_hold * v_hold;
        g    = g + g_hold;
      end
    end
    vctrl  = (vctrl + i_in * dt / c2_f) / (1.0 + g * dt / c2_f);
    v1     = v1 + i_r * dt / c1_f;
    if (vctrl > vdd_v) vctrl = vdd_v;
    if (vctrl < 0.0) vctrl = 0.0;
    q_pump = 0.0;
  end
endmodule
