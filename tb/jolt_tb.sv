// =============================================================================================
// jolt_tb.sv: jolt_ctrl closed around real-number block models
// =============================================================================================
`timescale 1ps/1fs
module jolt_tb;
  // ---- corner parameters (params file, in the order written by tb/logic.py) ----
  real fref_hz, vdd_v, temp0_c, icp_step_a, icp_mismatch, r_ohm, c1_f, c2_f;
  real vmid_v, vfast_v, vslow_v, vclamp_v, settle_us, div_fmax_hz;

  // ---- bench state ----
  string scen, pfile, tfile;
  real   tref_ps, temp_c, fmax_hz, fb_delay_ps;
  logic  ref_clk, ref_on, rst_n, ready, reversed;
  logic [2:0] addr;
  logic [7:0] wdata;
  logic       we;
  int    errs;

  wire [7:0] rdata;
  wire [4:0] band;
  wire [3:0] icp, p;
  wire [1:0] hold;
  wire       en, fb, up, dn, below, above;
  real       i_pump, g_hold, v_hold, i_hold_max, g_clamp, v_clamp, vctrl, v1, f_hz;

  // ---- Icp table, read apart from the logic ----
  logic [3:0] icp_file [0:31];
  initial $readmemh("rtl/icp_table.mem", icp_file);

  // ---- the logic ----
  jolt_ctrl dut (
    .ref_clk(ref_clk), .fb(fb), .rst_n(rst_n), .below(below), .above(above),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .band(band), .icp(icp), .p(p), .hold(hold), .en(en)
  );

  // ---- the blocks ----
  pfd_model     u_pfd   (.ref_in(ref_clk), .fb(fb), .up(up), .dn(dn));
  pump_model    u_pump  (.up(up), .dn(dn), .icp(icp), .hold(hold), .ready(ready),
                         .step_a(icp_step_a), .mismatch(icp_mismatch), .reversed(reversed),
                         .i_out(i_pump));
  hold_model    u_hold  (.hold(hold), .ready(ready), .vmid(vmid_v), .vfast(vfast_v),
                         .vslow(vslow_v), .g_s(g_hold), .level(v_hold), .i_max(i_hold_max));
  clamp_model   u_clamp (.vctrl(vctrl), .vclamp(vclamp_v), .g_s(g_clamp), .level(v_clamp));
  filter_model  u_filt  (.i_pump(i_pump), .g_hold(g_hold), .v_hold(v_hold),
                         .i_hold_max(i_hold_max), .g_clamp(g_clamp), .v_clamp(v_clamp),
                         .r_ohm(r_ohm), .c1_f(c1_f), .c2_f(c2_f), .vdd_v(vdd_v),
                         .vctrl(vctrl), .v1(v1));
  vco_model     u_vco   (.run(ready), .band(band), .vctrl(vctrl), .temp_c(temp_c), .f_hz(f_hz));
  divider_model u_div   (.run(ready), .f_hz(f_hz), .p(p), .fmax_hz(fmax_hz),
                         .delay_ps(fb_delay_ps), .fb(fb));
  window_model  u_win   (.vctrl(vctrl), .temp_c(temp_c), .below(below), .above(above));

  // ---- reference ----
  initial begin
    ref_clk = 1'b0;
    forever
      if (ref_on) begin
        ref_clk = 1'b1;
        #(tref_ps / 2.0);
        ref_clk = 1'b0;
        #(tref_ps / 2.0);
      end else
        #(1000.0);
  end

  // ---- bias and regulator settle after en ----
  real fb_phase;                               // divider's start, share of 16 cycles
  always @(posedge en) begin
    ready = 1'b0;
    #(settle_us * 1e6);
    u_div.cyc = 16.0 * fb_phase;
    if (en) ready = 1'b1;
  end
  always @(negedge en) ready = 1'b0;

  // ---- checks ----
  task automatic check(input bit ok, input string msg);
    if (!ok) begin
      errs++;
      $display("ASSERT FAIL %s t=%0.3f us: %s", scen, $realtime / 1e6, msg);
    end
  endtask

  function automatic real absr(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // ---- observed figures ----
  wire  locked_st = dut.locked_q && !dut.rl_fb;
  real  t_ref, t_fb, fb_period, pe_ps, t_en;
  int   lock_rises, loss_events, drift_steps, drift_up, drift_dn, search_starts, stuck_wins;
  real  t_last_step, t_below, t_above, pe_max_locked;

  always @(posedge ref_clk) t_ref = $realtime;
  always @(posedge fb) begin
    if (t_fb > 0.0) fb_period = $realtime - t_fb;
    t_fb  = $realtime;
    pe_ps = t_fb - t_ref;                      // fb after ref: positive
    if (pe_ps > tref_ps / 2.0) pe_ps = pe_ps - tref_ps;
    if (locked_st && ref_on && absr(pe_ps) > pe_max_locked) pe_max_locked = absr(pe_ps);
  end
  always @(posedge en) t_en = $realtime;
  always @(posedge below) t_below = $realtime;
  always @(posedge above) t_above = $realtime;
  always @(posedge dut.lock_lost) loss_events++;
  int lock_falls, near_hits, handovers;
  always @(negedge locked_st) if (ref_on && lock_rises > 0) lock_falls++;
  always @(dut.state) if (dut.state == 3'd2) search_starts++;

  // lock: frequency, phase and vctrl at the moment the logic says so
  always @(posedge locked_st) begin
    lock_rises++;
    check(absr(fb_period - tref_ps) < 0.02 * tref_ps, "lock declared with fb off frequency");
    check(absr(pe_ps) < 10000.0, "lock declared with phase error over 10 ns");
    // the count alone decides lock (finding G18); outside the window only at a band end,
    // where the band-end loss follows
    check((vctrl >= u_win.vlo - 0.01 && vctrl <= u_win.vhi + 0.01)
          || (band == 5'd0 && below) || (band == 5'd31 && above),
          "lock declared with vctrl outside vlo..vhi");
  end

  // while locked, at every fb edge: ref edges less fb edges within one, phase under 10 ns;
  // a scenario with a planted loop fault (slip_ok) allows slips but not two past the loss rule
  real  ref_t [0:255];
  int   nref, nfb, j0, d_now, d_worst, slip_ok, end_cyc;
  bit   armed, told_d, told_pe, told_w, w_gap;   // w_gap: an fb edge missing in this window
  real  pe_u, pe_u_worst;

  always @(posedge locked_st) begin
    armed    = ref_on;
    nref     = 1;                              // the reference edge that closed the last window
    nfb      = 0;
    j0       = -1;
    ref_t[0] = t_ref;
    told_d   = 0;
    told_pe  = 0;
    told_w   = 0;
    w_gap    = 0;
  end
  always @(negedge locked_st) armed = 0;
  always @(negedge ref_on) armed = 0;
  always @(posedge ref_clk)
    if (armed) begin
      ref_t[nref % 256] = $realtime;
      nref++;
    end

  always @(posedge fb)
    if (armed) begin
      real tf, tr;
      int  k;
      tf = $realtime;
      if (j0 < 0) j0 = (tf - ref_t[(nref - 1) % 256] <= tref_ps / 2.0) ? nref - 1 : nref;
      k = nfb + j0;                            // this fb edge's reference edge
      if (nref - k > 200) tr = 0.0;
      else if (k < nref) tr = ref_t[k % 256];
      else tr = ref_t[(nref - 1) % 256] + (k - nref + 1) * tref_ps;
      pe_u  = tf - tr;
      nfb++;
      d_now = nref - nfb;
      if (d_now > d_worst) d_worst = d_now;
      if (-d_now > d_worst) d_worst = -d_now;
      if (absr(pe_u) > pe_u_worst) pe_u_worst = absr(pe_u);
      if (slip_ok == 0) begin
        if (!told_d && (d_now > 1 || d_now < -1)) begin
          told_d = 1;
          check(0, $sformatf("locked with ref edges less fb edges at %0d", d_now));
        end
        if (!told_pe && absr(pe_u) >= 10000.0) begin
          told_pe = 1;
          check(0, $sformatf("locked with phase error %0.2f ns", pe_u / 1000.0));
        end
      end else if (!told_d && (d_now > 2 || d_now < -2)) begin
        told_d = 1;
        check(0, $sformatf("locked through %0d slips: loss not flagged", d_now));
      end
    end

  // locked with the phase under 10 ns: every window counts exactly 32 (finding R3)
  always @(posedge ref_clk)
    if (armed) begin
      if ($realtime - t_fb > tref_ps + 10000.0) w_gap = 1;
      if (slip_ok == 0 && !told_w && !w_gap && dut.state == 3'd6 && dut.win_end
          && dut.diff != 8'd32) begin
        told_w = 1;
        check(0, $sformatf("locked window counted %0d, not 32", dut.diff));
      end
      if (dut.win_end) w_gap = 0;
    end

  // fb jitter about its mean delay: edges that straddle the aligned reference edge
  real jitter_ps;
  int  seed;
  always @(posedge fb)
    if (jitter_ps > 0.0) fb_delay_ps = jitter_ps * (($random(seed) & 1023) / 1023.0);

  // locked at a band end with the comparator on: a loss within 64 cycles (and two to sync)
  always @(posedge ref_clk) begin
    if (locked_st && !dut.override && ((band == 5'd0 && below) || (band == 5'd31 && above)))
      end_cyc++;
    else
      end_cyc = 0;
    if (end_cyc == 70) check(0, "locked 70 cycles at a band end with vctrl outside the window");
  end

  // nearest band at vmid for the target, from the oscillator's own table
  function automatic int ideal_band();
    real best, e;
    int  b, bb;
    best = 1e30;
    bb   = 0;
    for (b = 0; b < 32; b++) begin
      e = absr(u_vco.f_of(b, vmid_v, temp_c) / (16 + p) - 1e12 / tref_ps);
      if (e < best) begin
        best = e;
        bb   = b;
      end
    end
    return bb;
  endfunction

  // every band move: legal for the state the logic is in
  logic [4:0] band_prev;
  logic [2:0] state_prev;
  always @(band) begin
    logic [4:0] x;
    #1;
    x = band ^ band_prev;
    if (!dut.override && band !== band_prev && rst_n) begin
      if (dut.state == 3'd6 && state_prev == 3'd6) begin
        // drift step: one code, toward the comparator that fired, spaced and held
        drift_steps++;
        check(band == band_prev - 1 || band == band_prev + 1, "drift step of more than one code");
        if (band == band_prev - 1) begin
          drift_dn++;
          check(below, "step faster without below");
          check($realtime - t_below >= 63.0 * tref_ps, "step faster before 64 cycles below");
        end else begin
          drift_up++;
          check(above, "step slower without above");
          check($realtime - t_above >= 63.0 * tref_ps, "step slower before 64 cycles above");
        end
        check(t_last_step == 0.0 || $realtime - t_last_step >= 319.0 * tref_ps,
              "drift steps closer than 64 + 256 cycles");
        t_last_step = $realtime;
      end else if (dut.state == 3'd2) begin
        // search: restart at 16, one binary step, or one code to the final pair's neighbour
        check(band == 5'd16 || x == (x & -x) || (x == 3 * (x & -x) && (band_prev & x) > (band & x))
              || (dut.fin != 2'd0 && (band == band_prev + 1 || band == band_prev - 1)),
              $sformatf("search move %0d -> %0d is not a binary step", band_prev, band));
      end else if (dut.state == 3'd3 && state_prev == 3'd2) begin
        // range check at a band end after the final pair
        check((band == 5'd0 && hold == 2'b10) || (band == 5'd31 && hold == 2'b11),
              $sformatf("range check at band %0d, hold %b", band, hold));
      end else if (dut.state == 3'd4 && state_prev == 3'd2) begin
        // hand-over from search: nearest band at vmid or one of its neighbours
        check(band + 1 >= ideal_band() && band <= ideal_band() + 1,
              $sformatf("search ended at %0d, nearest band %0d", band, ideal_band()));
      end else
        check(0, $sformatf("band moved %0d -> %0d in state %0d", band_prev, band, dut.state));
    end
    band_prev = band;
  end
  always @(posedge ref_clk) #2 state_prev = dut.state;

  // search hand-over with no band move
  always @(dut.state) begin
    #1;
    if (dut.state == 3'd4 && state_prev == 3'd2 && !dut.override) begin
      check(band + 1 >= ideal_band() && band <= ideal_band() + 1,
            $sformatf("search ended at %0d, nearest band %0d", band, ideal_band()));
      handovers++;
      if (band == ideal_band()) near_hits++;
    end
  end

  // divider stopped in a search window
  always @(posedge ref_clk)
    if (dut.state == 3'd2 && dut.counting && ready && f_hz > fmax_hz) stuck_wins++;

  // ---- register port ----
  task automatic wr(input logic [2:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    addr  = a;
    wdata = d;
    we    = 1'b1;
    @(negedge ref_clk);
    we    = 1'b0;
  endtask

  task automatic rd(input logic [2:0] a, output logic [7:0] d);
    addr = a;
    #(1000.0);
    d = rdata;
  endtask

  // ---- power-up to enable ----
  task automatic power_up(input int n, input real t0);
    temp_c     = t0;
    ref_on     = 1'b1;
    rst_n      = 1'b0;
    u_filt.vctrl = vdd_v;                      // filter returned to VDD, discharged
    u_filt.v1    = vdd_v;
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    wr(3'd1, 8'(n));
    wr(3'd0, 8'h01);                           // enable
  endtask

  task automatic wait_lock(input real limit_us, output real t_us);
    real t0;
    t0 = $realtime;
    while (!locked_st && $realtime - t0 < limit_us * 1e6) #(1000.0);
    t_us = locked_st ? ($realtime - t_en) / 1e6 : -1.0;
  endtask

  task automatic wait_us(input real us);
    #(us * 1e6);
  endtask

  task automatic set_ref(input real hz);
    tref_ps = 1e12 / hz;
  endtask

  // ---- scenarios ----
  task automatic cold(input int n, input bit figs, output real t);
    logic [7:0] st;
    power_up(n, temp0_c);
    wait_lock(40.0, t);
    check(t > 0.0, $sformatf("N = %0d: no lock within 40 us", n));
    check(t > 0.0 && t <= 10.0, $sformatf("N = %0d: lock time %0.2f us over 10 us", n, t));
    if (figs) $display("FIG lock_time_n%0d_us = %0.3f", n, t > 0.0 ? t : 40.0);
    if (t > 0.0) begin
      wait_us(4.0);
      rd(3'd2, st);
      check(st[0] && !st[1] && !st[2], $sformatf("N = %0d: not held in lock", n));
      check(absr(pe_ps) < 2000.0, $sformatf("N = %0d: phase error %0.0f ps after 4 us", n, pe_ps));
    end
  endtask

  // cold starts at five divider start phases for each N
  task automatic cold_phases();
    real t, worst;
    worst = 0.0;
    for (int k = 0; k < 5; k++)
      for (int n = 16; n <= 20; n++) begin
        fb_phase = 0.1 + 0.2 * k;
        cold(n, 0, t);
        worst = (t < 0.0 || worst < 0.0) ? -1.0 : (t > worst ? t : worst);
      end
    $display("FIG cold_phases_worst_us = %0.3f", worst < 0.0 ? 40.0 : worst);
  endtask

  task automatic range_end(input real hz, input int n, input logic [4:0] b, input logic [1:0] h);
    real t0;
    logic [7:0] st;
    set_ref(hz);
    power_up(n, temp0_c);
    t0 = $realtime;
    while (!dut.search_fail && $realtime - t0 < 30e6) #(1000.0);
    rd(3'd2, st);
    check(st[2], "search did not flag failure");
    check(!st[0] && lock_rises == 0, "locked out of range");
    check(band == b, $sformatf("loop left at band %0d, not %0d", band, b));
    check(hold == h, $sformatf("hold %b, not %b", hold, h));
    check(st[7:5] == 3'd7, "not in the failed state");
    $display("FIG range_flag = %0d", st[2] && band == b);
  endtask

  // reference at an end of the range: slow (fast) at vmid on code 0 (31), inside at the window edge
  task automatic range_in(input real hz, input int n, input logic [4:0] b);
    real t;
    logic [7:0] st;
    set_ref(hz);
    power_up(n, temp0_c);
    wait_lock(40.0, t);
    rd(3'd2, st);
    check(t > 0.0, "no lock at the end of the range");
    check(!st[2], "search_fail at a reference inside the range");
    check(band == b, $sformatf("locked at band %0d, not %0d", band, b));
    $display("FIG range_end_lock_cycles = %0.0f", t * 1e6 / tref_ps);
  endtask

  // drift ramp from one temperature end to the other and back; strict: 1 both ways, 0 any step,
  // 2 no step check (the model sums the steps of both ramps)
  task automatic drift(input int n, input real rate_c_us, input int strict, input real t_start);
    real t, t_end, dir;
    t_end = (t_start < 0.0) ? 100.0 : -40.0;
    dir   = (t_start < 0.0) ? 1.0 : -1.0;
    power_up(n, t_start);
    wait_lock(40.0, t);
    check(t > 0.0, $sformatf("drift: no lock at %0.0f C", t_start));
    pe_max_locked = 0.0;
    drift_steps   = 0;
    loss_events   = 0;
    while (dir * (t_end - temp_c) > 0.0) begin
      #(10000.0);
      temp_c = temp_c + dir * rate_c_us * 0.01;
    end
    while (dir * (temp_c - t_start) > 0.0) begin
      #(10000.0);
      temp_c = temp_c - dir * rate_c_us * 0.01;
    end
    wait_us(10.0);
    check(loss_events == 0 && locked_st, $sformatf("drift: %0d losses of lock", loss_events));
    if (strict == 1) check(drift_up > 0 && drift_dn > 0, "drift: no band step both ways");
    else if (strict == 0) check(drift_steps > 0, "drift: no band step");
    $display("FIG drift_steps = %0d", drift_steps);
    $display("FIG drift_losses = %0d", loss_events + (locked_st ? 0 : 1));
    $display("FIG drift_pe_max_ns = %0.3f", pe_max_locked / 1000.0);
  endtask

  task automatic phase_step();
    real t;
    power_up(18, temp0_c);
    wait_lock(40.0, t);
    check(t > 0.0, "no lock before the excursion");
    wait_us(3.0);
    loss_events   = 0;
    pe_max_locked = 0.0;
    fb_delay_ps   = 3000.0;                    // fb 3 ns late for 1 us
    wait_us(1.0);
    fb_delay_ps   = 0.0;
    wait_us(4.0);
    check(loss_events == 0 && locked_st, "3 ns excursion lost lock");
    $display("FIG excursion_pe_max_ns = %0.3f", pe_max_locked / 1000.0);
  endtask

  task automatic ref_lost();
    real t;
    logic [7:0] st;
    logic [4:0] b0;
    power_up(18, temp0_c);
    wait_lock(40.0, t);
    check(t > 0.0, "no lock before the reference stops");
    wait_us(2.0);
    b0     = band;
    @(negedge ref_clk);
    ref_on = 1'b0;
    t = $realtime;
    while (!dut.rl_fb && $realtime - t < 1e6) #(100.0);
    check(dut.rl_fb && $realtime - t >= 7.0 * fb_period && $realtime - t <= 12.0 * fb_period,
          $sformatf("watchdog after %0.1f fb cycles, not 8 to 11", ($realtime - t) / fb_period));
    wait_us(0.5);
    rd(3'd2, st);
    check(st[3], "ref_lost not set");
    check(!st[0], "locked still set without a reference");
    check(hold == 2'b01, "vctrl not held at vmid without a reference");
    check(absr(vctrl - vmid_v) < 0.02, "vctrl not at vmid without a reference");
    wait_us(1.5);
    ref_on = 1'b1;
    t_en   = $realtime;
    wait_lock(20.0, t);
    check(t > 0.0 && t < 10.0, "no lock 10 us after the reference returned");
    check(band + 1 >= b0 && band <= b0 + 1, "relocked on another band");
    rd(3'd2, st);
    check(st[3], "ref_lost not sticky");
    wr(3'd0, 8'h03);                           // enable, clear
    rd(3'd2, st);
    check(!st[3] && st[0], "ref_lost not cleared, or lock lost by the clear");
    $display("FIG relock_us = %0.3f", t);
  endtask

  task automatic stuck_div();
    real t, ftarget;
    logic [4:0] b0;
    set_ref(40e6);                             // target far from code 16: the first step stops it
    ftarget = 16 * 40e6;
    fmax_hz = 1.15 * ftarget;                  // above the clamp of the lock band, below code 16
    power_up(16, temp0_c);
    wait_lock(40.0, t);
    check(t > 0.0 && t * 1e6 / tref_ps <= 500.0,          // 10 us at the 50 MHz reference
          "no lock in 500 cycles with the divider stopping above 1.15 x target");
    check(stuck_wins > 0, "no search window met the stopped divider");
    b0 = band;
    wait_us(2.0);
    fmax_hz = 0.0;                             // divider stops in lock for 1.3 us: two windows
    t = $realtime;
    while (!dut.lock_lost && $realtime - t < 1.3e6) #(1000.0);
    check(dut.lock_lost, "stopped divider not seen as a loss within two windows");
    #(1.3e6 - ($realtime - t));
    fmax_hz = 1.15 * ftarget;
    t_en = t;
    wait_lock(30.0, t);
    check(t > 0.0 && t < 12.0, "no relock after the divider stopped");
    check(band + 1 >= b0 && band <= b0 + 1, "relocked on another band");
    $display("FIG stuck_relock_us = %0.3f", t);
  endtask

  // divider limit between the target and the lock band's clamp frequency: no silent hang
  task automatic stuck_latch();
    real t0;
    fmax_hz = 1.02 * 20 * fref_hz;
    power_up(20, temp0_c);
    t0 = $realtime;
    while (!(locked_st && $realtime - t0 > 20e6) && !dut.search_fail && $realtime - t0 < 80e6)
      #(1000.0);
    check(locked_st || (dut.search_fail && dut.state == 3'd7 && hold == 2'b01),
          "neither locked nor failed 80 us after enable");
    $display("FIG latch_outcome = %0d", locked_st ? 1 : 0);
  endtask

  task automatic no_lock();
    real t0;
    logic [7:0] st, bd;
    reversed = 1'b1;                           // pump wired backwards
    power_up(18, temp0_c);
    t0 = $realtime;
    while (!dut.search_fail && $realtime - t0 < 60e6) #(1000.0);
    rd(3'd2, st);
    rd(3'd3, bd);
    check(st[2], "no search_fail after the retries");
    check(lock_rises == 0, "locked with the pump reversed");
    check(search_starts == 3, $sformatf("%0d searches, not 3", search_starts));
    check(bd[6:5] == 2'd2, "retries not 2");
    check(hold == 2'b01, "failed loop not held at vmid");
    $display("FIG timeout_fail_us = %0.3f", ($realtime - t_en) / 1e6);
  endtask

  task automatic n_refused();
    real t;
    logic [7:0] st, d;
    power_up(18, temp0_c);
    wait_lock(40.0, t);
    check(t > 0.0, "no lock at N = 18");
    wr(3'd1, 8'd15);
    rd(3'd1, d);
    rd(3'd2, st);
    check(d == 8'd18 && p == 4'd2, "N = 15 taken");
    check(st[4] && st[0] && st[7:5] == 3'd6, "N = 15: no error bit, or lock disturbed");
    wr(3'd0, 8'h03);                           // clear
    rd(3'd2, st);
    check(!st[4], "error bit not cleared");
    wr(3'd1, 8'd21);
    rd(3'd1, d);
    rd(3'd2, st);
    check(d == 8'd18 && p == 4'd2 && st[4] && st[0], "N = 21 taken");
    wr(3'd1, 8'd255);
    rd(3'd1, d);
    check(d == 8'd18, "N = 255 taken");
    wr(3'd1, 8'd16);                           // accepted: search again
    rd(3'd1, d);
    check(d == 8'd16 && p == 4'd0, "N = 16 refused");
    #(100000.0);
    check(!locked_st && dut.state != 3'd6, "new N did not restart the search");
    t_en = $realtime;
    wait_lock(20.0, t);
    check(t > 0.0 && absr(fb_period - tref_ps) < 0.01 * tref_ps, "no lock at the new N = 16");
  endtask

  task automatic registers();
    logic [7:0] d;
    real t;
    int a;
    ref_on = 1'b1;
    rst_n  = 1'b0;
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    rd(3'd0, d); check(d == 8'h00, $sformatf("CONTROL after reset %h", d));
    rd(3'd1, d); check(d == 8'd16, $sformatf("DIVIDE after reset %h", d));
    rd(3'd2, d); check(d == 8'h00, $sformatf("STATUS after reset %h", d));
    rd(3'd3, d); check(d == 8'h10, $sformatf("BAND after reset %h", d));
    rd(3'd4, d); check(d == 8'h10, $sformatf("MANUAL after reset %h", d));
    rd(3'd5, d); check(d == {icp_file[16], 4'h9}, $sformatf("ICP after reset %h", d));
    rd(3'd6, d); check(d == 8'h00, "address 6 not 0");
    rd(3'd7, d); check(d == 8'h00, "address 7 not 0");
    check(en == 1'b0 && hold == 2'b00 && p == 4'd0, "outputs after reset");
    for (a = 16; a <= 20; a++) begin
      wr(3'd1, 8'(a));
      rd(3'd1, d);
      check(d == 8'(a) && p == 4'(a - 16), $sformatf("N = %0d not taken", a));
    end
    wr(3'd2, 8'hff);                           // read-only
    rd(3'd2, d); check(d == 8'h00, "STATUS written");
    wr(3'd3, 8'hff);
    rd(3'd3, d); check(d == 8'h10, "BAND written");
    wr(3'd4, 8'h87);                           // override, band 7
    wr(3'd5, 8'h05);                           // icp 5
    rd(3'd4, d); check(d == 8'h87, "MANUAL read back");
    rd(3'd5, d); check(d == 8'h55, $sformatf("ICP read back %h", d));
    check(band == 5'd7 && icp == 4'd5, "override not on the outputs");
    rd(3'd3, d); check(d[4:0] == 5'd7, "BAND does not show the manual band");
    wr(3'd1, 8'd18);
    wr(3'd0, 8'h01);                           // enable: no search under override
    check(en == 1'b1, "en not set");
    wait_lock(20.0, t);
    check(locked_st && band == 5'd7 && icp == 4'd5, "no lock on the manual band");
    wr(3'd0, 8'h05);                           // enable, restart
    check(dut.state == 3'd2 && !locked_st, "restart bit did not start a search");
    wait_lock(20.0, t);
    check(locked_st && band == 5'd7, "no lock on the manual band after a restart");
    wr(3'd4, 8'h07);                           // override off
    check(band == dut.band_q && icp == dut.icp_band, "override still on the outputs");
    check(dut.state == 3'd2 && !locked_st, "override off did not start a search");
    wait_lock(20.0, t);
    check(locked_st, "no lock after override off");
    wr(3'd0, 8'h00);                           // disable
    rd(3'd0, d); check(d == 8'h00 && en == 1'b0 && hold == 2'b00, "disable");
  endtask

  // pump current zero (finding G4): vctrl floats at vmid, fb off by the band's error
  task automatic dead_pump();
    slip_ok    = 1;
    icp_step_a = 0.0;
    power_up(18, temp0_c);
    wait_us(40.0);
    check(lock_rises == 0 || dut.lock_lost, "dead pump: locked, no loss flagged");
    $display("FIG dead_pump_locks = %0d", lock_rises);
    $display("FIG dead_pump_losses = %0d", lock_falls);
    $display("FIG dead_pump_slips_max = %0d", d_worst);
  endtask

  // locked on code 0 low in the window, heated to 75 C: vctrl at the clamp (finding G4)
  task automatic band_end_hot();
    real t;
    slip_ok = 1;
    set_ref(61e6);
    power_up(20, temp0_c);
    wait_lock(40.0, t);
    check(t > 0.0 && band == 5'd0, "no lock on code 0 before heating");
    loss_events = 0;
    lock_falls  = 0;
    while (temp_c < 75.0) begin
      #(10000.0);
      temp_c = temp_c + 0.01;                  // 1 C/us
    end
    wait_us(20.0);
    check(dut.lock_lost && loss_events > 0, "code 0 out of reach at 75 C: no loss flagged");
    $display("FIG band_end_losses = %0d", lock_falls);
    $display("FIG band_end_slips_max = %0d", d_worst);
  endtask

  // stuck divider set-up, locked on band 27, reference stopped 2 us (finding G6)
  task automatic ref_lost_stuck();
    real t;
    logic [7:0] st;
    set_ref(40e6);
    fmax_hz = 1.15 * 16 * 40e6;                // 736 MHz: band 16 at vmid stops the divider
    power_up(16, temp0_c);
    wait_lock(40.0, t);
    check(t > 0.0 && band == 5'd27, $sformatf("no lock on band 27 (band %0d)", band));
    wait_us(2.0);
    @(negedge ref_clk);
    ref_on = 1'b0;
    wait_us(2.0);
    check(dut.rl_fb && hold == 2'b01, "reference loss not seen");
    ref_on = 1'b1;
    t_en   = $realtime;
    wait_lock(40.0, t);
    check(t > 0.0 && t * 1e6 / tref_ps <= 500.0,
          $sformatf("no relock within 500 cycles of the reference's return (%0.2f us)", t));
    check(!dut.rl_fb, "fb-domain loss flag still set");
    rd(3'd2, st);
    check(st[0] && !st[2], "not locked after the reference returned");
    $display("FIG ref_back_relock_us = %0.3f", t > 0.0 ? t : 40.0);
    wr(3'd0, 8'h00);                           // disable, enable
    wr(3'd0, 8'h01);
    wait_lock(40.0, t);
    check(t > 0.0 && t * 1e6 / tref_ps <= 500.0, "no lock after disable and enable");
  endtask

  // reset in mid-search: every output at its reset value, then a cold lock
  task automatic reset_search();
    real t;
    logic [7:0] st;
    power_up(18, temp0_c);
    while (!(dut.state == 3'd2 && dut.counting && dut.bitpos == 3'd2)) @(posedge ref_clk);
    #(3000.0);
    rst_n = 1'b0;
    #(1000.0);
    check(en == 1'b0 && hold == 2'b00 && band == 5'd16 && p == 4'd0 && icp == icp_file[16],
          "outputs in reset");
    rd(3'd2, st);
    check(st == 8'h00, $sformatf("STATUS in reset %h", st));
    repeat (3) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    check(dut.state == 3'd0 && !locked_st, "not idle after reset");
    wr(3'd1, 8'd18);
    wr(3'd0, 8'h01);
    wait_lock(40.0, t);
    check(t > 0.0 && t <= 10.0, $sformatf("lock %0.2f us after reset and enable", t));
    $display("FIG reset_relock_us = %0.3f", t > 0.0 ? t : 40.0);
  endtask

  // N written while locked: search again and lock at each new N
  task automatic n_locked();
    real t, worst;
    int  ns [4] = '{20, 16, 19, 17};
    power_up(18, temp0_c);
    wait_lock(40.0, t);
    check(t > 0.0, "no lock at N = 18");
    worst = 0.0;
    foreach (ns[i]) begin
      wait_us(2.0);
      wr(3'd1, 8'(ns[i]));
      t_en = $realtime;
      wait_lock(40.0, t);
      check(t > 0.0 && t <= 10.0, $sformatf("N = %0d written in lock: lock after %0.2f us", ns[i], t));
      check(p == 4'(ns[i] - 16) && absr(fb_period - tref_ps) < 0.02 * tref_ps,
            $sformatf("N = %0d: fb off frequency", ns[i]));
      worst = (t < 0.0 || worst < 0.0) ? -1.0 : (t > worst ? t : worst);
    end
    $display("FIG n_write_relock_us = %0.3f", worst < 0.0 ? 40.0 : worst);
  endtask

  // slow heating ramp: steps one way only, no step back, no loss
  task automatic slow_ramp();
    real t;
    power_up(20, temp0_c);
    wait_lock(40.0, t);
    check(t > 0.0, "no lock before the ramp");
    drift_steps = 0;
    drift_up    = 0;
    drift_dn    = 0;
    loss_events = 0;
    while (temp_c < 100.0) begin
      #(10000.0);
      temp_c = temp_c + 0.002;                 // 0.2 C/us
    end
    wait_us(40.0);
    check(loss_events == 0 && locked_st, $sformatf("slow ramp: %0d losses", loss_events));
    check(drift_dn > 0 && drift_up == 0,
          $sformatf("slow ramp: %0d steps faster, %0d slower", drift_dn, drift_up));
    check(drift_steps <= 4, $sformatf("slow ramp: %0d steps for 8.8%%", drift_steps));
    $display("FIG ramp_steps = %0d", drift_steps);
  endtask

  // targets across every band of a table with 1.5 to 2.7% steps (finding G18)
  task automatic g18_targets(input int b0, input int b1);
    real t, ft, f0, f1, worst;
    int  n, cnt, fails;
    logic started;
    started = 0;
    worst   = 0.0;
    cnt     = 0;
    fails   = 0;
    for (int b = b0; b <= b1; b++)
      for (int k = 1; k <= 3; k++) begin
        // 0.2, 0.5 and 0.8 of the way to the next slower code (below code 31 past the end)
        f0 = u_vco.f_of(b, vmid_v, temp_c);
        f1 = b < 31 ? u_vco.f_of(b + 1, vmid_v, temp_c) : f0 * f0 / u_vco.f_of(30, vmid_v, temp_c);
        ft = f0 * (f1 / f0) ** (0.3 * k - 0.1);
        n = int'(ft / 50e6);
        n = n < 16 ? 16 : (n > 20 ? 20 : n);
        set_ref(ft / n);
        if (!started) begin
          power_up(n, temp0_c);
          started = 1;
        end else begin
          wr(3'd1, 8'(n));
          t_en = $realtime;
        end
        wait_lock(40.0, t);
        cnt++;
        if (!(t > 0.0 && ($realtime - t_en) / tref_ps <= 500.0 && !dut.search_fail)) begin
          fails++;
          check(0, $sformatf("band %0d, target %0.4f GHz: no lock within 500 cycles", b, ft / 1e9));
        end
        if ((($realtime - t_en) / tref_ps) > worst) worst = ($realtime - t_en) / tref_ps;
        wait_us(1.0);
      end
    $display("FIG g18_targets = %0d", cnt);
    $display("FIG g18_failed = %0d", fails);
    $display("FIG g18_lock_cycles_max = %0.0f", worst);
    $display("FIG g18_nearest = %0d", near_hits);
    $display("FIG g18_handovers = %0d", handovers);
  endtask

  // fb jitter of 400 ps about the aligned edge (finding R3): lock, and no loss in 20 us
  task automatic fb_jitter();
    real t;
    jitter_ps = 400.0;
    power_up(18, temp0_c);
    wait_lock(40.0, t);
    check(t > 0.0 && t <= 10.0, $sformatf("jittered fb: lock after %0.2f us", t));
    loss_events = 0;
    wait_us(20.0);
    check(loss_events == 0 && locked_st, "jittered fb: lock lost");
    $display("FIG jitter_lock_us = %0.3f", t > 0.0 ? t : 40.0);
  endtask

  // ---- run one scenario ----
  initial begin
    real tl, dt0;
    int  dn;
    errs = 0; lock_rises = 0; loss_events = 0; drift_steps = 0; drift_up = 0; drift_dn = 0;
    search_starts = 0; stuck_wins = 0; t_last_step = 0.0; t_below = 0.0; t_above = 0.0;
    lock_falls = 0; near_hits = 0; handovers = 0;
    armed = 0; slip_ok = 0; jitter_ps = 0.0; seed = 11; d_worst = 0; pe_u_worst = 0.0; end_cyc = 0; nref = 0; nfb = 0;
    t_ref = 0.0; t_fb = 0.0; fb_period = 0.0; pe_ps = 0.0; t_en = 0.0; pe_max_locked = 0.0;
    ref_on = 1'b0; rst_n = 1'b0; ready = 1'b0; reversed = 1'b0; we = 1'b0;
    addr = 3'd0; wdata = 8'd0; fb_delay_ps = 0.0; band_prev = 5'd16; state_prev = 3'd0;
    fb_phase = 0.0;
    if (!$value$plusargs("scen=%s", scen)) $fatal(1, "no +scen");
    if (!$value$plusargs("params=%s", pfile)) $fatal(1, "no +params");
    if (!$value$plusargs("tables=%s", tfile)) $fatal(1, "no +tables");
    begin
      int fd, r;
      fd = $fopen(pfile, "r");
      if (fd == 0) $fatal(1, "cannot open %s", pfile);
      r = $fscanf(fd, "%f %f %f %f %f %f %f %f %f %f %f %f %f %f", fref_hz, vdd_v, temp0_c,
                  icp_step_a, icp_mismatch, r_ohm, c1_f, c2_f, vmid_v, vfast_v, vslow_v,
                  vclamp_v, settle_us, div_fmax_hz);
      if (r != 14) $fatal(1, "params file: %0d numbers of 14", r);
      $fclose(fd);
    end
    u_vco.load(tfile);
    u_win.load(tfile);
    set_ref(fref_hz);
    temp_c  = temp0_c;
    fmax_hz = div_fmax_hz;
    check(settle_us * 1e-6 <= 50.0 / fref_hz, "start wait shorter than the settling time");
    if (scen == "cold_n16") cold(16, 1, tl);
    else if (scen == "cold_n17") cold(17, 1, tl);
    else if (scen == "cold_n18") cold(18, 1, tl);
    else if (scen == "cold_n19") cold(19, 1, tl);
    else if (scen == "cold_n20") cold(20, 1, tl);
    else if (scen == "range_30mhz") range_end(30e6, 16, 5'd31, 2'b11);
    else if (scen == "range_70mhz") range_end(70e6, 20, 5'd0, 2'b10);
    else if (scen == "range_end_61mhz") range_in(61e6, 20, 5'd0);
    else if (scen == "range_end_35mhz") range_in(35e6, 16, 5'd31);
    else if (scen == "cold_phases") cold_phases();
    else if (scen == "drift_f11") drift(20, 1.0, 0, -40.0);
    else if (scen == "stuck_latch") stuck_latch();
    else if (scen == "drift") drift(20, 1.0, 1, -40.0);
    else if (scen == "drift_model") begin          // +drift_n, +drift_t0: N and start end
      if (!$value$plusargs("drift_n=%d", dn)) dn = 20;
      if (!$value$plusargs("drift_t0=%f", dt0)) dt0 = -40.0;
      drift(dn, 1.0, 2, dt0);
    end
    else if (scen == "phase_step") phase_step();
    else if (scen == "ref_lost") ref_lost();
    else if (scen == "stuck_div") stuck_div();
    else if (scen == "no_lock") no_lock();
    else if (scen == "n_refused") n_refused();
    else if (scen == "registers") registers();
    else if (scen == "dead_pump") dead_pump();
    else if (scen == "fb_jitter") fb_jitter();
    else if (scen == "band_end_hot") band_end_hot();
    else if (scen == "ref_lost_stuck") ref_lost_stuck();
    else if (scen == "reset_search") reset_search();
    else if (scen == "n_locked") n_locked();
    else if (scen == "slow_ramp") slow_ramp();
    else if (scen == "g18_bands_lo") g18_targets(0, 15);
    else if (scen == "g18_bands_hi") g18_targets(16, 31);
    else $fatal(1, "unknown scenario %s", scen);
    $display("DONE %s errors = %0d", scen, errs);
    $finish;
  end

  // ---- trace for plots: time, vctrl, band, state, temperature, locked ----
  initial begin
    string trfile;
    int    trfd;
    if ($value$plusargs("trace=%s", trfile)) begin
      trfd = $fopen(trfile, "w");
      if (trfd == 0) $fatal(1, "cannot write %s", trfile);
      forever begin
        #(20000.0);
        $fdisplay(trfd, "%0.4f %0.5f %0d %0d %0.3f %0d", $realtime / 1e6, vctrl, band,
                  dut.state, temp_c, locked_st);
      end
    end
  end

  // ---- hang guard ----
  initial begin
    #(700e6);
    check(0, "scenario did not finish in 700 us");
    $display("DONE %s errors = %0d", scen, errs);
    $finish;
  end
endmodule
