// Logic parameters, one plain `localparam int` a line: the model parses them.
package pll_pkg;
  localparam int FREF_HZ = 50000000;       // reference; counts in its cycles
  localparam int START_CYC = 50;           // bias and ring start: 1 us
  localparam int SETTLE_CYC = 20;          // forced level settles: 0.4 us
  localparam int WIN_GAP_CYC = 3;          // count sync plus one cycle
  localparam int W_COARSE = 16;            // search bits 3 to 1
  localparam int W_FINE = 64;              // bit 0, neighbour, trim levels
  localparam int K_TRIM = 92;              // code = round(K_TRIM x N / D): Icp Kv R2 / N at target, VDD-free
  localparam int CODE_MIN = 8;             // pump code, low clamp
  localparam int CODE_MAX = 63;            // 6 bits of 2 uA
  localparam int MARGIN_PCT = 10;          // trim margin, % of D
  localparam int MAX_BAND_STEPS = 2;       // trim's band steps
  localparam int LOCK_CYC = 64;            // win high: lock
  localparam int UNLOCK_CYC = 4;           // win low: loss of lock
  localparam int LOCK_TIMEOUT_CYC = 400;   // 8 us to lock
  localparam int LOSS_FCNT = 8;            // no ref edge: loss
  localparam int RETURN_SYNC = 3;          // ref cycles after edges return
  localparam int MISS_DREF_MIN = 4;        // check off under 0.8 GHz
  localparam int MISS_RETRY = 3;           // recounts of one window
  localparam int REALIGN_CYC = 1;          // div_rst, pfd_rst high
  localparam int SYNC_STAGES = 2;          // flops a synchroniser
  localparam int CNT_W = 10;               // W_FINE count < 1024
endpackage
