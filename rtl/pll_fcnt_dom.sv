// pll_fcnt_dom: the fcnt clock domain (fcnt = ck/8 from the divider). Two Gray counters, one on each
// edge of fcnt, so that their sum resolves ck/4 (the design review, D4); and the reference-loss
// monitor: the ref domain toggles ref_tog on every reference edge, the toggle is synchronised here,
// and LOSS_FCNT fcnt cycles with no toggle seen confirm a loss (lost_f). The first toggle seen again
// clears lost_f. The monitor needs no reference edge to act: lost_f clears the lock flag and sets the
// pump hold asynchronously in the ref domain (the second review, R1).
module pll_fcnt_dom
  import pll_pkg::*;
(
  input  logic             fcnt,
  input  logic             enable,     // asynchronous, active high: low resets the domain
  input  logic             ref_tog,    // from the ref domain: toggles on every reference edge
  output logic [CNT_W-1:0] gray_p,     // count of rising fcnt edges, Gray coded
  output logic [CNT_W-1:0] gray_n,     // count of falling fcnt edges, Gray coded
  output logic             lost_f      // confirmed reference loss (a flop output: no glitch)
);
  logic rst_n;
  logic tog_s, tog_d, seen;
  logic [$clog2(LOSS_FCNT+1)-1:0] gap;

  pll_rst_sync u_rst (.clk(fcnt), .arst_n(enable), .rst_n(rst_n));

  pll_gray_cnt #(.NEG(1'b0)) u_cnt_p (.clk(fcnt), .rst_n(rst_n), .gray(gray_p));
  pll_gray_cnt #(.NEG(1'b1)) u_cnt_n (.clk(fcnt), .rst_n(rst_n), .gray(gray_n));

  pll_sync u_tog (.clk(fcnt), .rst_n(rst_n), .d(ref_tog), .q(tog_s));

  assign seen = tog_s ^ tog_d;   // one reference edge seen this fcnt cycle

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
