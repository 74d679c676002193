// Band search and pump-code trim; its flops are clocked only around a calibration.
module pll_cal
  import pll_pkg::*;
(
  input  logic             clk,          // ref (gclk: stopped in standby); gated here outside calibration
  input  logic             rst_n,
  input  logic             start,        // begin, or restart
  input  logic             trim_only,    // trim band_in only
  input  logic [3:0]       band_in,
  input  logic             abort,        // stop, codes kept
  input  logic [4:0]       n,            // N = 2 M
  input  logic [CNT_W-1:0] gray_p,       // fcnt domain, asynchronous
  input  logic [CNT_W-1:0] gray_n,
  output logic [3:0]       band,         // in use, or on trial
  output logic [5:0]       code,         // trimmed pump code
  output logic [1:0]       sel,          // forced level: 0 vlo, 1 vmid, 2 vhi
  output logic             busy,
  output logic             count,        // a flop, high while busy: the fcnt counters run
  output logic             done,         // one cycle, codes final
  output logic             valid,        // margin check passed
  output logic             oor,          // target out of reach
  // window report, bench only
  output logic             win_stb,      // window's end
  output logic [CNT_W:0]   win_cnt,      // half-counts of fcnt
  output logic [1:0]       win_sel,      // level of the window
  output logic [3:0]       win_band,     // band of the window
  output logic             win_fine      // W_FINE (1) or W_COARSE (0)
);
  localparam logic [1:0] VLO = 2'd0, VMID = 2'd1, VHI = 2'd2;
  typedef enum logic [2:0] {S_B3, S_B2, S_B1, S_B0, S_NB, S_LO, S_HI} stage_t;
  typedef enum logic [2:0] {P_IDLE, P_WAIT, P_WIN, P_DIV, P_DEC} phase_t;

  stage_t stage;
  phase_t phase;
  logic [6:0]       tmr;
  logic [3:0]       acc;        // search result so far
  logic             b0_kept;    // the bit-0 trial was kept
  logic [CNT_W:0]   c_last;     // bit-0 trial's count
  logic [CNT_W:0]   c_lo;
  logic [1:0]       steps;
  logic             t_only;
  logic [CNT_W-1:0] sp, sn;     // counts at window start
  logic [CNT_W-1:0] gp_s, gn_s, bp, bn;
  logic [CNT_W:0]   cnt, cnt_r;      // window count, registered
  logic [CNT_W:0]   cnt_q;           // held for its decision
  logic             first;           // longc judges the cycle before
  logic [CNT_W-1:0] tot, tot_r, tot_d, dlt;   // sum, registered, delayed, delta
  logic [5:0]       dcy, d1, d2, dref;
  logic             longc, bad;
  logic [1:0]       retry;
  logic signed [12:0] d_q;      // D of the last trim
  logic [12:0]      num;        // 2 K N + D
  logic [12:0]      den2;       // 2 D
  logic [5:0]       q;
  logic [2:0]       bit_i;

  // --- clock gate (shared design review, Q4) ---
  // Every flop below is on cclk but the pins' (band, code, sel: on clk, at the end). Outside calibration
  // none of them has anything to do: the sequence holds in P_IDLE, band, code, valid and oor hold their
  // last values, sel is VMID (each way into P_IDLE sets it, and reset), and the count path's registers
  // (cnt_r, tot_r, tot_d, d1, d2, the Gray samples) are read only in P_WIN, SETTLE_CYC cycles after a start
  // at the earliest, by when they have been clocked afresh. The gate is open for the edge that takes a
  // start, every edge while busy (an abort among them), and the edge after the last one (done, high for
  // that cycle, is cleared at it); an abort while idle has nothing to change (the sequencer sends one at
  // each entry to STBY or LOST). win_stb is high only in a busy cycle. The gate is open in reset too
  // (enable low: the ref domain is clocked in reset, as before), so every flop here takes its reset value
  // at an edge even where no reset edge came (a 2-state simulator starting with enable low: Verilator, the
  // d_cosim build).
  // The kit's integrated clock gate on gclk: its latch holds cg_en while gclk is high, so cclk has no glitch;
  // in standby gclk is stopped and so is cclk (its latch follows cg_en, low there).
  logic cclk, cg_en;
  assign cg_en = start || busy || done || !rst_n;
  sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(clk), .GATE(cg_en), .GCLK(cclk));

  // --- counts ---
  pll_sync #(.WIDTH(CNT_W)) u_sp (.clk(cclk), .rst_n(rst_n), .d(gray_p), .q(gp_s));
  pll_sync #(.WIDTH(CNT_W)) u_sn (.clk(cclk), .rst_n(rst_n), .d(gray_n), .q(gn_s));

  function automatic logic [CNT_W-1:0] g2b(input logic [CNT_W-1:0] g);
    logic [CNT_W-1:0] b;
    b[CNT_W-1] = g[CNT_W-1];
    for (int i = CNT_W - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  assign bp  = g2b(gp_s);
  assign bn  = g2b(gn_s);
  assign cnt = {1'b0, bp - sp} + {1'b0, bn - sn};

  // --- missing reference edges ---
  assign tot   = bp + bn;
  assign dlt   = tot_r - tot_d;
  assign dcy   = (dlt > CNT_W'(63)) ? 6'd63 : dlt[5:0];
  assign dref  = (d1 < d2) ? d1 : d2;
  assign longc = (dref >= 6'(MISS_DREF_MIN)) && ({1'b0, dcy} >= {dref, 1'b0} - 7'd1);

  // --- decision flags ---
  logic             fine;
  logic [CNT_W:0]   tgt;        // N W / 4
  logic             ge_tgt, ge_r;
  logic [3:0]       acc_nx;
  logic [CNT_W:0]   c0, c1;     // counts of acc, acc + 1
  logic [CNT_W:0]   e0, e1;
  logic             e1_lt, e1_lt_r;
  logic signed [12:0] d_nx, d_r;
  logic signed [20:0] x_m, y_m, md;
  logic             pass, too_fast, too_slow, pass_r, fast_r, slow_r;

  assign fine   = (stage == S_B0) || (stage == S_NB) || (stage == S_LO) || (stage == S_HI);
  assign tgt    = fine ? {2'b0, n, 4'b0} : {4'b0, n, 2'b0};
  assign ge_tgt = (cnt_r >= tgt);
  assign acc_nx = ge_r ? band : acc;

  assign c0    = b0_kept ? c_last : cnt_r;
  assign c1    = b0_kept ? cnt_r : c_last;
  assign e0    = (c0 >= tgt) ? c0 - tgt : tgt - c0;
  assign e1    = (c1 >= tgt) ? c1 - tgt : tgt - c1;
  assign e1_lt = (e1 < e0);

  // margin check, integers
  assign d_nx     = $signed({2'b0, cnt_r}) - $signed({2'b0, c_lo});
  assign md       = 21'(MARGIN_PCT * d_nx);
  assign x_m      = 100 * ($signed({10'b0, tgt}) - $signed({10'b0, c_lo}));
  assign y_m      = 100 * ($signed({10'b0, cnt_r}) - $signed({10'b0, tgt}));
  assign pass     = (d_nx > 0) && (x_m >= md) && (y_m >= md);
  assign too_fast = (d_nx > 0) && (x_m < md);     // vlo above target: slower
  assign too_slow = (d_nx > 0) && (y_m < md);     // vhi below target: faster

  // quotient, one bit a cycle
  logic [18:0] trial_prod;
  logic [5:0]  q_try;
  assign q_try      = q | (6'd1 << bit_i);
  assign trial_prod = q_try * den2;
  logic        take;
  logic [5:0]  q_nx;
  assign take = (d_q > 0) && (trial_prod <= 19'(num));
  assign q_nx = take ? q_try : q;

  assign busy     = (phase != P_IDLE);

  // --- sequence ---
  // The next state of every register, from its state and the inputs: one block, so the pins' registers
  // (band, code, sel) and the rest follow the same decisions at the same edge.
  stage_t             stage_nxt;
  phase_t             phase_nxt;
  logic               count_nxt, b0_kept_nxt, t_only_nxt, done_nxt, valid_nxt, oor_nxt, win_stb_nxt,
                      first_nxt, ge_r_nxt, e1_lt_r_nxt, pass_r_nxt, fast_r_nxt, slow_r_nxt, bad_nxt,
                      win_fine_nxt;
  logic [6:0]         tmr_nxt;
  logic [3:0]         acc_nxt, band_nxt, win_band_nxt;
  logic [CNT_W:0]     c_last_nxt, c_lo_nxt, cnt_r_nxt, cnt_q_nxt, win_cnt_nxt;
  logic [1:0]         steps_nxt, sel_nxt, retry_nxt, win_sel_nxt;
  logic [CNT_W-1:0]   sp_nxt, sn_nxt, tot_r_nxt, tot_d_nxt;
  logic [5:0]         code_nxt, d1_nxt, d2_nxt, q_nxt;
  logic signed [12:0] d_r_nxt, d_q_nxt;
  logic [12:0]        num_nxt, den2_nxt;
  logic [2:0]         bit_i_nxt;

  always_comb begin
    stage_nxt = stage; phase_nxt = phase; count_nxt = count; tmr_nxt = tmr; acc_nxt = acc;
    b0_kept_nxt = b0_kept; c_last_nxt = c_last; c_lo_nxt = c_lo; steps_nxt = steps; t_only_nxt = t_only;
    sp_nxt = sp; sn_nxt = sn; band_nxt = band; code_nxt = code; sel_nxt = sel; done_nxt = done;
    valid_nxt = valid; oor_nxt = oor; win_stb_nxt = win_stb; tot_r_nxt = tot_r; tot_d_nxt = tot_d;
    cnt_r_nxt = cnt_r; cnt_q_nxt = cnt_q; first_nxt = first; ge_r_nxt = ge_r; e1_lt_r_nxt = e1_lt_r;
    d_r_nxt = d_r; pass_r_nxt = pass_r; fast_r_nxt = fast_r; slow_r_nxt = slow_r; d1_nxt = d1; d2_nxt = d2;
    bad_nxt = bad; retry_nxt = retry; win_cnt_nxt = win_cnt; win_sel_nxt = win_sel; win_band_nxt = win_band;
    win_fine_nxt = win_fine; d_q_nxt = d_q; num_nxt = num; den2_nxt = den2; q_nxt = q; bit_i_nxt = bit_i;
    done_nxt    = 1'b0;
    win_stb_nxt = 1'b0;
    cnt_r_nxt   = cnt;
    tot_r_nxt   = tot;
    tot_d_nxt   = tot_r;
    d1_nxt      = dcy;
    d2_nxt      = d1;
    if (start) begin
      retry_nxt  = '0;
      steps_nxt  = '0;
      t_only_nxt = trim_only;
      valid_nxt  = 1'b0;
      oor_nxt    = 1'b0;
      if (trim_only) begin
        stage_nxt = S_LO;
        band_nxt  = band_in;
        sel_nxt   = VLO;
      end else begin
        stage_nxt = S_B3;
        acc_nxt   = 4'd0;
        band_nxt  = 4'b1000;
        sel_nxt   = VMID;
      end
      begin phase_nxt = P_WAIT; tmr_nxt = 7'(SETTLE_CYC - 1); end
      count_nxt = 1'b1;                    // counters on: SETTLE_CYC before the first window
    end else if (abort) begin
      phase_nxt = P_IDLE;
      sel_nxt   = VMID;
      count_nxt = 1'b0;
    end else begin
      case (phase)
        P_IDLE: begin
          sel_nxt   = VMID;
          count_nxt = 1'b0;
        end
        P_WAIT: begin
          if (tmr == '0) begin
            phase_nxt = P_WIN;
            tmr_nxt   = fine ? 7'(W_FINE) : 7'(W_COARSE);   // W cycles, and one for cnt_r
            sp_nxt    = bp;
            sn_nxt    = bn;
            bad_nxt   = 1'b0;
            first_nxt = 1'b1;
          end else tmr_nxt = tmr - 1'b1;
        end
        P_WIN: begin
          first_nxt = 1'b0;
          if (longc && !first) bad_nxt = 1'b1;
          if (tmr != '0) tmr_nxt = tmr - 1'b1;
          else if ((bad || longc) && retry != 2'(MISS_RETRY)) begin
            retry_nxt = retry + 2'd1;                // missing edge: count again
            phase_nxt = P_WAIT;
            tmr_nxt   = 7'(WIN_GAP_CYC - 1);
          end else begin
            retry_nxt   = '0;
            phase_nxt   = P_DEC;
            cnt_q_nxt   = cnt_r;
            ge_r_nxt    = ge_tgt;
            e1_lt_r_nxt = e1_lt;
            d_r_nxt     = d_nx;
            pass_r_nxt  = pass;
            fast_r_nxt  = too_fast;
            slow_r_nxt  = too_slow;
          end
        end
        P_DEC: begin
          win_stb_nxt  = 1'b1;
          win_cnt_nxt  = cnt_q;
          win_sel_nxt  = sel;
          win_band_nxt = band;
          win_fine_nxt = fine;
          case (stage)
            S_B3, S_B2, S_B1: begin
              acc_nxt  = acc_nx;
              band_nxt = acc_nx | (4'b1000 >> (stage + 3'd1));
              stage_nxt = stage_t'(stage + 3'd1);
              begin phase_nxt = P_WAIT; tmr_nxt = 7'(WIN_GAP_CYC - 1); end
            end
            S_B0: begin
              acc_nxt     = acc_nx;
              b0_kept_nxt = ge_r;
              c_last_nxt  = cnt_q;
              if (acc_nx == 4'd15) begin        // no slower neighbour: trim band 15
                band_nxt  = acc_nx;
                stage_nxt = S_LO;
                sel_nxt   = VLO;
                begin phase_nxt = P_WAIT; tmr_nxt = 7'(SETTLE_CYC - 1); end
              end else begin                    // count the other neighbour
                band_nxt  = ge_r ? acc_nx + 4'd1 : acc_nx;
                stage_nxt = S_NB;
                begin phase_nxt = P_WAIT; tmr_nxt = 7'(WIN_GAP_CYC - 1); end
              end
            end
            S_NB: begin
              band_nxt  = e1_lt_r ? acc + 4'd1 : acc;
              stage_nxt = S_LO;
              sel_nxt   = VLO;
              begin phase_nxt = P_WAIT; tmr_nxt = 7'(SETTLE_CYC - 1); end
            end
            S_LO: begin
              c_lo_nxt  = cnt_q;
              stage_nxt = S_HI;
              sel_nxt   = VHI;
              begin phase_nxt = P_WAIT; tmr_nxt = 7'(SETTLE_CYC - 1); end
            end
            default: begin                      // S_HI
              d_q_nxt = d_r;
              if (!pass_r && !t_only && steps < 2'(MAX_BAND_STEPS) &&
                  ((fast_r && band != 4'd15) || (slow_r && band != 4'd0))) begin
                band_nxt  = fast_r ? band + 4'd1 : band - 4'd1;
                steps_nxt = steps + 2'd1;
                stage_nxt = S_LO;
                sel_nxt   = VLO;
                begin phase_nxt = P_WAIT; tmr_nxt = 7'(SETTLE_CYC - 1); end
              end else begin
                valid_nxt = pass_r;
                // out of reach: no band can lock
                oor_nxt   = !t_only && ((slow_r && band == 4'd0) || (fast_r && band == 4'd15));
                sel_nxt   = VMID;
                phase_nxt = P_DIV;
                num_nxt   = 13'(2 * K_TRIM) * {8'b0, n} + 13'(d_r);
                den2_nxt  = 13'(d_r) << 1;
                q_nxt     = '0;
                bit_i_nxt = 3'd5;
              end
            end
          endcase
        end
        P_DIV: begin                              // one quotient bit a cycle
          q_nxt = q_nx;
          if (bit_i == 3'd0) begin
            if (d_q <= 0)                code_nxt = 6'(CODE_MAX);
            else if (q_nx < 6'(CODE_MIN)) code_nxt = 6'(CODE_MIN);
            else                         code_nxt = q_nx;   // 6 bits: at most 63 = CODE_MAX
            phase_nxt = P_IDLE;
            done_nxt  = 1'b1;
            count_nxt = 1'b0;                // well after the last window's count
          end else bit_i_nxt = bit_i - 3'd1;
        end
        default: begin
          phase_nxt = P_IDLE;
          count_nxt = 1'b0;
        end
      endcase
    end
  end

  // every register but the pins' on cclk, gated outside calibration
  always_ff @(posedge cclk or negedge rst_n) begin
    if (!rst_n) begin
      stage    <= S_B3;
      phase    <= P_IDLE;
      count    <= 1'b0;
      tmr      <= '0;
      acc      <= '0;
      b0_kept  <= 1'b0;
      c_last   <= '0;
      c_lo     <= '0;
      steps    <= '0;
      t_only   <= 1'b0;
      sp       <= '0;
      sn       <= '0;
      done     <= 1'b0;
      valid    <= 1'b0;
      oor      <= 1'b0;
      win_stb  <= 1'b0;
      tot_r    <= '0;
      tot_d    <= '0;
      cnt_r    <= '0;
      cnt_q    <= '0;
      first    <= 1'b0;
      ge_r     <= 1'b0;
      e1_lt_r  <= 1'b0;
      d_r      <= '0;
      pass_r   <= 1'b0;
      fast_r   <= 1'b0;
      slow_r   <= 1'b0;
      d1       <= '0;
      d2       <= '0;
      bad      <= 1'b0;
      retry    <= '0;
      win_cnt  <= '0;
      win_sel  <= VMID;
      win_band <= '0;
      win_fine <= 1'b0;
      d_q      <= '0;
      num      <= '0;
      den2     <= '0;
      q        <= '0;
      bit_i    <= '0;
    end else begin
      stage    <= stage_nxt;
      phase    <= phase_nxt;
      count    <= count_nxt;
      tmr      <= tmr_nxt;
      acc      <= acc_nxt;
      b0_kept  <= b0_kept_nxt;
      c_last   <= c_last_nxt;
      c_lo     <= c_lo_nxt;
      steps    <= steps_nxt;
      t_only   <= t_only_nxt;
      sp       <= sp_nxt;
      sn       <= sn_nxt;
      done     <= done_nxt;
      valid    <= valid_nxt;
      oor      <= oor_nxt;
      win_stb  <= win_stb_nxt;
      tot_r    <= tot_r_nxt;
      tot_d    <= tot_d_nxt;
      cnt_r    <= cnt_r_nxt;
      cnt_q    <= cnt_q_nxt;
      first    <= first_nxt;
      ge_r     <= ge_r_nxt;
      e1_lt_r  <= e1_lt_r_nxt;
      d_r      <= d_r_nxt;
      pass_r   <= pass_r_nxt;
      fast_r   <= fast_r_nxt;
      slow_r   <= slow_r_nxt;
      d1       <= d1_nxt;
      d2       <= d2_nxt;
      bad      <= bad_nxt;
      retry    <= retry_nxt;
      win_cnt  <= win_cnt_nxt;
      win_sel  <= win_sel_nxt;
      win_band <= win_band_nxt;
      win_fine <= win_fine_nxt;
      d_q      <= d_q_nxt;
      num      <= num_nxt;
      den2     <= den2_nxt;
      q        <= q_nxt;
      bit_i    <= bit_i_nxt;
    end
  end

  // the pins' registers on the ungated clock: their clock latency is every other pin flop's (the gate and
  // its own tree would add theirs to the pins' output delay, flow/constraint.sdc: settled 5 ns after the
  // edge). Outside calibration their next state is their state (band and code held, sel VMID), so they
  // hold as the gated flops do; 12 flops clocked while locked.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band <= '0;
      code <= '0;
      sel  <= VMID;
    end else begin
      band <= band_nxt;
      code <= code_nxt;
      sel  <= sel_nxt;
    end
  end
endmodule
