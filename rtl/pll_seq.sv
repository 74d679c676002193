// Start-up sequencer, lock detection and loss handling.
module pll_seq
  import pll_pkg::*;
(
  input  logic       clk,            // ref
  input  logic       rst_n,          // enable, synchronised release
  input  logic       lost_f,         // confirmed loss, asynchronous
  input  logic       lost_r,         // the loss, ref domain
  input  logic       standby_s,      // synchronised inputs
  input  logic       win_s,
  input  logic       late_s,
  input  logic       wr_m,           // register writes
  input  logic       wr_band,
  input  logic       band_ovr,       // trim BAND's band only
  input  logic       sticky_clr,     // STATUS bit 4 written 1
  input  logic       cal_done,
  input  logic       cal_valid,
  input  logic       cal_oor,
  output logic       cal_start,
  output logic       cal_trim_only,
  output logic       cal_abort,
  output logic       en,             // analog blocks on
  output logic       hold,           // pump off
  output logic       frc,            // pin force
  output logic       frcb,           // pin forceb
  output logic       rst_pd,         // div_rst and pfd_rst
  output logic       clr,            // clears the pfd's late guard
  output logic       lock,           // lock flag, also arm
  output logic       codes_valid,
  output logic       cal_done_st,
  output logic       sticky_lol,     // sticky loss of lock
  output logic       no_reach,       // target out of reach
  output logic [3:0] state_o
);
  typedef enum logic [3:0] {
    OFF = 4'd0, START = 4'd1, CAL = 4'd2, CLOSE = 4'd3, ACQ = 4'd4,
    LOCK = 4'd5, REALIGN = 4'd6, LOST = 4'd7, STBY = 4'd8, NOREACH = 4'd9
  } st_t;

  st_t        state, state_d;
  logic [8:0] tmr, tmr_d;                 // up to LOCK_TIMEOUT_CYC
  logic [6:0] lcnt, lcnt_d;               // consecutive win high
  logic [2:0] ucnt, ucnt_d;               // consecutive win low
  logic       warm, warm_d;               // warm start, no calibration
  logic       res_closed, res_closed_d;   // loss seen in a closed-loop state
  logic       res_start, res_start_d;     // loss seen during START
  logic       tpend, tpend_d;             // BAND written during START: trim only
  logic       cv_d, cd_d, lol_set;
  logic       closed_st;

  assign state_o   = state;
  assign no_reach  = (state == NOREACH);
  assign closed_st = (state == CLOSE) || (state == ACQ) || (state == LOCK) || (state == REALIGN);

  // --- next state ---
  always_comb begin
    state_d       = state;
    tmr_d         = (tmr != '0) ? tmr - 1'b1 : '0;
    lcnt_d        = lcnt;
    ucnt_d        = ucnt;
    warm_d        = warm;
    res_closed_d  = res_closed;
    res_start_d   = res_start;
    tpend_d       = tpend;
    cv_d          = codes_valid;
    cd_d          = cal_done_st;
    lol_set       = 1'b0;
    cal_start     = 1'b0;
    cal_trim_only = band_ovr;
    cal_abort     = 1'b0;
    if (wr_m || wr_band) cv_d = 1'b0;    // a write: codes stale
    if (state == OFF) begin
      if (standby_s) state_d = STBY;
      else           state_d = START;
      tmr_d   = 9'(START_CYC - 1);
      warm_d  = 1'b0;
    end else if (standby_s && state != STBY) begin
      state_d   = STBY;
      cal_abort = 1'b1;
    end else if (lost_r && state != STBY && state != LOST) begin
      state_d      = LOST;
      cal_abort    = 1'b1;
      res_closed_d = closed_st;
      res_start_d  = (state == START);
      lol_set      = (state == LOCK);
    end else if ((wr_m || wr_band) && state != STBY && state != LOST) begin
      if (state == START) begin           // ring still starting
        warm_d  = 1'b0;
        tpend_d = wr_m ? 1'b0 : 1'b1;
      end else begin                      // M: search; BAND: trim only
        state_d       = CAL;
        cal_start     = 1'b1;
        cal_trim_only = band_ovr || !wr_m;
        cd_d          = 1'b0;
      end
    end else begin
      case (state)
        START: if (tmr == '0) begin
          tpend_d = 1'b0;
          if (warm) begin
            state_d = CLOSE;
            tmr_d   = 9'(SETTLE_CYC - 1);
          end else begin
            state_d       = CAL;
            cal_start     = 1'b1;
            cal_trim_only = band_ovr || tpend;
            cd_d          = 1'b0;
            cv_d          = 1'b0;
          end
        end
        CAL: if (cal_done) begin
          if (cal_oor) state_d = NOREACH;
          else         state_d = CLOSE;
          tmr_d   = 9'(SETTLE_CYC - 1);
          cd_d    = 1'b1;
          cv_d    = cal_valid && !cal_oor;
        end
        CLOSE: if (tmr == '0) begin
          state_d = ACQ;
          tmr_d   = 9'(LOCK_TIMEOUT_CYC - 1);
          lcnt_d  = '0;
        end
        ACQ: begin
          lcnt_d = win_s ? lcnt + 1'b1 : '0;
          if (win_s && lcnt == 7'(LOCK_CYC - 1)) begin
            state_d = LOCK;
            ucnt_d  = '0;
          end else if (tmr == '0) begin   // lock timeout: recalibrate
            state_d   = CAL;
            cal_start = 1'b1;
            cd_d      = 1'b0;
            cv_d      = 1'b0;
          end
        end
        LOCK: begin
          ucnt_d = win_s ? '0 : ucnt + 1'b1;
          if (late_s) begin               // unconfirmed late: realign
            state_d = REALIGN;
            tmr_d   = 9'(REALIGN_CYC - 1);
            lol_set = 1'b1;
          end else if (!win_s && ucnt == 3'(UNLOCK_CYC - 1)) begin
            state_d = ACQ;
            tmr_d   = 9'(LOCK_TIMEOUT_CYC - 1);
            lcnt_d  = '0;
            lol_set = 1'b1;
          end
        end
        REALIGN: if (tmr == '0) begin
          state_d = ACQ;
          tmr_d   = 9'(LOCK_TIMEOUT_CYC - 1);
          lcnt_d  = '0;
        end
        LOST: if (!lost_r) begin          // edges back
          if (res_closed) begin
            state_d = REALIGN;
            tmr_d   = 9'(REALIGN_CYC - 1);
          end else if (res_start) begin
            state_d = START;
            tmr_d   = 9'(START_CYC - 1);
          end else begin                  // search again
            state_d   = CAL;
            cal_start = 1'b1;
            cd_d      = 1'b0;
            cv_d      = 1'b0;
          end
        end
        STBY: if (!standby_s) begin
          state_d = START;
          tmr_d   = 9'(START_CYC - 1);
          warm_d  = cv_d;                 // warm only if codes valid
        end
        default: ;
      endcase
    end
  end

  // --- state and counters ---
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= OFF;
      tmr         <= '0;
      lcnt        <= '0;
      ucnt        <= '0;
      warm        <= 1'b0;
      res_closed  <= 1'b0;
      res_start   <= 1'b0;
      tpend       <= 1'b0;
      codes_valid <= 1'b0;
      cal_done_st <= 1'b0;
      en          <= 1'b0;
      frc         <= 1'b0;
      frcb        <= 1'b1;
      rst_pd      <= 1'b1;
      clr         <= 1'b1;
    end else begin
      state       <= state_d;
      tmr         <= tmr_d;
      lcnt        <= lcnt_d;
      ucnt        <= ucnt_d;
      warm        <= warm_d;
      res_closed  <= res_closed_d;
      res_start   <= res_start_d;
      tpend       <= tpend_d;
      codes_valid <= cv_d;
      cal_done_st <= cd_d;
      en          <= (state_d != OFF) && (state_d != STBY);
      frc         <= (state_d == START) || (state_d == CAL) || (state_d == CLOSE) || (state_d == NOREACH);
      frcb        <= !((state_d == START) || (state_d == CAL) || (state_d == CLOSE) || (state_d == NOREACH));
      rst_pd      <= (state_d != ACQ) && (state_d != LOCK);
      clr         <= (state_d != LOCK);
    end
  end

  // --- lock flag, cleared by a loss ---
  logic lock_arst_n;
  assign lock_arst_n = rst_n & ~lost_f;
  always_ff @(posedge clk or negedge lock_arst_n) begin
    if (!lock_arst_n) lock <= 1'b0;
    else              lock <= (state_d == LOCK);
  end

  // --- pump hold, set by a loss ---
  logic hold_aset;
  assign hold_aset = ~rst_n | lost_f;
  always_ff @(posedge clk or posedge hold_aset) begin
    if (hold_aset) hold <= 1'b1;
    else           hold <= (state_d != ACQ) && (state_d != LOCK);
  end

  // --- sticky loss of lock ---
  // lost_f the only asynchronous input
  always_ff @(posedge clk or posedge lost_f) begin
    if (lost_f)       sticky_lol <= 1'b1;
    else if (!rst_n)  sticky_lol <= 1'b0;
    else if (lol_set) sticky_lol <= 1'b1;
    else if (sticky_clr) sticky_lol <= 1'b0;
  end
endmodule
