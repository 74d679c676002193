// Top level of the PLL logic.
module pll_logic
  import pll_pkg::*;
(
  input  logic        ref_clk,    // pin ref, 50 MHz
  input  logic        fcnt,       // ck / 8 from the divider
  input  logic        win,        // pfd: edges within 300 ps
  input  logic        late,       // pfd late guard
  input  logic        enable,     // low: all off, cleared
  input  logic        standby,    // analog off, codes kept
  // register port
  input  logic        rst_n,      // register power-on reset
  input  logic        reg_we,
  input  logic [1:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  // to the analog blocks
  output logic        en,
  output logic [3:0]  band,
  output logic [5:0]  code,
  output logic        hold,
  output logic        frc,        // pin force
  output logic        frcb,       // pin forceb
  output logic [1:0]  sel,        // 0 vlo, 1 vmid, 2 vhi
  output logic        p2,
  output logic        p1,
  output logic        p0,         // M = 8 + 4 p2 + 2 p1 + p0
  output logic        div_rst,
  output logic        pfd_rst,
  output logic        arm,
  output logic        clr,
  // status pins
  output logic        lock,
  output logic        ref_lost    // the monitor's flop
);
  logic             rst_r_n;
  logic             gclk;       // ref, gated in standby
  logic             ref_tog;
  logic [CNT_W-1:0] gray_p, gray_n;
  logic             lost_f, lost_r;
  logic             standby_s, win_s, late_s;
  logic [2:0]       msel, m_app;
  logic             band_ovr, pump_ovr;
  logic [3:0]       band_reg, band_cal;
  logic [5:0]       pump_reg, code_cal;
  logic             wr_m, wr_band, sticky_clr;
  logic             cal_start, cal_trim_only, cal_abort, cal_busy, cal_done, cal_valid, cal_oor;
  logic             cal_count;  // the calibration's fcnt counters run (a flop of pll_cal)
  logic             rst_pd, codes_valid, cal_done_st, sticky_lol, no_reach;
  logic [3:0]       state;
  logic             win_stb, win_fine;
  logic [CNT_W:0]   win_cnt;
  logic [1:0]       win_sel;
  logic [3:0]       win_band;

  // --- ref clock gate: stopped in standby (Design review, G3) ---
  // state 8: STBY
  pll_clk_gate u_gate (
    .ref_clk(ref_clk), .rst_n(rst_r_n), .standby(standby), .stby_st(state == 4'd8), .reg_we(reg_we),
    .reg_addr(reg_addr), .gclk(gclk), .standby_s(standby_s)
  );

  // --- ref reset and ref toggle ---
  pll_rst_sync u_rst (.clk(gclk), .arst_n(enable), .rst_n(rst_r_n));

  always_ff @(posedge gclk or negedge rst_r_n) begin
    if (!rst_r_n) ref_tog <= 1'b0;
    else          ref_tog <= ~ref_tog;
  end

  // --- fcnt domain: the counters clocked only while cal_count (shared design review, K5) ---
  pll_fcnt_dom u_fcnt (
    .fcnt(fcnt), .enable(enable), .ref_tog(ref_tog), .count(cal_count),
    .gray_p(gray_p), .gray_n(gray_n), .lost_f(lost_f)
  );

  // --- into the ref domain ---
  pll_sync #(.WIDTH(2), .RST_VAL(2'b00)) u_in (
    .clk(gclk), .rst_n(rst_r_n), .d({win, late}), .q({win_s, late_s})
  );
  pll_return_sync u_ret (.clk(gclk), .rst_n(rst_r_n), .lost_f(lost_f), .lost_r(lost_r));

  // --- registers ---
  pll_regs u_regs (
    .clk(gclk), .rst_n(rst_n), .we(reg_we), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
    .lost_r(lost_r), .lock(lock), .cal_done_st(cal_done_st), .codes_valid(codes_valid),
    .sticky_lol(sticky_lol), .no_reach(no_reach), .state(state), .band_now(band_cal), .code_trim(code_cal),
    .msel(msel), .band_ovr(band_ovr), .pump_ovr(pump_ovr), .band_reg(band_reg), .pump_reg(pump_reg),
    .wr_m(wr_m), .wr_band(wr_band), .sticky_clr(sticky_clr)
  );

  // M a cycle after arm drops
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) m_app <= 3'd2;
    else        m_app <= msel;
  end

  // --- search and trim: its flops clocked only around a calibration (shared design review, Q4) ---
  pll_cal u_cal (
    .clk(gclk), .rst_n(rst_r_n), .start(cal_start), .trim_only(cal_trim_only),
    .band_in(wr_band ? reg_wdata[3:0] : band_reg), .abort(cal_abort),
    .n({1'b0, 4'd8 + {1'b0, m_app}} << 1),
    .gray_p(gray_p), .gray_n(gray_n),
    .band(band_cal), .code(code_cal), .sel(sel), .busy(cal_busy), .count(cal_count), .done(cal_done),
    .valid(cal_valid),
    .oor(cal_oor),
    .win_stb(win_stb), .win_cnt(win_cnt), .win_sel(win_sel), .win_band(win_band), .win_fine(win_fine)
  );

  // --- sequencer, lock detection ---
  // band_ovr: a CTRL write's own bit
  pll_seq u_seq (
    .clk(gclk), .rst_n(rst_r_n), .lost_f(lost_f), .lost_r(lost_r),
    .standby_s(standby_s), .win_s(win_s), .late_s(late_s),
    .wr_m(wr_m), .wr_band(wr_band), .band_ovr(wr_m ? reg_wdata[3] : band_ovr), .sticky_clr(sticky_clr),
    .cal_done(cal_done), .cal_valid(cal_valid), .cal_oor(cal_oor),
    .cal_start(cal_start), .cal_trim_only(cal_trim_only), .cal_abort(cal_abort),
    .en(en), .hold(hold), .frc(frc), .frcb(frcb), .rst_pd(rst_pd), .clr(clr), .lock(lock),
    .codes_valid(codes_valid), .cal_done_st(cal_done_st), .sticky_lol(sticky_lol), .no_reach(no_reach),
    .state_o(state)
  );

  // --- pins ---
  assign band     = band_cal;
  assign code     = pump_ovr ? pump_reg : code_cal;
  assign {p2, p1, p0} = m_app;
  assign div_rst  = rst_pd;
  assign pfd_rst  = rst_pd;
  assign arm      = lock;
  assign ref_lost = lost_f;
endmodule
