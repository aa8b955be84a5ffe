// =============================================================================================
// vco_model.sv: band tables, piecewise linear in vctrl, linear in temperature
// =============================================================================================
`timescale 1ps/1fs
module vco_model #(
  parameter int MAXT = 8                       // tables at most
) (
  input  logic       run,                      // enabled and settled
  input  logic [4:0] band,                     // code 0 fastest
  input  real        vctrl,
  input  real        temp_c,
  output real        f_hz
);
  real vpt [0:4];                              // 0.40 0.50 0.75 1.00 1.10 V
  real tt [0:MAXT-1];                          // table temperatures, rising
  real ft [0:MAXT*32*5-1];                     // Hz, (temp, code, point)
  int  nt;

  // tables file: nt, then per table: temp vlo vhi, 32 lines of five Hz
  task automatic load(input string fname);
    int fd, k, b, i, r;
    real vlo, vhi, t, f;
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "vco_model: cannot open %s", fname);
    r = $fscanf(fd, "%d", nt);
    if (r != 1 || nt < 1 || nt > MAXT) $fatal(1, "vco_model: bad table count");
    for (k = 0; k < nt; k++) begin
      r = $fscanf(fd, "%f %f %f", t, vlo, vhi);
      tt[k] = t;
      if (r != 3) $fatal(1, "vco_model: bad table header %0d", k);
      for (b = 0; b < 32; b++)
        for (i = 0; i < 5; i++) begin
          r = $fscanf(fd, "%f", f);
          if (r != 1) $fatal(1, "vco_model: short table %0d band %0d", k, b);
          ft[(k * 32 + b) * 5 + i] = f;
        end
    end
    $fclose(fd);
  endtask

  initial begin
    vpt[0] = 0.40; vpt[1] = 0.50; vpt[2] = 0.75; vpt[3] = 1.00; vpt[4] = 1.10;
  end

  // f of one table at vctrl: piecewise linear, extrapolated outside 0.40..1.10 V
  function automatic real f_table(input int k, input int b, input real v);
    int i;
    i = 0;
    while (i < 3 && v > vpt[i + 1]) i++;
    return ft[(k * 32 + b) * 5 + i] + (ft[(k * 32 + b) * 5 + i + 1] - ft[(k * 32 + b) * 5 + i])
           * (v - vpt[i]) / (vpt[i + 1] - vpt[i]);
  endfunction

  // linear in temperature between the two tables around it
  function automatic real f_of(input int b, input real v, input real t);
    int k;
    if (nt == 1) return f_table(0, b, v);
    k = 0;
    while (k < nt - 2 && t > tt[k + 1]) k++;
    return f_table(k, b, v) + (f_table(k + 1, b, v) - f_table(k, b, v))
           * (t - tt[k]) / (tt[k + 1] - tt[k]);
  endfunction

  always @* f_hz = run ? f_of(band, vctrl, temp_c) : 0.0;
endmodule
