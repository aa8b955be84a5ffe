// =============================================================================================
// window_model.sv: vctrl against vlo and vhi, with hysteresis
// =============================================================================================
`timescale 1ps/1fs
module window_model #(
  parameter int  MAXT  = 8,
  parameter real HYST  = 0.005                 // a few mV
) (
  input  real  vctrl,
  input  real  temp_c,
  output logic below,                          // vctrl under vlo
  output logic above                           // vctrl over vhi
);
  real tt [0:MAXT-1];
  real lo [0:MAXT-1];
  real hi [0:MAXT-1];
  real vlo, vhi, w;
  int  nt;

  task automatic load(input string fname);
    int fd, k, b, r;
    real f, t, l, h;
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "window_model: cannot open %s", fname);
    r = $fscanf(fd, "%d", nt);
    if (r != 1 || nt < 1 || nt > MAXT) $fatal(1, "window_model: bad table count");
    for (k = 0; k < nt; k++) begin
      r = $fscanf(fd, "%f %f %f", t, l, h);
      if (r != 3) $fatal(1, "window_model: bad table header %0d", k);
      tt[k] = t;
      lo[k] = l;
      hi[k] = h;
      for (b = 0; b < 160; b++) r = $fscanf(fd, "%f", f);
    end
    $fclose(fd);
  endtask

  initial begin
    below = 1'b0;
    above = 1'b0;
  end

  // levels linear in temperature
  always @(vctrl or temp_c) begin
    int k;
    if (nt > 0) begin
      k = 0;
      while (k < nt - 2 && temp_c > tt[k + 1]) k++;
      w   = (nt == 1) ? 0.0 : (temp_c - tt[k]) / (tt[k + 1] - tt[k]);
      vlo = lo[k] + (nt == 1 ? 0.0 : (lo[k + 1] - lo[k]) * w);
      vhi = hi[k] + (nt == 1 ? 0.0 : (hi[k + 1] - hi[k]) * w);
      if (vctrl < vlo - HYST / 2) below = 1'b1;
      else if (vctrl > vlo + HYST / 2) below = 1'b0;
      if (vctrl > vhi + HYST / 2) above = 1'b1;
      else if (vctrl < vhi - HYST / 2) above = 1'b0;
    end
  end
endmodule
