// pll_pkg: the logic's windows, timeouts and thresholds (the plan (architecture), Logic).
// One localparam a line, `localparam int NAME = VALUE;` with a plain integer: the phase-domain
// model's sequencer twin parses these lines, so keep that form.
package pll_pkg;
  localparam int FREF_HZ = 50000000;       // reference frequency; every count below is in its cycles
  localparam int START_CYC = 50;           // bias and ring start after en rises: 1 us
  localparam int SETTLE_CYC = 20;          // a forced level (vlo, vmid, vhi) settles on the filter: 0.4 us
  localparam int WIN_GAP_CYC = 3;          // band change to window start: 2-flop count sync plus one cycle
  localparam int W_COARSE = 16;            // window of the first three search bits
  localparam int W_FINE = 64;              // window of the last search bit, the neighbour check and each trim level
  localparam int K_TRIM = 92;              // code = round(K_TRIM x N / D): Icp Kv R2 / N at target, VDD-free
  localparam int CODE_MIN = 8;             // pump code clamp, low
  localparam int CODE_MAX = 63;            // pump code clamp, high (6 bits of 2 uA)
  localparam int MARGIN_PCT = 10;          // the target must lie inside the trim counts by 10% of D
  localparam int MAX_BAND_STEPS = 2;       // band steps of the trim before it keeps the last trimmed band
  localparam int LOCK_CYC = 64;            // consecutive cycles with win high: lock declared
  localparam int UNLOCK_CYC = 4;           // consecutive cycles with win low: loss of lock
  localparam int LOCK_TIMEOUT_CYC = 400;   // closed loop not locked within 8 us: full calibration (R2)
  localparam int LOSS_FCNT = 8;            // fcnt cycles with no reference edge: confirmed loss
  localparam int RETURN_SYNC = 3;          // ref cycles from the first returned edge seen to the return
  localparam int MISS_DREF_MIN = 4;        // half-counts a ref cycle under which missing edges are not judged (ring < 0.8 GHz)
  localparam int MISS_RETRY = 3;           // recounts of one window for missing edges before its count is used
  localparam int REALIGN_CYC = 1;          // div_rst and pfd_rst high this many cycles, released on a ref edge
  localparam int SYNC_STAGES = 2;          // flops of each synchroniser into a clock domain
  localparam int CNT_W = 10;               // Gray counter width: one edge's count in a W_FINE window < 1024
endpackage
