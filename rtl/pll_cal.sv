// Band search and pump-code trim.
module pll_cal
  import pll_pkg::*;
(
  input  logic             clk,          // ref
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

  // --- counts ---
  pll_sync #(.WIDTH(CNT_W)) u_sp (.clk(clk), .rst_n(rst_n), .d(gray_p), .q(gp_s));
  pll_sync #(.WIDTH(CNT_W)) u_sn (.clk(clk), .rst_n(rst_n), .d(gray_n), .q(gn_s));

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
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage   <= S_B3;
      phase   <= P_IDLE;
      tmr     <= '0;
      acc     <= '0;
      b0_kept <= 1'b0;
      c_last  <= '0;
      c_lo    <= '0;
      steps   <= '0;
      t_only  <= 1'b0;
      sp      <= '0;
      sn      <= '0;
      band    <= '0;
      code    <= '0;
      sel     <= VMID;
      done    <= 1'b0;
      valid   <= 1'b0;
      oor     <= 1'b0;
      win_stb <= 1'b0;
      tot_r   <= '0;
      tot_d   <= '0;
      cnt_r   <= '0;
      cnt_q   <= '0;
      first   <= 1'b0;
      ge_r    <= 1'b0;
      e1_lt_r <= 1'b0;
      d_r     <= '0;
      pass_r  <= 1'b0;
      fast_r  <= 1'b0;
      slow_r  <= 1'b0;
      d1      <= '0;
      d2      <= '0;
      bad     <= 1'b0;
      retry   <= '0;
      win_cnt <= '0;
      win_sel <= VMID;
      win_band <= '0;
      win_fine <= 1'b0;
      d_q     <= '0;
      num     <= '0;
      den2    <= '0;
      q       <= '0;
      bit_i   <= '0;
    end else begin
      done    <= 1'b0;
      win_stb <= 1'b0;
      cnt_r   <= cnt;
      tot_r   <= tot;
      tot_d   <= tot_r;
      d1      <= dcy;
      d2      <= d1;
      if (start) begin
        retry  <= '0;
        steps  <= '0;
        t_only <= trim_only;
        valid  <= 1'b0;
        oor    <= 1'b0;
        if (trim_only) begin
          stage <= S_LO;
          band  <= band_in;
          sel   <= VLO;
        end else begin
          stage <= S_B3;
          acc   <= 4'd0;
          band  <= 4'b1000;
          sel   <= VMID;
        end
        begin phase <= P_WAIT; tmr <= 7'(SETTLE_CYC - 1); end
      end else if (abort) begin
        phase <= P_IDLE;
        sel   <= VMID;
      end else begin
        case (phase)
          P_IDLE: sel <= VMID;
          P_WAIT: begin
            if (tmr == '0) begin
              phase <= P_WIN;
              tmr   <= fine ? 7'(W_FINE) : 7'(W_COARSE);   // W cycles, and one for cnt_r
              sp    <= bp;
              sn    <= bn;
              bad   <= 1'b0;
              first <= 1'b1;
            end else tmr <= tmr - 1'b1;
          end
          P_WIN: begin
            first <= 1'b0;
            if (longc && !first) bad <= 1'b1;
            if (tmr != '0) tmr <= tmr - 1'b1;
            else if ((bad || longc) && retry != 2'(MISS_RETRY)) begin
              retry <= retry + 2'd1;                // missing edge: count again
              phase <= P_WAIT;
              tmr   <= 7'(WIN_GAP_CYC - 1);
            end else begin
              retry   <= '0;
              phase   <= P_DEC;
              cnt_q   <= cnt_r;
              ge_r    <= ge_tgt;
              e1_lt_r <= e1_lt;
              d_r     <= d_nx;
              pass_r  <= pass;
              fast_r  <= too_fast;
              slow_r  <= too_slow;
            end
          end
          P_DEC: begin
            win_stb  <= 1'b1;
            win_cnt  <= cnt_q;
            win_sel  <= sel;
            win_band <= band;
            win_fine <= fine;
            case (stage)
              S_B3, S_B2, S_B1: begin
                acc  <= acc_nx;
                band <= acc_nx | (4'b1000 >> (stage + 3'd1));
                stage <= stage_t'(stage + 3'd1);
                begin phase <= P_WAIT; tmr <= 7'(WIN_GAP_CYC - 1); end
              end
              S_B0: begin
                acc     <= acc_nx;
                b0_kept <= ge_r;
                c_last  <= cnt_q;
                if (acc_nx == 4'd15) begin        // no slower neighbour: trim band 15
                  band  <= acc_nx;
                  stage <= S_LO;
                  sel   <= VLO;
                  begin phase <= P_WAIT; tmr <= 7'(SETTLE_CYC - 1); end
                end else begin                    // count the other neighbour
                  band  <= ge_r ? acc_nx + 4'd1 : acc_nx;
                  stage <= S_NB;
                  begin phase <= P_WAIT; tmr <= 7'(WIN_GAP_CYC - 1); end
                end
              end
              S_NB: begin
                band  <= e1_lt_r ? acc + 4'd1 : acc;
                stage <= S_LO;
                sel   <= VLO;
                begin phase <= P_WAIT; tmr <= 7'(SETTLE_CYC - 1); end
              end
              S_LO: begin
                c_lo  <= cnt_q;
                stage <= S_HI;
                sel   <= VHI;
                begin phase <= P_WAIT; tmr <= 7'(SETTLE_CYC - 1); end
              end
              default: begin                      // S_HI
                d_q <= d_r;
                if (!pass_r && !t_only && steps < 2'(MAX_BAND_STEPS) &&
                    ((fast_r && band != 4'd15) || (slow_r && band != 4'd0))) begin
                  band  <= fast_r ? band + 4'd1 : band - 4'd1;
                  steps <= steps + 2'd1;
                  stage <= S_LO;
                  sel   <= VLO;
                  begin phase <= P_WAIT; tmr <= 7'(SETTLE_CYC - 1); end
                end else begin
                  valid <= pass_r;
                  // out of reach: no band can lock
                  oor   <= !t_only && ((slow_r && band == 4'd0) || (fast_r && band == 4'd15));
                  sel   <= VMID;
                  phase <= P_DIV;
                  num   <= 13'(2 * K_TRIM) * {8'b0, n} + 13'(d_r);
                  den2  <= 13'(d_r) << 1;
                  q     <= '0;
                  bit_i <= 3'd5;
                end
              end
            endcase
          end
          P_DIV: begin                              // one quotient bit a cycle
            q <= q_nx;
            if (bit_i == 3'd0) begin
              if (d_q <= 0)                code <= 6'(CODE_MAX);
              else if (q_nx < 6'(CODE_MIN)) code <= 6'(CODE_MIN);
              else                         code <= q_nx;   // 6 bits: at most 63 = CODE_MAX
              phase <= P_IDLE;
              done  <= 1'b1;
            end else bit_i <= bit_i - 3'd1;
          end
          default: phase <= P_IDLE;
        endcase
      end
    end
  end
endmodule
