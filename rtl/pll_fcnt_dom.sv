// The fcnt domain: two Gray counters, clocked only while the calibration counts, and the reference-loss
// monitor, always on the free fcnt.
module pll_fcnt_dom
  import pll_pkg::*;
(
  input  logic             fcnt,
  input  logic             enable,     // low resets the domain
  input  logic             ref_tog,    // toggles each ref edge
  input  logic             count,      // ref domain, a flop: the calibration is busy, its counters run
  output logic [CNT_W-1:0] gray_p,     // rising edges, Gray
  output logic [CNT_W-1:0] gray_n,     // falling edges, Gray
  output logic             lost_f      // confirmed loss, a flop
);
  logic rst_n;
  logic tog_s, tog_d, seen;
  logic cnt_s;                         // count, synchronised
  logic cg_en, cclk;                   // the counters' clock, fcnt gated, and its enable
  logic [$clog2(LOSS_FCNT+1)-1:0] gap;

  pll_rst_sync u_rst (.clk(fcnt), .arst_n(enable), .rst_n(rst_n));

  // the ref domain's two levels into fcnt, one two-flop synchroniser (the constraints cut ref to u_tog)
  pll_sync #(.WIDTH(2)) u_tog (.clk(fcnt), .rst_n(rst_n), .d({count, ref_tog}), .q({cnt_s, tog_s}));

  // the counters' clock: the kit's integrated clock gate, its latch open while fcnt is low, so cclk is whole
  // high pulses of fcnt only, clean on both edges; the counters' 60 flops are static outside calibration
  // (shared design review, K5). It opens at most SYNC_STAGES + 1 fcnt periods after count rises (75 ns with
  // the ring at 0.32 GHz, the bench's slowest); the first window's start sample reads counts synchronised
  // SETTLE_CYC - SYNC_STAGES = 18 ref cycles (360 ns) after the start. It is open in reset too (fcnt runs
  // only after enable rises: two edges), so the counters take their reset values at an edge even where no
  // reset edge came (a 2-state simulator starting with enable low: Verilator, the d_cosim build); the
  // look-ahead count relies on its reset state.
  assign cg_en = cnt_s || !rst_n;
  sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(fcnt), .GATE(cg_en), .GCLK(cclk));

  // counters on both edges of cclk: ck / 4. Stopped, they hold their counts: a window is counted only while
  // they run, and a held Gray count synchronises as any other.
  pll_gray_cnt #(.NEG(1'b0)) u_cnt_p (.clk(cclk), .rst_n(rst_n), .gray(gray_p));
  pll_gray_cnt #(.NEG(1'b1)) u_cnt_n (.clk(cclk), .rst_n(rst_n), .gray(gray_n));

  // loss monitor, on the free fcnt
  assign seen = tog_s ^ tog_d;   // a ref edge seen

  always_ff @(posedge fcnt or negedge rst_n) begin
    if (!rst_n) begin
      tog_d  <= 1'b0;
      gap    <= '0;
      lost_f <= 1'b0;
    end else begin
      tog_d <= tog_s;
      if (seen) begin
        gap    <= '0;
        lost_f <= 1'b0;
      end else if (gap < LOSS_FCNT[$bits(gap)-1:0]) begin
        gap <= gap + 1'b1;
        if (gap == LOSS_FCNT[$bits(gap)-1:0] - 1'b1) lost_f <= 1'b1;
      end
    end
  end
endmodule
