// Logic bench: the RTL in a behavioural loop.
`timescale 1ns / 1ps
module tb_pll_logic;
  import pll_pkg::*;
`include "osc_tt.svh"

  // ---------------- DUT ----------------
  logic        ref_clk = 1'b0, fcnt = 1'b0, win = 1'b0, late = 1'b0;
  logic        enable, rst_n;              // X, then low: a reset edge
  logic        standby = 1'b0, reg_we = 1'b0;
  logic [1:0]  reg_addr = 2'd0;
  logic [15:0] reg_wdata = 16'd0;
  wire  [15:0] reg_rdata;
  wire         en, hold, frc, frcb, p2, p1, p0, div_rst, pfd_rst, arm, clr, lock, ref_lost;
  wire  [3:0]  band;
  wire  [5:0]  code;
  wire  [1:0]  sel;

  // the standby pin 0.3 ns after the bench sets it: the bench's changes fall on the reference's edges
  // (10 ns steps), and an asynchronous level changed at the instant a flop samples it is a race that the
  // RTL and the netlist (no delays) may resolve on different edges
  wire         standby_pin;
  assign #0.3 standby_pin = standby;

`ifdef GATE
  // netlist drives, RTL probes
  `define PROBE rtl
  pll_logic_gate dut (
`else
  `define PROBE dut
  pll_logic dut (
`endif
    .ref_clk(ref_clk), .fcnt(fcnt), .win(win), .late(late), .enable(enable), .standby(standby_pin),
    .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .en(en), .band(band), .code(code), .hold(hold), .frc(frc), .frcb(frcb), .sel(sel),
    .p2(p2), .p1(p1), .p0(p0), .div_rst(div_rst), .pfd_rst(pfd_rst), .arm(arm), .clr(clr),
    .lock(lock), .ref_lost(ref_lost)
  );
  wire [37:0] outs = {reg_rdata, en, band, code, hold, frc, frcb, sel, p2, p1, p0, div_rst, pfd_rst, arm,
                      clr, lock, ref_lost};
`ifdef GATE
  wire  [15:0] r_rdata;
  wire         r_en, r_hold, r_frc, r_frcb, r_p2, r_p1, r_p0, r_div_rst, r_pfd_rst, r_arm, r_clr, r_lock,
               r_ref_lost;
  wire  [3:0]  r_band;
  wire  [5:0]  r_code;
  wire  [1:0]  r_sel;
  pll_logic rtl (
    .ref_clk(ref_clk), .fcnt(fcnt), .win(win), .late(late), .enable(enable), .standby(standby_pin),
    .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(r_rdata),
    .en(r_en), .band(r_band), .code(r_code), .hold(r_hold), .frc(r_frc), .frcb(r_frcb), .sel(r_sel),
    .p2(r_p2), .p1(r_p1), .p0(r_p0), .div_rst(r_div_rst), .pfd_rst(r_pfd_rst), .arm(r_arm), .clr(r_clr),
    .lock(r_lock), .ref_lost(r_ref_lost)
  );
  wire [37:0] r_outs = {r_rdata, r_en, r_band, r_code, r_hold, r_frc, r_frcb, r_sel, r_p2, r_p1, r_p0,
                        r_div_rst, r_pfd_rst, r_arm, r_clr, r_lock, r_ref_lost};
  int n_differ = 0, n_compared = 0;
  real t_first_differ = 0.0;
  always @(negedge ref_clk) begin
    #0.1;
    if (rst_n === 1'b1) begin
      n_compared++;
      if (outs !== r_outs) begin
        if (n_differ == 0) t_first_differ = $realtime;
        n_differ++;
      end
    end
  end
`endif

  // states and stages
  localparam int S_OFF = 0, S_START = 1, S_CAL = 2, S_CLOSE = 3, S_ACQ = 4, S_LOCK = 5,
                 S_REALIGN = 6, S_LOST = 7, S_STBY = 8;
  localparam int C_B3 = 0, C_NB = 4, C_LO = 5, C_HI = 6;
  localparam int P_WIN = 2;
  wire [3:0] st    = `PROBE.u_seq.state;
  wire [2:0] stage = `PROBE.u_cal.stage;
  wire [2:0] cph   = `PROBE.u_cal.phase;
  localparam int P_DEC = 4;

  // edges of the gated ref clock (standby gating; Design review, G3)
  int n_gclk = 0;
  always @(posedge `PROBE.u_gate.gclk) n_gclk++;

  // ---------------- the calibration's clocks (shared design review, K5, Q4) ----------------
  // The fcnt counters' clock (u_fcnt.cclk) and pll_cal's (u_cal.cclk) run only around a calibration; these
  // monitors run through every case and the case clocks_only_in_calibration judges them at the end.
  int  n_cclk = 0, n_cal_clk = 0, n_cnt_on = 0;   // edges of the two gated clocks; rises of the request in fcnt
  int  cnt_tail = 0, worst_tail = 0, n_cnt_idle = 0;   // counter edges since the request fell; past SYNC_STAGES+1
  int  n_cal_idle = 0;                             // pll_cal edges with no start, busy, done or reset
  int  n_lock_ref = 0, n_cnt_lock = 0, n_cal_lock = 0;   // ref edges in LOCK; counter and pll_cal edges there
  int  n_win_checked = 0, n_win_late = 0, n_win_stopped = 0;
  int  n_sel_idle = 0, n_hold_idle = 0;
  real t_run = -1.0;                               // first counter edge since the request rose (-1: stopped)
  real min_lead = 1.0e9;                           // ref cycles from that edge to a window's start sample
  logic [3:0] band_pre;
  logic [5:0] code_pre;
  bit  idle_pre = 1'b0;

  always @(posedge `PROBE.u_fcnt.cclk) begin
    n_cclk++;
    if (`PROBE.u_fcnt.rst_n) begin
      if (t_run < 0.0 && `PROBE.u_fcnt.cnt_s) t_run = $realtime;
      if (!`PROBE.u_cal.count) begin
        cnt_tail++;
        if (cnt_tail > worst_tail) worst_tail = cnt_tail;
        if (cnt_tail > SYNC_STAGES + 1) n_cnt_idle++;
      end else cnt_tail = 0;
      if (st == S_LOCK) n_cnt_lock++;
    end
  end
  always @(posedge `PROBE.u_fcnt.cnt_s) n_cnt_on++;
  always @(negedge `PROBE.u_fcnt.cnt_s) t_run = -1.0;

  always @(posedge `PROBE.u_cal.cclk) begin
    n_cal_clk++;
    if (!(`PROBE.u_seq.cal_start || `PROBE.u_cal.busy || `PROBE.u_cal.done || !`PROBE.rst_r_n)) n_cal_idle++;
    if (st == S_LOCK && !`PROBE.u_seq.cal_start) n_cal_lock++;
  end

  // at a window's start sample the counters have run SYNC_STAGES + 1 ref cycles at least (the sample is
  // the count two ref edges old), and they run on through the window
  always @(posedge ref_clk) begin
    real lead;
    if (st == S_LOCK) n_lock_ref++;
    if (cph == 1 && `PROBE.u_cal.tmr == 0 && !`PROBE.u_seq.cal_start && !`PROBE.u_seq.cal_abort &&
        `PROBE.rst_r_n) begin
      n_win_checked++;
      lead = (t_run < 0.0) ? -1.0 : ($realtime - t_run) / 20.0;   // ref cycles (TREF, declared below)
      if (lead < SYNC_STAGES + 1) n_win_late++;
      if (lead < min_lead) min_lead = lead;
    end
    if (cph == P_WIN && t_run < 0.0) n_win_stopped++;
    // band and code held, sel at vmid, while pll_cal is idle
    band_pre = band;
    code_pre = `PROBE.u_cal.code;
    idle_pre = `PROBE.rst_r_n && !`PROBE.u_cal.busy && !`PROBE.u_seq.cal_start && !`PROBE.u_seq.cal_abort;
  end
  always @(negedge ref_clk) begin
    if (`PROBE.rst_r_n && idle_pre && (band !== band_pre || `PROBE.u_cal.code !== code_pre)) n_hold_idle++;
    if (`PROBE.rst_r_n && !`PROBE.u_cal.busy && sel !== 2'd1) n_sel_idle++;
  end

  // ---------------- behavioural loop ----------------
  localparam real TREF = 20.0;        // ns
  localparam real TAU_F = 60.0;       // forced level
  localparam real TAU_L = 200.0;      // closed loop
  localparam real DROOP = 0.25e-3;    // V/us on hold
  localparam real FTOL = 5.0e-4;      // win: frequency error
  localparam real PTOL = 0.3;         // win: phase error, ns
  real fscale = 1.0, kv_lo = 1.0, kv_hi = 1.0, ring_phase = 0.0;
  real vctrl = 0.9, ph = 0.0, ret_shift = 0.0;
  bit  ref_on = 1'b1, win_block = 1'b0, ref_missing = 1'b0;
  int  skip_n = 0;
  real t_last_ref = 0.0;
  int unsigned rnd = 32'd12345;       // fixed seed

  function automatic real urand();
    rnd = rnd * 32'd1103515245 + 32'd12345;
    return real'(rnd[30:16]) / 32768.0;
  endfunction

  function automatic real tab(int b, real v);   // table, flat beyond its ends
    if (v <= osc_v[0]) return osc_f[b][0];
    for (int k = 1; k < OSC_NV; k++)
      if (v <= osc_v[k])
        return osc_f[b][k-1] + (v - osc_v[k-1]) * (osc_f[b][k] - osc_f[b][k-1]) / (osc_v[k] - osc_v[k-1]);
    return osc_f[b][OSC_NV-1];
  endfunction

  function automatic real fr(int b, real v);    // ring frequency, GHz
    real fm;
    fm = tab(b, 0.9);
    if (v >= 0.9) return fscale * (fm + kv_hi * (tab(b, v) - fm));
    return fscale * (fm - kv_lo * (fm - tab(b, v)));
  endfunction

  function automatic int mdiv();
    return 8 + 4 * p2 + 2 * p1 + p0;
  endfunction

  function automatic real ftarget();            // GHz
    return 2.0 * mdiv() * 0.05;
  endfunction

  function automatic real vlock(int b);         // lock point, or a rail
    real lo, hi, mid;
    if (ftarget() < fr(b, 0.5)) return 0.3;
    if (ftarget() > fr(b, 1.3)) return 1.5;
    lo = 0.5;
    hi = 1.3;
    for (int i = 0; i < 40; i++) begin
      mid = 0.5 * (lo + hi);
      if (fr(b, mid) < ftarget()) lo = mid;
      else hi = mid;
    end
    return 0.5 * (lo + hi);
  endfunction

  function automatic real vtap();
    return (sel == 2'd0) ? 0.30 * OSC_VDD : (sel == 2'd2) ? 0.70 * OSC_VDD : 0.50 * OSC_VDD;
  endfunction

  function automatic real ferr();
    return fr(band, vctrl) / ftarget() - 1.0;
  endfunction

  function automatic real absr(real x);
    return (x < 0.0) ? -x : x;
  endfunction

  task automatic loop_tick();                   // 1 ns after each ref edge
    real vs;
    if (clr) late = 1'b0;
    if (en) begin
      if (frc) vctrl = vtap() + (vctrl - vtap()) * $exp(-TREF / TAU_F);
      else if (hold || late || div_rst) begin
        vctrl = vctrl - DROOP * TREF * 1.0e-3;
        if (!div_rst) ph = ph + TREF * ferr();
      end else begin
        vs = vlock(band);
        vctrl = vs + (vctrl - vs) * $exp(-TREF / TAU_L);
        ph = ph * $exp(-TREF / TAU_L);
      end
    end
    win = en && !frc && !hold && !late && !div_rst && !ref_missing && !win_block &&
          absr(ferr()) < FTOL && absr(ph) < PTOL;
  endtask

  // reference, 50 MHz
  always begin
    ref_missing = !(ref_on && skip_n == 0);
    if (!ref_missing) begin
      ref_clk = 1'b1;
      t_last_ref = $realtime;
    end else if (skip_n > 0) skip_n = skip_n - 1;
    #1;
    loop_tick();
    if (ref_missing && arm && !clr && !div_rst) begin
      #0.5;
      if (!clr) late = 1'b1;
      #8.5;
    end else #9;
    ref_clk = 1'b0;
    #10;
    if (ret_shift != 0.0) begin
      #(ret_shift);
      ret_shift = 0.0;
    end
  end

  always @(posedge clr) late = 1'b0;
  always @(negedge div_rst) ph = urand() / fr(band, vctrl);

  // ring: fcnt = ck / 8
  always begin
    if (!en) begin
      @(posedge en);
      #(ring_phase * 4.0 / fr(band, vctrl));
    end
    #(4.0 / fr(band, vctrl));
    if (en) fcnt = ~fcnt;
  end

  // ---------------- calibration log and phase counters ----------------
  int  fd;
  int  cyc_start, cyc_search, cyc_trim, cyc_close, cyc_acq;
  bit  counting = 1'b0;
  bit  search_seen = 1'b0, trim_only_seen = 1'b0;
  int  cal_starts = 0;
  int  n_timeout = 0;
  int  n_recount = 0;                 // windows counted again

  // a window's report (win_stb) and the end (done) belong to the calibration decided at the edge before;
  // a start or abort sampled at this edge takes effect at it: print them after (Design review, G4)
  int  n_start_on_win = 0;            // starts at the edge after a window's decision
  always @(posedge ref_clk) begin
    if (`PROBE.u_cal.win_stb)
      $fdisplay(fd, "win %0d %0d %0d %0d", `PROBE.u_cal.win_band, `PROBE.u_cal.win_sel,
                `PROBE.u_cal.win_fine ? W_FINE : W_COARSE, `PROBE.u_cal.win_cnt);
    if (`PROBE.u_cal.done)
      $fdisplay(fd, "end %0d %0d %0d %0d", `PROBE.u_cal.n, `PROBE.u_cal.band, `PROBE.u_cal.code, `PROBE.u_cal.valid);
    if (`PROBE.u_seq.cal_start) begin
      $fdisplay(fd, "start %0d", `PROBE.u_seq.cal_trim_only);
      cal_starts++;
      if (`PROBE.u_cal.win_stb) n_start_on_win++;
      if (`PROBE.u_seq.cal_trim_only) trim_only_seen = 1'b1;
      else search_seen = 1'b1;
      if (st == S_ACQ) n_timeout++;
    end else if (`PROBE.u_seq.cal_abort && `PROBE.u_cal.busy) $fdisplay(fd, "abort");
    if (cph == P_WIN && `PROBE.u_cal.tmr == 0 && !`PROBE.u_seq.cal_start && !`PROBE.u_seq.cal_abort &&
        (`PROBE.u_cal.bad || `PROBE.u_cal.longc) && `PROBE.u_cal.retry != MISS_RETRY) n_recount++;
    if (counting) begin
      case (st)
        S_START: cyc_start++;
        S_CAL:   if (stage >= C_LO) cyc_trim++; else cyc_search++;
        S_CLOSE: cyc_close++;
        S_ACQ:   cyc_acq++;
        default: ;
      endcase
      if (st == S_LOCK) counting = 1'b0;
    end
  end

  // ---------------- helpers ----------------
  int n_pass = 0, n_fail = 0;

  task automatic report(input string name, input bit ok, input string det);
    if (ok) begin
      n_pass++;
      $display("PASS %s: %s", name, det);
    end else begin
      n_fail++;
      $display("MISS %s: %s", name, det);
    end
  endtask

  task automatic reg_write(input logic [1:0] a, input logic [15:0] d);
    @(negedge ref_clk);
    reg_addr = a;
    reg_wdata = d;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [1:0] a, output logic [15:0] d);
    @(negedge ref_clk);
    reg_addr = a;
    @(negedge ref_clk);
    d = reg_rdata;
  endtask

  task automatic wait_lock(input real tmax, output bit ok, output real t);
    real t0;
    t0 = $realtime;
    ok = 1'b0;
    while ($realtime - t0 < tmax) begin
      if (lock) begin
        ok = 1'b1;
        break;
      end
      #10;
    end
    t = $realtime - t0;
  endtask

  task automatic wait_state(input int s, input real tmax, output bit ok);
    real t0;
    t0 = $realtime;
    ok = 1'b0;
    while ($realtime - t0 < tmax) begin
      if (st == s) begin
        ok = 1'b1;
        break;
      end
      #10;
    end
  endtask

  task automatic wait_stage(input int s, input real tmax, output bit ok);   // a calibration window
    real t0;
    t0 = $realtime;
    ok = 1'b0;
    while ($realtime - t0 < tmax) begin
      if (st == S_CAL && stage == s && cph == P_WIN) begin
        ok = 1'b1;
        break;
      end
      #10;
    end
  endtask

  // lock held for hold_ns
  task automatic stays_locked(input real hold_ns, output bit ok);
    real t0;
    t0 = $realtime;
    ok = lock;
    while ($realtime - t0 < hold_ns) begin
      if (!lock) ok = 1'b0;
      #10;
    end
  endtask

  // fresh start at M
  task automatic fresh(input int m, input real scale, input real phase, input real kvlo);
    enable = 1'b0;
    standby = 1'b0;
    ref_on = 1'b1;
    skip_n = 0;
    win_block = 1'b0;
    #200;
    fscale = scale;
    ring_phase = phase;
    kv_lo = kvlo;
    kv_hi = 1.0;
    vctrl = 0.9;
    reg_write(2'd0, 16'(m - 8));
    @(negedge ref_clk);
    cyc_start = 0;
    cyc_search = 0;
    cyc_trim = 0;
    cyc_close = 0;
    cyc_acq = 0;
    counting = 1'b1;
    search_seen = 1'b0;
    trim_only_seen = 1'b0;
    cal_starts = 0;
    n_timeout = 0;
    n_recount = 0;
    enable = 1'b1;
  endtask

  task automatic lock_at(input int m, output bit ok);
    real t;
    fresh(m, 1.0, 0.0, 1.0);
    wait_lock(30000.0, ok, t);
    if (ok) #2000;
    ok = ok && lock;
  endtask

  // trim's aim: K N / D, exact
  function automatic real code_ideal(int b);
    real d;
    d = (fr(b, 0.70 * OSC_VDD) - fr(b, 0.30 * OSC_VDD)) * 1.0e9 * W_FINE / (4.0 * FREF_HZ);
    return K_TRIM * 2.0 * mdiv() / d;
  endfunction

  // ---------------- cases ----------------
  int   ref_code10, ref_band10;
  logic [15:0] rd;

  task automatic case_cold(input int m);
    bit ok;
    real t, vs;
    int total;
    string det;
    fresh(m, 1.0, 0.0, 1.0);
    wait_lock(30000.0, ok, t);
    vs = vlock(band);
    total = cyc_start + cyc_search + cyc_trim + cyc_close + cyc_acq;
    det = $sformatf("M=%0d lock %0.2f us (%0d ref cycles): start %0d, search %0d, trim %0d, close %0d, acquire %0d; band %0d code %0d (trim aims %0.1f) lock point %0.3f V, codes_valid %0d, windows counted again %0d",
                    m, t / 1000.0, total, cyc_start, cyc_search, cyc_trim, cyc_close, cyc_acq, band, code,
                    code_ideal(band), vs, `PROBE.codes_valid, n_recount);
    report($sformatf("cold_start_M%0d", m), ok && `PROBE.codes_valid && t < 15000.0 && n_recount == 0 &&
           vs > 0.30 * OSC_VDD && vs < 0.70 * OSC_VDD, det);
    if (m == 10) begin
      ref_code10 = code;
      ref_band10 = band;
    end
  endtask

  // search and trim, phase and place
  task automatic case_d4(input int m);
    bit ok, all_ok;
    real vs, ratio, worst_ratio, t;
    int npts, nvalid, nsteps, bmin, bmax, nrec;
    string bad;
    all_ok = 1'b1;
    worst_ratio = 1.0;
    npts = 0;
    nvalid = 0;
    nsteps = 0;
    bmin = 15;
    bmax = 0;
    nrec = 0;
    bad = "";
    for (int s = 0; s <= 10; s++) begin
      for (int p = 0; p < 3; p++) begin
        fresh(m, 0.95 + 0.01 * s, 0.37 * p, 1.0);
        wait_state(S_CLOSE, 20000.0, ok);
        npts++;
        nrec += n_recount;
        vs = vlock(band);
        ratio = code / code_ideal(band);
        if (absr(ratio - 1.0) > absr(worst_ratio - 1.0)) worst_ratio = ratio;
        if (`PROBE.codes_valid) nvalid++;
        if (`PROBE.u_cal.steps != 0) nsteps++;
        if (band < bmin) bmin = band;
        if (band > bmax) bmax = band;
        if (!(ok && `PROBE.codes_valid && vs > 0.30 * OSC_VDD && vs < 0.70 * OSC_VDD &&
              absr(ratio - 1.0) < 0.08)) begin
          all_ok = 1'b0;
          if (bad == "")
            bad = $sformatf("; first miss at scale %0.2f phase %0d: done %0d valid %0d band %0d lock point %0.3f V code %0d/%0.1f",
                            fscale, p, ok, `PROBE.codes_valid, band, vs, code, code_ideal(band));
        end
      end
    end
    report($sformatf("d4_search_trim_M%0d", m), all_ok && nrec == 0,
           $sformatf("%0d calibrations (ring x0.95..x1.05, 3 count phases): %0d valid, bands %0d..%0d, %0d with a band step, worst code/aim %0.3f, windows counted again %0d%s",
                     npts, nvalid, bmin, bmax, nsteps, worst_ratio, nrec, bad));
  endtask

  // ring scale: nearest band at vmid, target x (1 + rel)
  function automatic real d4_scale(input real rel);
    real tgt, best;
    int b;
    tgt = 1.0;
    best = -1.0;
    for (b = 0; b < 16; b++) begin
      if (rel > 0.0 && osc_f[b][OSC_MID] >= tgt && (best < 0.0 || osc_f[b][OSC_MID] < best)) best = osc_f[b][OSC_MID];
      if (rel <= 0.0 && osc_f[b][OSC_MID] < tgt && (best < 0.0 || osc_f[b][OSC_MID] > best)) best = osc_f[b][OSC_MID];
    end
    return tgt * (1.0 + rel) / best;
  endfunction

  // band-step fallback, bent tuning curve
  // dir +1 slower, -1 faster, 0 at the margin
  task automatic case_d4_fallback(input real scale, input real kvlo, input real kvhi, input int dir);
    bit ok, step_ok;
    real vs;
    int b_search;
    string kind;
    fresh(10, scale, 0.0, kvlo);
    kv_hi = kvhi;
    wait_stage(C_LO, 20000.0, ok);
    b_search = band;
    wait_state(S_CLOSE, 20000.0, ok);
    vs = vlock(band);
    step_ok = (dir == 0) || (`PROBE.u_cal.steps != 0 && band == b_search + dir);
    kind = "at_margin";
    if (dir > 0) kind = "slower";
    if (dir < 0) kind = "faster";
    report($sformatf("d4_band_step_%s", kind),
           ok && step_ok && `PROBE.codes_valid && vs > 0.30 * OSC_VDD && vs < 0.70 * OSC_VDD,
           $sformatf("M=10, ring x%0.2f, gain x%0.1f below and x%0.1f above vmid: search band %0d, %0d band step(s), band %0d, valid %0d, lock point %0.3f V",
                     scale, kvlo, kvhi, b_search, `PROBE.u_cal.steps, band, `PROBE.codes_valid, vs));
  endtask

  task automatic case_d6_m_change();
    bit ok, ok2, late_seen;
    real t;
    lock_at(10, ok);
    reg_write(2'd0, 16'd1);            // M = 9
    late_seen = 1'b0;
    fork
      begin
        wait_lock(30000.0, ok2, t);
      end
      begin
        repeat (1500) begin
          #20;
          if (late) late_seen = 1'b1;
        end
      end
    join
    #2000;
    report("d6_m_10_to_9_while_locked", ok && ok2 && lock && mdiv() == 9 && !late_seen && search_seen,
           $sformatf("relocked at M=%0d in %0.2f us after the write, band %0d code %0d, late seen %0d",
                     mdiv(), t / 1000.0, band, code, late_seen));
  endtask

  task automatic case_d6_missing(input int nmiss);
    bit ok, ok2, late_seen, realigned, lost_seen;
    real t;
    int b0;
    string nm;
    lock_at(10, ok);
    b0 = band;
    cal_starts = 0;
    @(negedge ref_clk);
    skip_n = nmiss;
    late_seen = 1'b0;
    realigned = 1'b0;
    lost_seen = 1'b0;
    repeat (400) begin
      #1;
      if (late) late_seen = 1'b1;
      if (ref_lost) lost_seen = 1'b1;
      if (st == S_REALIGN) realigned = 1'b1;
    end
    wait_lock(20000.0, ok2, t);
    #2000;
    nm = $sformatf("d6_%0d_missing_edge", nmiss);
    if (nmiss > 1) nm = {nm, "s"};
    report(nm,
           ok && ok2 && lock && band == b0 && cal_starts == 0 && late_seen && realigned && !lost_seen,
           $sformatf("M=10: late set %0d, not confirmed as a loss %0d, realigned %0d, locked again %0.2f us later, no recalibration %0d",
                     late_seen, !lost_seen, realigned, t / 1000.0, cal_starts == 0));
  endtask

  task automatic case_d6_loss(input int k);
    bit ok, ok2;
    real t;
    int b0;
    lock_at(10, ok);
    b0 = band;
    cal_starts = 0;
    @(negedge ref_clk);
    ref_on = 1'b0;
    #20000;
    ret_shift = 2.5 * k;                // return phase, k/8 period
    ref_on = 1'b1;
    wait_lock(20000.0, ok2, t);
    #2000;
    report($sformatf("d6_loss_20us_return_phase_%0d", k), ok && ok2 && lock && band == b0 && cal_starts == 0,
           $sformatf("return %0.1f ns late: relocked %0.2f us after the return, band kept %0d, no recalibration %0d",
                     2.5 * k, t / 1000.0, band == b0, cal_starts == 0));
  endtask

  // lock flag, reference stopped
  task automatic case_r1(input bit for_good);
    bit ok, ok2, rose_in_loss, lost_pin;
    real t_fall, t_ret, t, tmax;
    lock_at(10, ok);
    @(negedge ref_clk);
    ref_on = 1'b0;
    #1;
    tmax = (LOSS_FCNT + 4) * 8.0 / ftarget() + TREF;
    t_fall = -1.0;
    while ($realtime - t_last_ref < 1000.0) begin
      if (!lock && t_fall < 0.0) t_fall = $realtime - t_last_ref;
      #1;
    end
    lost_pin = ref_lost;
    rose_in_loss = 1'b0;
    repeat (for_good ? 3000 : 950) begin
      #20;
      if (lock || arm) rose_in_loss = 1'b1;
      if (!ref_lost || !hold) lost_pin = 1'b0;
    end
    if (for_good) begin
      report("r1_reference_stopped_for_good", ok && t_fall >= 0.0 && t_fall <= tmax && !rose_in_loss && lost_pin,
             $sformatf("lock flag fell %0.1f ns after the last edge (at most %0.1f; -1: not within 1 us), lock or arm high in the next 60 us %0d, ref_lost and hold high throughout %0d",
                       t_fall, tmax, rose_in_loss, lost_pin));
      ref_on = 1'b1;
      wait_lock(20000.0, ok2, t);
    end else begin
      ref_on = 1'b1;
      @(posedge ref_clk);
      t_ret = $realtime;
      wait_lock(20000.0, ok2, t);
      t = $realtime - t_ret;
      report("r1_reference_stopped_20us", ok && t_fall >= 0.0 && t_fall <= tmax && !rose_in_loss && lost_pin && ok2 &&
             t >= LOCK_CYC * TREF && `PROBE.u_seq.sticky_lol,
             $sformatf("lock flag fell %0.1f ns after the last edge (at most %0.1f; -1: not within 1 us), lock or arm high during the loss %0d, ref_lost pin high %0d; flag high %0.2f us after the return (rises at least %0.2f after it), sticky %0d",
                       t_fall, tmax, rose_in_loss, lost_pin, t / 1000.0, LOCK_CYC * TREF / 1000.0, `PROBE.u_seq.sticky_lol));
    end
  endtask

  // drift while locked; no lock
  task automatic case_r2_drift();
    bit ok, ok2;
    real t;
    int b0;
    lock_at(10, ok);
    b0 = band;
    n_timeout = 0;
    fscale = 1.2;                       // 20% fast: out of the band
    t = 0.0;
    while (lock && t < 2000.0) begin
      #10;
      t = t + 10.0;
    end
    ok = ok && !lock;
    wait_lock(40000.0, ok2, t);
    #2000;
    report("r2_drift_recalibrates", ok && ok2 && lock && n_timeout >= 1 && band != b0,
           $sformatf("ring x1.2 while locked in band %0d: lock lost, %0d timeout(s) of %0d cycles, recalibrated to band %0d, locked %0.2f us after the loss",
                     b0, n_timeout, LOCK_TIMEOUT_CYC, band, t / 1000.0));
  endtask

  task automatic case_r2_no_lock();
    bit ok, ok2;
    real t;
    fresh(10, 1.0, 0.0, 1.0);
    win_block = 1'b1;                   // win never rises
    #25000;
    win_block = 1'b0;
    ok = (n_timeout >= 1);
    wait_lock(30000.0, ok2, t);
    report("r2_no_lock_timeout", ok && ok2, $sformatf("win held low 25 us: %0d timeout(s) restarted calibration; locked %0.2f us after release",
                                                      n_timeout, t / 1000.0));
  endtask

  // 12 missing edges, vhi window
  task automatic case_r3();
    bit ok, ok2;
    real t;
    fresh(10, 1.0, 0.0, 1.0);
    wait_stage(C_HI, 20000.0, ok);
    #400;
    skip_n = 12;
    search_seen = 1'b0;
    wait_lock(30000.0, ok2, t);
    report("r3_gap_in_vhi_window", ok && ok2 && search_seen && code == ref_code10 && band == ref_band10,
           $sformatf("12 edges missing in the vhi window: search restarted %0d, band %0d code %0d (gap-free: band %0d code %0d), locked",
                     search_seen, band, code, ref_band10, ref_code10));
  endtask

  // missing edges in a window
  // code within 1 of its aim: phase alone moves it 0.66
  task automatic case_gap_in_window(input int stg, input int nmiss);
    bit ok, ok2, lost_seen;
    real t, vs;
    string wname;
    wname = (stg == C_HI) ? "vhi" : "bit3";
    if (nmiss > 1) wname = {"s_in_", wname};
    else wname = {"_in_", wname};
    fresh(10, 1.0, 0.0, 1.0);
    wait_stage(stg, 20000.0, ok);
    #200;
    search_seen = 1'b0;
    n_recount = 0;
    skip_n = nmiss;
    lost_seen = 1'b0;
    repeat (300) begin
      #1;
      if (ref_lost) lost_seen = 1'b1;
    end
    wait_lock(30000.0, ok2, t);
    vs = vlock(band);
    report($sformatf("gap_%0d_edge%s_window", nmiss, wname),
           ok && ok2 && absr(code - code_ideal(band)) < 1.0 && vs > 0.30 * OSC_VDD && vs < 0.70 * OSC_VDD,
           $sformatf("M=10: confirmed as a loss %0d, calibration restarted %0d, windows counted again %0d; band %0d code %0d (the trim aims at %0.1f; gap-free: band %0d code %0d), lock point %0.3f V, locked %0d",
                     lost_seen, search_seen, n_recount, band, code, code_ideal(band), ref_band10, ref_code10, vs, ok2));
  endtask

  // stale codes at standby exit
  task automatic case_r4_write_m();
    bit ok, ok2;
    real t;
    lock_at(10, ok);
    standby = 1'b1;
    #2000;
    reg_write(2'd0, 16'd3);            // M = 11 written in standby
    search_seen = 1'b0;
    standby = 1'b0;
    wait_lock(30000.0, ok2, t);
    report("r4_write_m_in_standby", ok && ok2 && search_seen && mdiv() == 11 && `PROBE.codes_valid,
           $sformatf("exit after M = 11 written: full calibration %0d, locked at M=%0d in %0.2f us", search_seen, mdiv(), t / 1000.0));
  endtask

  task automatic case_r4_trim();
    bit ok, ok2;
    real t;
    fresh(10, 1.0, 0.0, 1.0);
    wait_stage(C_LO, 20000.0, ok);
    standby = 1'b1;
    #2000;
    search_seen = 1'b0;
    standby = 1'b0;
    wait_lock(30000.0, ok2, t);
    report("r4_standby_during_trim", ok && ok2 && search_seen && `PROBE.codes_valid,
           $sformatf("exit after standby in the trim: full calibration %0d, locked in %0.2f us", search_seen, t / 1000.0));
  endtask

  // reach a state from a fresh start
  task automatic reach(input int which, output bit ok);
    ok = 1'b1;
    case (which)
      0: begin                                          // OFF: enable low
        enable = 1'b0;
        #200;
      end
      1: begin fresh(10, 1.0, 0.0, 1.0); #300; ok = (st == S_START); end
      2: begin fresh(10, 1.0, 0.0, 1.0); wait_stage(C_B3, 20000.0, ok); end
      3: begin fresh(10, 1.0, 0.0, 1.0); wait_stage(C_LO, 20000.0, ok); end
      4: begin fresh(10, 1.0, 0.0, 1.0); wait_state(S_CLOSE, 20000.0, ok); end
      5: begin fresh(10, 1.0, 0.0, 1.0); wait_state(S_ACQ, 20000.0, ok); #200; ok = ok && st == S_ACQ; end
      6: begin lock_at(10, ok); end
      default: begin                                    // LOST: locked, reference stopped
        lock_at(10, ok);
        @(negedge ref_clk);
        ref_on = 1'b0;
        #500;
        ok = ok && ref_lost;
      end
    endcase
  endtask

  function automatic string sname(int which);
    case (which)
      0: return "off";
      1: return "start";
      2: return "search";
      3: return "trim";
      4: return "close";
      5: return "acquire";
      6: return "locked";
      default: return "ref_lost";
    endcase
  endfunction

  task automatic case_standby(input int which);
    bit ok, ok2, kept, off_ok, valid_in, warm_exp;
    real t;
    int b0, c0;
    reach(which, ok);
    valid_in = `PROBE.codes_valid;
    warm_exp = valid_in;
    b0 = band;
    c0 = code;
    standby = 1'b1;
    if (which == 0) begin
      #200;
      @(negedge ref_clk);
      counting = 1'b0;
      search_seen = 1'b0;
      enable = 1'b1;
    end
    if (which == 7) begin
      #1000;
      ref_on = 1'b1;                    // edges back in standby
    end
    #3000;
    off_ok = !en && hold && !lock && (which == 0 || st == S_STBY);
    kept = (band == b0) && (code == c0);
    search_seen = 1'b0;
    standby = 1'b0;
    wait_lock(30000.0, ok2, t);
    report($sformatf("standby_in_%s", sname(which)),
           ok && off_ok && kept && ok2 && (search_seen == !warm_exp),
           $sformatf("codes_valid at entry %0d: en low and hold high %0d, band and code kept %0d; exit %s (full calibration %0d), locked %0.2f us after exit",
                     valid_in, off_ok, kept, warm_exp ? "warm" : "cold", search_seen, t / 1000.0));
  endtask

  task automatic case_enable_drop(input int which);
    bit ok, ok2, cleared;
    real t;
    logic [15:0] s;
    string nm;
    if (which == 0) begin                               // standby state
      fresh(10, 1.0, 0.0, 1.0);
      wait_lock(30000.0, ok, t);
      standby = 1'b1;
      #1000;
      ok = ok && st == S_STBY;
    end else reach(which, ok);
    enable = 1'b0;
    #1;
    cleared = !en && !lock && !arm && hold && !frc && frcb && div_rst && pfd_rst && clr && band == 4'd0 &&
              code == 6'd0 && !ref_lost && !`PROBE.codes_valid && !`PROBE.cal_done_st;
    standby = 1'b0;
    ref_on = 1'b1;
    #200;
    reg_read(2'd3, s);
    cleared = cleared && s[4:0] == 5'd0;
    @(negedge ref_clk);
    search_seen = 1'b0;
    enable = 1'b1;
    wait_lock(30000.0, ok2, t);
    nm = sname(which);
    if (which == 0) nm = "standby";
    report($sformatf("enable_low_in_%s", nm), ok && cleared && ok2 && search_seen,
           $sformatf("outputs and status cleared at once %0d (STATUS 0x%0h); enable again: full calibration %0d, locked %0.2f us",
                     cleared, s, search_seen, t / 1000.0));
  endtask

  task automatic case_write_m_locked();
    bit ok, ok2;
    real t, t_arm, t_p;
    lock_at(10, ok);
    search_seen = 1'b0;
    t_arm = -1.0;
    t_p = -1.0;
    fork
      reg_write(2'd0, 16'd3);
      begin
        while (t_arm < 0.0 || t_p < 0.0) begin
          if (!arm && t_arm < 0.0) t_arm = $realtime;
          if (mdiv() == 11 && t_p < 0.0) t_p = $realtime;
          #0.5;
        end
      end
    join
    wait_lock(30000.0, ok2, t);
    report("write_m_while_locked", ok && ok2 && search_seen && t_p - t_arm >= TREF - 1.0 && mdiv() == 11,
           $sformatf("M 10 -> 11: arm fell %0.1f ns before the divider's modulus changed; search and trim ran %0d; locked %0.2f us",
                     t_p - t_arm, search_seen, t / 1000.0));
  endtask

  task automatic case_write_band_locked();
    bit ok, ok2;
    real t;
    int b0;
    lock_at(10, ok);
    b0 = band;
    search_seen = 1'b0;
    trim_only_seen = 1'b0;
    reg_write(2'd1, 16'(b0));
    #100;
    ok = ok && !arm;
    wait_lock(30000.0, ok2, t);
    report("write_band_while_locked", ok && ok2 && trim_only_seen && !search_seen && band == b0 && `PROBE.codes_valid,
           $sformatf("BAND = %0d written: arm dropped, trim only %0d (no search %0d), codes_valid %0d, locked %0.2f us",
                     b0, trim_only_seen, !search_seen, `PROBE.codes_valid, t / 1000.0));
  endtask

  task automatic case_registers();
    bit ok, ok2, all_ok;
    real t;
    logic [15:0] r0, r1, r2, r3;
    string det;
    // registers with enable low
    enable = 1'b0;
    #200;
    reg_write(2'd0, 16'h001A);
    reg_read(2'd0, r0);
    reg_write(2'd1, 16'h0005);
    reg_read(2'd1, r1);
    reg_write(2'd2, 16'h002A);
    reg_read(2'd2, r2);
    reg_read(2'd3, r3);
    all_ok = (r0 == 16'h001A) && (r1 == 16'h0005) && (r2 == 16'h002A) && (r3 == 16'h0000);
    det = $sformatf("off: CTRL 0x%0h BAND 0x%0h PUMP 0x%0h STATUS 0x%0h", r0, r1, r2, r3);
    report("reg_rw_while_off", all_ok, det);
    // band and pump override
    @(negedge ref_clk);
    search_seen = 1'b0;
    enable = 1'b1;
    wait_state(S_ACQ, 30000.0, ok);
    reg_read(2'd1, r1);
    reg_read(2'd2, r2);
    report("reg_band_and_pump_override", ok && !search_seen && band == 4'd5 && code == 6'h2A && r1[7:4] == 4'd5 &&
           r2[13:8] == `PROBE.u_cal.code && r2[5:0] == 6'h2A,
           $sformatf("CTRL 0x1A: no search %0d, band pin %0d, code pin 0x%0h, BAND 0x%0h, PUMP 0x%0h (trimmed %0d)",
                     !search_seen, band, code, r1, r2, `PROBE.u_cal.code));
    // normal operation and read-back
    search_seen = 1'b0;
    reg_write(2'd0, 16'h0002);
    wait_lock(30000.0, ok, t);
    #1000;
    reg_read(2'd0, r0);
    reg_read(2'd1, r1);
    reg_read(2'd2, r2);
    reg_read(2'd3, r3);
    report("reg_readback_locked", ok && search_seen && r0 == 16'h0002 && r1[7:4] == band && r2[13:8] == code && r3[3:0] == 4'b1101 &&
           r3[11:8] == S_LOCK,
           $sformatf("CTRL 0x2 written: search ran %0d; CTRL 0x%0h, BAND 0x%0h (in use %0d), PUMP 0x%0h (trimmed %0d), STATUS 0x%0h",
                     search_seen, r0, r1, band, r2, code, r3));
    // sticky bit, write during a loss
    @(negedge ref_clk);
    ref_on = 1'b0;
    #1000;
    reg_addr = 2'd0;
    reg_wdata = 16'h0003;
    reg_we = 1'b1;
    ref_on = 1'b1;
    @(posedge ref_clk);
    @(negedge ref_clk);
    reg_we = 1'b0;
    reg_read(2'd0, r0);
    wait_lock(30000.0, ok2, t);
    reg_read(2'd3, r3);
    reg_write(2'd3, 16'h0010);
    reg_read(2'd3, r1);
    report("reg_sticky_and_write_during_loss", ok2 && r0 == 16'h0002 && r3[4] && !r1[4] && r1[0],
           $sformatf("CTRL write at the first edge after a loss not taken (CTRL 0x%0h); STATUS 0x%0h, after write of 1: 0x%0h",
                     r0, r3, r1));
  endtask

  // ---------------- reset: no unknown output ----------------
  // judged in Icarus: Verilator has no X
  int n_unknown_reset = 0, n_unknown_after = 0;
  real t_first_unknown = 0.0;
  always @(negedge ref_clk) begin
    #0.1;
    if ($time > 50 && $isunknown(outs)) begin
      if (n_unknown_reset + n_unknown_after == 0) t_first_unknown = $realtime;
      if ($time < 100) n_unknown_reset++;
      else             n_unknown_after++;
    end
  end

  task automatic case_reset_known();
    report("reset_no_unknown_output", n_unknown_reset == 0 && n_unknown_after == 0,
           $sformatf("ref cycles with an unknown output: %0d in reset (50 to 100 ns), %0d after it (first at %0.3f us)",
                     n_unknown_reset, n_unknown_after, t_first_unknown / 1000.0));
  endtask

  // ---------------- a calibration that can't succeed ----------------
  // ring 10% beyond band 0 or band 15
  // 60 us: over six lock timeouts
  task automatic case_out_of_reach(input bit slow, input string name);
    bit ok, held;
    real scale;
    real t0, t_end;
    logic [15:0] r3;
    int polls_after;
    scale = slow ? 0.9 * 1.0 / tab(0, OSC_VDD - 0.5) : 1.1 * 1.0 / tab(15, 0.5);
    fresh(10, scale, 0.0, 1.0);
    t0 = $realtime;
    held = 1'b1;
    ok = 1'b0;
    t_end = -1.0;
    polls_after = 0;
    while ($realtime - t0 < 60000.0) begin
      reg_read(2'd3, r3);
      if (lock || arm || !hold || div_rst !== 1'b1) held = 1'b0;
      if (r3[5] && r3[11:8] == 4'd9 && r3[2] && !r3[3]) begin
        if (!ok) t_end = $realtime - t0;
        ok = 1'b1;
        if (!frc || frcb) held = 1'b0;
      end else if (ok) begin
        polls_after++;                    // left the ended state
      end
    end
    report(name, ok && held && polls_after == 0,
           $sformatf("ring x%0.2f: search ended %0d at %0.2f us (STATUS 0x%0h, band %0d), pump held and lock low throughout %0d, polls out of the ended state after it %0d, calibrations started %0d",
                     scale, ok, t_end / 1000.0, r3, band, held, polls_after, cal_starts));
  endtask

  // ---------------- G4: a write one cycle after a window's decision ----------------
  // The write's edge is the one at which the window's report (win_stb) is out: the report belongs to the
  // calibration the write ends, so the rule check must not see it in the next one.
  task automatic case_g4_write_after_decision();
    bit ok, ok2;
    real t, t0;
    int n0;
    fresh(10, 1.0, 0.0, 1.0);
    ok = 1'b0;
    t0 = $realtime;
    while (!ok && $realtime - t0 < 20000.0) begin
      @(negedge ref_clk);
      if (st == S_CAL && cph == P_DEC) ok = 1'b1;   // the decision is taken at the next edge
    end
    n0 = n_start_on_win;
    search_seen = 1'b0;
    reg_write(2'd0, 16'd3);            // M = 11, we high in the cycle after the decision
    wait_lock(30000.0, ok2, t);
    report("g4_write_m_one_cycle_after_decision",
           ok && ok2 && n_start_on_win - n0 == 1 && search_seen && mdiv() == 11 && `PROBE.codes_valid,
           $sformatf("M 10 -> 11 written at the edge after the bit-3 window's decision: starts at that edge %0d, search ran %0d, locked at M=%0d %0.2f us later, codes_valid %0d (the rule check reads this log)",
                     n_start_on_win - n0, search_seen, mdiv(), t / 1000.0, `PROBE.codes_valid));
  endtask

  // ---------------- G3: the ref clock stopped in standby ----------------
  // from the edge that enters STBY: one more gated edge, then none until the exit
  task automatic enter_standby(output bit ok, output int n_entry);
    standby = 1'b1;
    ok = 1'b0;
    repeat (100) begin                // mid-cycle: the first one after the entry edge
      @(negedge ref_clk);
      if (st == S_STBY) begin
        ok = 1'b1;
        break;
      end
    end
    n_entry = n_gclk;
  endtask

  task automatic case_stby_clock_stopped();
    bit ok, ok1, ok2, outs_ok;
    real t;
    int n_entry, n_after, n_read, n_ref;
    logic [15:0] r3;
    lock_at(10, ok);
    reg_addr = 2'd0;
    enter_standby(ok1, n_entry);
    n_ref = 0;
    repeat (150) begin                // 3 us
      @(posedge ref_clk);
      n_ref++;
    end
    n_after = n_gclk - n_entry;
    outs_ok = !en && hold && !lock && !arm && st == S_STBY;
    n_read = n_gclk;
    reg_read(2'd3, r3);              // a new address: the clock runs two edges
    #2000;
    n_read = n_gclk - n_read;
    search_seen = 1'b0;
    standby = 1'b0;
    wait_lock(30000.0, ok2, t);
    report("stby_clock_stopped",
           ok && ok1 && n_after == 1 && n_ref == 150 && outs_ok && n_read == 2 && r3[11:8] == S_STBY && !r3[0] &&
           r3[3] && ok2 && !search_seen,
           $sformatf("locked, then standby: gated edges in the 3 us after the entry edge %0d (of %0d ref edges; 1 expected: the edge that registers STBY), en low, hold high, lock low %0d; STATUS read in standby 0x%0h with %0d gated edges; exit warm, locked %0.2f us later",
                     n_after, n_ref, outs_ok, r3, n_read, t / 1000.0));
  endtask

  task automatic case_stby_write_and_read();
    bit ok, ok1, ok2;
    real t;
    int n_entry, n_wr, n_idle;
    logic [15:0] r0, r2, r3;
    lock_at(10, ok);
    reg_addr = 2'd0;
    enter_standby(ok1, n_entry);
    #1000;
    n_wr = n_gclk;
    reg_write(2'd0, 16'd3);           // M = 11 in standby
    #1000;
    n_wr = n_gclk - n_wr;
    reg_read(2'd0, r0);
    reg_write(2'd2, 16'h0015);        // PUMP, no restart
    reg_read(2'd2, r2);
    reg_read(2'd3, r3);
    @(negedge ref_clk);               // the new address's second edge
    n_idle = n_gclk;
    #2000;
    n_idle = n_gclk - n_idle;
    ok1 = ok1 && mdiv() == 11 && !en && st == S_STBY;
    search_seen = 1'b0;
    standby = 1'b0;
    wait_lock(30000.0, ok2, t);
    report("stby_write_and_read",
           ok && ok1 && n_wr == 2 && r0 == 16'h0003 && r2[5:0] == 6'h15 && r3[11:8] == S_STBY && !r3[3] &&
           n_idle == 0 && ok2 && search_seen && mdiv() == 11 && `PROBE.codes_valid,
           $sformatf("in standby: CTRL write (M = 11) took %0d gated edges, M pins %0d; CTRL 0x%0h, PUMP 0x%0h, STATUS 0x%0h (codes_valid cleared) read back; then %0d edges in 2 us; exit: full calibration %0d, locked at M=%0d in %0.2f us",
                     n_wr, mdiv(), r0, r2, r3, n_idle, search_seen, mdiv(), t / 1000.0));
    reg_write(2'd2, 16'h0000);
  endtask

  // ---------------- K5, Q4: the counters stopped outside calibration, started for each one ----------------
  // locked: no edge of the counters' clock or of pll_cal's for dur
  task automatic quiet_locked(input real dur, output bit ok, output int n_cnt, output int n_cal);
    int c0, k0;
    c0 = n_cclk;
    k0 = n_cal_clk;
    stays_locked(dur, ok);
    n_cnt = n_cclk - c0;
    n_cal = n_cal_clk - k0;
  endtask

  // which: 0 M written, 1 BAND written, 2 lock timeout, 3 a loss in the search, 4 standby exit with codes
  // stale (cold), 5 standby exit with codes valid (warm: no calibration, the counters stay stopped)
  task automatic case_cnt_restart(input int which);
    bit ok0, ok1, q0, q1, ok;
    real t;
    int b0, r0, s0, c0, w0, bad0, nc0, nk0, nc1, nk1, runs, cals, edges;
    string nm, det;
    lock_at(10, ok0);
    b0 = band;
    quiet_locked(1000.0, q0, nc0, nk0);
    r0 = n_cnt_on;
    s0 = cal_starts;
    c0 = n_cclk;
    w0 = n_win_checked;
    bad0 = n_win_late + n_win_stopped;
    n_timeout = 0;
    ok = 1'b1;
    case (which)
      0: begin nm = "write_m"; reg_write(2'd0, 16'd1); end              // M = 9
      1: begin nm = "write_band"; reg_write(2'd1, 16'(b0)); end         // trim only
      2: begin                                                           // win never rises: ACQ times out
        nm = "lock_timeout";
        win_block = 1'b1;
        t = $realtime;
        while (n_timeout == 0 && $realtime - t < 20000.0) #20;
        wait_state(S_CLOSE, 20000.0, ok);
        ok = ok && n_timeout >= 1;
        win_block = 1'b0;
      end
      3: begin                                                           // 2 us loss in the bit-3 window
        nm = "loss_in_calibration";
        reg_write(2'd0, 16'd2);
        wait_stage(C_B3, 20000.0, ok);
        @(negedge ref_clk);
        ref_on = 1'b0;
        #2000;
        ok = ok && ref_lost;
        ref_on = 1'b1;
      end
      4: begin                                                           // M written in standby: codes stale
        nm = "standby_cold_exit";
        standby = 1'b1;
        #2000;
        reg_write(2'd0, 16'd3);
        standby = 1'b0;
      end
      default: begin
        nm = "standby_warm_exit";
        standby = 1'b1;
        #2000;
        standby = 1'b0;
      end
    endcase
    wait_lock(40000.0, ok1, t);
    quiet_locked(1000.0, q1, nc1, nk1);
    runs = n_cnt_on - r0;
    cals = cal_starts - s0;
    edges = n_cclk - c0;
    det = $sformatf("locked, 1 us: counter edges %0d, pll_cal edges %0d; then %s: calibrations %0d, counter starts %0d (edges %0d), windows %0d all with the counters running %0d; locked again %0d (M=%0d), 1 us: counter edges %0d, pll_cal edges %0d",
                    nc0, nk0, nm, cals, runs, edges, n_win_checked - w0, n_win_late + n_win_stopped == bad0, ok1,
                    mdiv(), nc1, nk1);
    if (which == 5)
      ok = ok && cals == 0 && runs == 0 && edges == 0;
    else
      // a loss in the search: stopped by its abort, started again by the new search
      ok = ok && cals >= ((which == 3) ? 2 : 1) && runs >= ((which == 3) ? 2 : 1) && n_win_checked > w0;
    report($sformatf("cnt_restart_%s", nm), ok0 && q0 && nc0 == 0 && nk0 == 0 && ok && ok1 && q1 && nc1 == 0 &&
           nk1 == 0 && n_win_late + n_win_stopped == bad0, det);
  endtask

  // the reference-loss monitor on the free fcnt while the counters are stopped (R1 with the counters off)
  task automatic case_loss_monitor_stopped();
    bit ok, q0, ok2;
    real t_lost, t_fall, tf, t;
    int nc0, nk0, c0, r0, edges_loss, runs;
    lock_at(10, ok);
    quiet_locked(1000.0, q0, nc0, nk0);
    c0 = n_cclk;
    r0 = n_cnt_on;
    cal_starts = 0;
    tf = 8.0 / ftarget();                 // fcnt's period, ns
    @(negedge ref_clk);
    ref_on = 1'b0;
    t_lost = -1.0;
    t_fall = -1.0;
    while ($realtime - t_last_ref < 1000.0) begin
      if (ref_lost && t_lost < 0.0) t_lost = $realtime - t_last_ref;
      if (!lock && t_fall < 0.0) t_fall = $realtime - t_last_ref;
      #0.5;
    end
    edges_loss = n_cclk - c0;
    ref_on = 1'b1;
    wait_lock(20000.0, ok2, t);
    #1000;
    runs = n_cnt_on - r0;
    report("loss_monitor_counters_stopped",
           ok && q0 && nc0 == 0 && t_lost >= 0.0 && t_lost <= (LOSS_FCNT + SYNC_STAGES + 2) * tf &&
           t_fall >= 0.0 && t_fall <= (LOSS_FCNT + 4) * tf + TREF && edges_loss == 0 && ok2 && lock &&
           cal_starts == 0 && runs == 0 && n_cclk == c0,
           $sformatf("locked at M=10, counters stopped (1 us: %0d edges); reference stopped: ref_lost rose %0.1f ns (%0.1f fcnt periods, at most %0d) and the lock flag fell %0.1f ns (at most %0.1f) after the last edge, counter edges meanwhile %0d; back: locked %0.2f us later, no calibration %0d, counter starts %0d, counter edges to 1 us after the lock %0d",
                     nc0, t_lost, t_lost / tf, LOSS_FCNT + SYNC_STAGES + 2, t_fall, (LOSS_FCNT + 4) * tf + TREF,
                     edges_loss, t / 1000.0, cal_starts == 0, runs, n_cclk - c0));
  endtask

  // the whole run: both gated clocks only around calibrations
  task automatic case_clocks_only_in_calibration();
    report("clocks_only_in_calibration",
           n_cnt_idle == 0 && worst_tail <= SYNC_STAGES + 1 && n_cal_idle == 0 && n_cnt_lock == 0 && n_cal_lock == 0 &&
           n_lock_ref > 0 && n_win_checked > 0 && n_win_late == 0 && n_win_stopped == 0 && n_sel_idle == 0 &&
           n_hold_idle == 0,
           $sformatf("whole run: counter edges past the request's fall %0d (at most %0d after it, %0d allowed), pll_cal edges with no start, busy, done or reset %0d; in LOCK (%0d ref edges): counter edges %0d, pll_cal edges %0d; %0d window starts, the counters running %0.1f ref cycles before at least (%0d needed), late %0d, stopped in a window %0d; idle: sel off vmid %0d, band or code moved %0d; counter starts %0d",
                     n_cnt_idle, worst_tail, SYNC_STAGES + 1, n_cal_idle, n_lock_ref, n_cnt_lock, n_cal_lock,
                     n_win_checked, min_lead, SYNC_STAGES + 1, n_win_late, n_win_stopped, n_sel_idle, n_hold_idle,
                     n_cnt_on));
  endtask

  // ---------------- run ----------------
  initial begin
    fd = $fopen("cal_log.txt", "w");
    #1;
    enable = 1'b0;
    rst_n = 1'b0;
    #99;
    rst_n = 1'b1;
    #100;
    for (int m = 9; m <= 11; m++) case_cold(m);
    for (int m = 9; m <= 11; m++) case_d4(m);
    case_d4_fallback(d4_scale(0.02), 0.2, 1.0, 1);
    case_d4_fallback(d4_scale(-0.0102), 1.0, 0.2, -1);
    case_d4_fallback(d4_scale(-0.0004), 0.2, 1.0, 0);
    case_d6_m_change();
    case_d6_missing(1);
    case_d6_missing(2);
    for (int k = 0; k < 8; k++) case_d6_loss(k);
    case_r1(1'b0);
    case_r1(1'b1);
    case_r2_drift();
    case_r2_no_lock();
    case_r3();
    case_gap_in_window(C_HI, 2);
    case_gap_in_window(C_HI, 1);
    case_gap_in_window(C_B3, 1);
    case_r4_write_m();
    case_r4_trim();
    for (int w = 0; w < 8; w++) case_standby(w);
    for (int w = 0; w < 8; w++) case_enable_drop(w);
    case_write_m_locked();
    case_write_band_locked();
    case_registers();
    case_g4_write_after_decision();
    case_stby_clock_stopped();
    case_stby_write_and_read();
    for (int w = 0; w < 6; w++) case_cnt_restart(w);
    case_loss_monitor_stopped();
    case_out_of_reach(1'b1, "cal_out_of_reach_slow_ring");
    case_out_of_reach(1'b0, "cal_out_of_reach_fast_ring");
    case_reset_known();
    case_clocks_only_in_calibration();
`ifdef GATE
    report("netlist_matches_rtl", n_differ == 0 && n_compared > 0,
           $sformatf("ref cycles with an output of the netlist unlike the RTL's: %0d of %0d compared (first at %0.3f us)",
                     n_differ, n_compared, t_first_differ / 1000.0));
`endif
    $fclose(fd);
    $display("failures = %0d", n_fail);
    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end

  initial begin
    #50ms;
    $display("MISS bench_timeout: the bench did not finish in 50 ms simulated");
    $display("failures = %0d", n_fail + 1);
    $display("%0d passed, %0d failed", n_pass, n_fail + 1);
    $finish;
  end
endmodule
