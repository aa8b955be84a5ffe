// =============================================================================================
// jolt_ctrl.sv: sequencer, band search, lock and drift control
// =============================================================================================
module jolt_ctrl #(
  parameter string ICP_FILE     = "rtl/icp_table.mem",
  parameter int    START_CYCLES = 50               // 1 us: slowest settling 0.564 us (ss_cold)
) (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       rst_n,
  input  logic       below,                        // vctrl under vlo
  input  logic       above,                        // vctrl over vhi
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [4:0] band,                         // code 0 fastest
  output logic [3:0] icp,
  output logic [3:0] p,                            // N - 16
  output logic [1:0] hold,
  output logic       en
);
  // ---- hold codes: the pump's hold driver ----
  localparam logic [1:0] HOLD_OFF  = 2'b00;        // loop closed
  localparam logic [1:0] HOLD_MID  = 2'b01;        // vmid, search
  localparam logic [1:0] HOLD_FAST = 2'b10;        // vfast, range check
  localparam logic [1:0] HOLD_SLOW = 2'b11;        // vslow, range check

  // ---- timing, in reference cycles ----
  localparam int WIN        = 32;                  // count window; 32 fb edges at lock
  localparam int WIN_FINE   = 64;                  // final search counts: 1.6% a count
  localparam int WAIT_FIRST = 16;                  // hold settles from VDD
  localparam int WAIT_NEXT  = 4;                   // one band step
  localparam int TIMEOUT    = 128;                 // acquire, lock wait
  localparam int RETRIES    = 2;
  localparam int TRACK_RUN  = 64;                  // comparator held before a step
  localparam int TRACK_WAIT = 256;                 // after a step
  localparam int STUCK      = 4;                   // fewer edges: divider stopped, too fast
  localparam int END_RUN    = 64;                  // comparator held at a band end: loss

  // ---- states (STATUS[7:5]) ----
  typedef enum logic [2:0] {
    S_IDLE   = 3'd0,
    S_START  = 3'd1,
    S_SEARCH = 3'd2,
    S_RANGE  = 3'd3,
    S_ACQ    = 3'd4,
    S_LWAIT  = 3'd5,
    S_LOCKED = 3'd6,
    S_FAIL   = 3'd7
  } state_t;

  // ---- Icp table by band ----
  logic [3:0] icp_rom [0:31];
  initial $readmemh(ICP_FILE, icp_rom);

  // ---- resets ----
  logic rst_ref_n, rst_fb_n;
  jolt_rstsync u_rst_ref (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  jolt_rstsync u_rst_fb  (.clk(fb),      .rst_n(rst_n), .rst_sync_n(rst_fb_n));

  // ---- window count: snapshot at the start (rising edge), count at the end (falling edge) ----
  logic [7:0] snap;                                // fb count at the start
  logic [7:0] diff;                                // fb edges in the window now closing

  // ---- fb domain ----
  logic [3:0] ref_bin, ref_gray;                   // reference edges, for the watchdog
  logic [7:0] fb_gray;
  logic       rl_fb, rl_s;                         // reference lost: fb domain, synchronised
  logic       rl_prev, rl_clr;                     // its rising edge; clear back to the fb domain

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ref_bin  <= '0;
      ref_gray <= '0;
    end else begin
      ref_bin  <= ref_bin + 4'd1;
      ref_gray <= (ref_bin + 4'd1) ^ ((ref_bin + 4'd1) >> 1);
    end

  jolt_fb_domain u_fb (
    .fb(fb), .rst_n(rst_fb_n), .ref_gray(ref_gray), .clr(rl_clr),
    .fb_gray(fb_gray), .ref_lost(rl_fb)
  );
  jolt_sync #(.W(1)) u_rl_s (.clk(ref_clk), .rst_n(rst_ref_n), .d(rl_fb), .q(rl_s));

  // ---- fb count into ref_clk: two flops on the falling edge, 10 ns from the aligned edges ----
  logic [7:0] g1, g2, fbc;
  always_ff @(negedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      g1   <= '0;
      g2   <= '0;
      diff <= '0;
    end else begin
      g1   <= fb_gray;
      g2   <= g1;
      // the count half a cycle before the sequencer's edge: 10 ns for the subtraction alone
      diff <= gray2bin(g1) - snap;
    end

  function automatic logic [7:0] gray2bin(input logic [7:0] g);
    for (int i = 6; i >= 0; i--) g[i] = g[i+1] ^ g[i];
    return g;
  endfunction
  assign fbc = gray2bin(g2);

  // ---- comparators ----
  logic below_s, above_s;
  jolt_sync #(.W(2)) u_cmp_s (.clk(ref_clk), .rst_n(rst_ref_n), .d({below, above}),
                              .q({below_s, above_s}));

  // ---- registers ----
  logic       ctrl_en, override;
  logic [4:0] n_q, man_band;
  logic [3:0] man_icp;
  logic       n_err, n_write, restart_w, clear_w, ovr_w;

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ctrl_en  <= 1'b0;
      n_q      <= 5'd16;
      n_err    <= 1'b0;
      override <= 1'b0;
      man_band <= 5'd16;
      man_icp  <= 4'd9;
    end else begin
      if (we && addr == 3'd0) begin                // CONTROL
        ctrl_en <= wdata[0];
        if (wdata[1]) n_err <= 1'b0;
      end
      if (we && addr == 3'd1) begin                // DIVIDE
        if (wdata >= 8'd16 && wdata <= 8'd20) n_q <= wdata[4:0];
        else n_err <= 1'b1;                        // refused: N kept
      end
      if (we && addr == 3'd4) begin                // MANUAL
        man_band <= wdata[4:0];
        override <= wdata[7];
      end
      if (we && addr == 3'd5) man_icp <= wdata[3:0];   // ICP
    end

  assign n_write   = we && addr == 3'd1 && wdata >= 8'd16 && wdata <= 8'd20;
  assign restart_w = we && addr == 3'd0 && wdata[0] && wdata[2];
  assign clear_w   = we && addr == 3'd0 && wdata[1];
  assign ovr_w     = we && addr == 3'd4 && wdata[7] != override;    // override on or off

  // ---- sequencer ----
  state_t     state;
  logic [4:0] band_q;
  logic [1:0] hold_q, retries;
  logic [7:0] tcnt, tout;
  logic [2:0] bitpos;
  logic [1:0] fin;                                 // 0 binary, 1 final code, 2 its neighbour
  logic [7:0] cnt1;                                // final code's count
  logic       counting, first, up_pair, range_fast;
  logic       locked_q, lock_lost, search_fail, ref_lost;
  logic [5:0] run_lo, run_hi, end_run;
  logic [8:0] guard;
  logic signed [2:0] esum;                         // count error since lock, -1..1 between windows

  logic       win_end, fast, good, off2, rl_rise, at_end, lost;
  logic [7:0] cnt_m;
  logic [8:0] pair_sum;
  logic       pick_cur, slower;
  logic [4:0] pick_band, end_band;
  logic [7:0] pick_cnt, end_cnt;
  logic signed [2:0] esum_nx;

  assign win_end  = counting && tcnt == ((state == S_SEARCH && fin != 2'd0) ? 8'(WIN_FINE - 1)
                                                                            : 8'(WIN - 1));
  assign fast     = diff >= 8'(WIN) || diff < 8'(STUCK);   // not slow, or divider stopped
  assign good     = diff == 8'(WIN);                       // the count alone (finding G18)
  assign off2     = diff >= 8'(WIN + 2) || diff <= 8'(WIN - 2);
  assign rl_rise  = rl_s && !rl_prev;

  // ---- final pair: a stopped divider reads as far too fast ----
  assign cnt_m     = diff < 8'(STUCK) ? 8'hff : diff;
  assign pair_sum  = {1'b0, cnt1} + {1'b0, cnt_m};
  assign slower    = pair_sum >= 9'(2 * WIN_FINE);         // slower code nearer, or a tie
  assign pick_cur  = up_pair ? slower : !slower;           // the code now counted
  assign pick_band = pick_cur ? band_q : (up_pair ? band_q - 5'd1 : band_q + 5'd1);
  assign pick_cnt  = pick_cur ? cnt_m : cnt1;
  // search's end: a final code with no neighbour, else the pair's pick
  assign end_band  = fin == 2'd1 ? band_q : pick_band;
  assign end_cnt   = fin == 2'd1 ? cnt_m : pick_cnt;

  // ---- lock: signed sum of the count's error since lock, band ends ----
  assign esum_nx = esum + (diff == 8'(WIN + 1) ? 3'sd1 : diff == 8'(WIN - 1) ? -3'sd1 : 3'sd0);
  assign at_end  = (band == 5'd0 && below_s) || (band == 5'd31 && above_s);
  assign lost    = (win_end && (off2 || esum_nx == 3'sd2 || esum_nx == -3'sd2))
                   || (at_end && end_run == 6'(END_RUN - 1));

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state       <= S_IDLE;
      band_q      <= 5'd16;
      hold_q      <= HOLD_OFF;
      retries     <= '0;
      tcnt        <= '0;
      tout        <= '0;
      snap        <= '0;
      bitpos      <= 3'd4;
      fin         <= '0;
      cnt1        <= '0;
      counting    <= 1'b0;
      first       <= 1'b1;
      up_pair     <= 1'b0;
      range_fast  <= 1'b0;
      locked_q    <= 1'b0;
      lock_lost   <= 1'b0;
      search_fail <= 1'b0;
      ref_lost    <= 1'b0;
      run_lo      <= '0;
      run_hi      <= '0;
      end_run     <= '0;
      guard       <= '0;
      esum        <= '0;
      rl_prev     <= 1'b0;
      rl_clr      <= 1'b0;
    end else begin
      tcnt    <= tcnt + 8'd1;
      tout    <= tout + 8'd1;
      rl_prev <= rl_s;
      rl_clr  <= rl_s;                                      // reference back: clear the fb flag
      if (clear_w) begin
        lock_lost <= 1'b0;
        ref_lost  <= 1'b0;
      end
      if (rl_s) ref_lost <= 1'b1;

      if (!ctrl_en) begin
        // ---- disabled ----
        state    <= S_IDLE;
        hold_q   <= HOLD_OFF;
        locked_q <= 1'b0;
        counting <= 1'b0;
      end else if (state == S_IDLE || rl_rise) begin
        // ---- enabled, or the reference back: wait for bias and regulator ----
        state       <= S_START;
        hold_q      <= HOLD_MID;
        locked_q    <= 1'b0;
        counting    <= 1'b0;
        tcnt        <= '0;
        retries     <= '0;
        search_fail <= 1'b0;
      end else if (state == S_START) begin
        if (tcnt == 8'(START_CYCLES - 1)) begin
          state    <= S_SEARCH;
          band_q   <= 5'b10000;
          bitpos   <= 3'd4;
          fin      <= '0;
          first    <= 1'b1;
          counting <= 1'b0;
          tcnt     <= '0;
        end
      end else if (n_write || restart_w || ovr_w) begin
        // ---- new N, restart, override ----
        state       <= S_SEARCH;
        hold_q      <= HOLD_MID;
        locked_q    <= 1'b0;
        band_q      <= 5'b10000;
        bitpos      <= 3'd4;
        fin         <= '0;
        first       <= 1'b1;
        counting    <= 1'b0;
        tcnt        <= '0;
        retries     <= '0;
        search_fail <= 1'b0;
      end else begin
        case (state)
          // ---- binary search of bits 4..1 at vmid, then a code and its neighbour over 64 cycles ----
          S_SEARCH: begin
            hold_q <= HOLD_MID;
            if (override) begin
              state    <= S_ACQ;
              hold_q   <= HOLD_OFF;
              counting <= 1'b1;
              snap     <= fbc;
              tcnt     <= '0;
              tout     <= '0;
            end else if (!counting) begin
              if (tcnt == 8'((first ? WAIT_FIRST : WAIT_NEXT) - 1)) begin
                counting <= 1'b1;
                snap     <= fbc;
                tcnt     <= '0;
                first    <= 1'b0;
              end
            end else if (win_end) begin
              counting <= 1'b0;
              tcnt     <= '0;
              if (fin == 2'd0) begin
                if (!fast) band_q[bitpos] <= 1'b0;          // slow: clear the bit
                if (bitpos == 3'd1) fin <= 2'd1;            // bit 0 left to the final pair
                else begin
                  bitpos             <= bitpos - 3'd1;
                  band_q[bitpos - 1] <= 1'b1;
                end
              end else if (fin == 2'd1 && cnt_m >= 8'(WIN_FINE) && band_q != 5'd31) begin
                // final code: pair it with the neighbour on the target's side
                cnt1    <= cnt_m;
                band_q  <= band_q + 5'd1;
                up_pair <= 1'b1;
                fin     <= 2'd2;
              end else if (fin == 2'd1 && cnt_m < 8'(WIN_FINE) && band_q != 5'd0) begin
                cnt1    <= cnt_m;
                band_q  <= band_q - 5'd1;
                up_pair <= 1'b0;
                fin     <= 2'd2;
              end else begin
                // search's end: the final code at a band end, or the nearer of the pair (a tie
                // to the slower code)
                if (fin == 2'd1) cnt1 <= cnt_m;
                band_q <= end_band;
                if (end_band == 5'd0 && end_cnt < 8'(WIN_FINE)) begin
                  state      <= S_RANGE;                    // slow on code 0: check at vfast
                  range_fast <= 1'b1;
                  hold_q     <= HOLD_FAST;
                  first      <= 1'b1;
                end else if (end_band == 5'd31 && end_cnt > 8'(WIN_FINE)) begin
                  state      <= S_RANGE;                    // fast on code 31: check at vslow
                  range_fast <= 1'b0;
                  hold_q     <= HOLD_SLOW;
                  first      <= 1'b1;
                end else begin
                  state    <= S_ACQ;
                  hold_q   <= HOLD_OFF;
                  counting <= 1'b1;
                  snap     <= fbc;
                  tout     <= '0;
                end
              end
            end
          end

          // ---- range check at vfast or vslow ----
          S_RANGE: begin
            if (!counting) begin
              if (tcnt == 8'(WAIT_FIRST - 1)) begin
                counting <= 1'b1;
                snap     <= fbc;
                tcnt     <= '0;
              end
            end else if (win_end) begin
              if (range_fast ? (diff >= 8'(STUCK) && diff <= 8'(WIN - 2))
                             : (diff >= 8'(WIN + 2) || diff < 8'(STUCK))) begin
                state       <= S_FAIL;                      // loop left open at this band
                search_fail <= 1'b1;
                counting    <= 1'b0;
              end else begin
                state    <= S_ACQ;
                hold_q   <= HOLD_OFF;
                snap     <= fbc;
                tcnt     <= '0;
                tout     <= '0;
              end
            end
          end

          // ---- acquire, lock wait: one window of exactly 32 each ----
          S_ACQ, S_LWAIT: begin
            if (win_end) begin
              snap <= fbc;
              tcnt <= '0;
            end
            if (win_end && good) begin
              if (state == S_ACQ) state <= S_LWAIT;
              else state <= S_LOCKED;
              locked_q <= state == S_LWAIT;
              tout     <= '0;
              esum     <= '0;
              run_lo   <= '0;
              run_hi   <= '0;
              end_run  <= '0;
              guard    <= '0;
            end else if (tout == 8'(TIMEOUT - 1)) begin
              if (retries == 2'(RETRIES)) begin
                state       <= S_FAIL;                      // loop left open at vmid
                search_fail <= 1'b1;
                hold_q      <= HOLD_MID;
                counting    <= 1'b0;
              end else begin
                retries  <= retries + 2'd1;
                state    <= S_SEARCH;
                hold_q   <= HOLD_MID;
                band_q   <= 5'b10000;
                bitpos   <= 3'd4;
                fin      <= '0;
                first    <= 1'b1;
                counting <= 1'b0;
                tcnt     <= '0;
              end
            end
          end

          // ---- locked: loss detection and drift tracking ----
          S_LOCKED: begin
            if (win_end) begin
              snap <= fbc;
              tcnt <= '0;
              esum <= esum_nx;
            end
            end_run <= at_end ? end_run + 6'd1 : '0;
            if (lost) begin
              state     <= S_SEARCH;
              lock_lost <= 1'b1;
              locked_q  <= 1'b0;
              hold_q    <= HOLD_MID;
              retries   <= '0;
              band_q    <= 5'b10000;
              bitpos    <= 3'd4;
              fin       <= '0;
              first     <= 1'b1;
              counting  <= 1'b0;
              tcnt      <= '0;
            end else if (guard != '0) begin
              guard  <= guard - 9'd1;
              run_lo <= '0;
              run_hi <= '0;
            end else if (!override) begin
              run_lo <= below_s ? run_lo + 6'd1 : '0;
              run_hi <= above_s ? run_hi + 6'd1 : '0;
              if (below_s && run_lo == 6'(TRACK_RUN - 1) && band_q != 5'd0) begin
                band_q <= band_q - 5'd1;                    // one code faster
                guard  <= 9'(TRACK_WAIT);
                run_lo <= '0;
              end else if (above_s && run_hi == 6'(TRACK_RUN - 1) && band_q != 5'd31) begin
                band_q <= band_q + 5'd1;                    // one code slower
                guard  <= 9'(TRACK_WAIT);
                run_hi <= '0;
              end
            end
          end

          default: ;                                        // S_FAIL: until N, restart or enable
        endcase
      end
    end

  // ---- outputs ----
  logic [3:0] icp_band;
  assign icp_band = icp_rom[band_q];
  assign en       = ctrl_en;
  assign p        = 4'(n_q - 5'd16);
  assign band     = override ? man_band : band_q;
  assign icp      = override ? man_icp : icp_band;
  assign hold     = (rl_fb && ctrl_en) ? HOLD_MID : hold_q;  // reference gone: ref_clk frozen

  // ---- read data (rtl/jolt_ctrl.md, Registers) ----
  always_comb
    case (addr)
      3'd0:    rdata = {7'd0, ctrl_en};                        // CONTROL
      3'd1:    rdata = {3'd0, n_q};                            // DIVIDE
      3'd2:    rdata = {3'(state), n_err, ref_lost || rl_fb,   // STATUS
                        search_fail, lock_lost, locked_q && !rl_fb};
      3'd3:    rdata = {1'b0, retries, band};                  // BAND
      3'd4:    rdata = {override, 2'd0, man_band};             // MANUAL
      3'd5:    rdata = {icp, man_icp};                         // ICP
      default: rdata = 8'd0;
    endcase
endmodule
