// The fcnt domain: two Gray counters and the reference-loss monitor.
module pll_fcnt_dom
  import pll_pkg::*;
(
  input  logic             fcnt,
  input  logic             enable,     // low resets the domain
  input  logic             ref_tog,    // toggles each ref edge
  output logic [CNT_W-1:0] gray_p,     // rising edges, Gray
  output logic [CNT_W-1:0] gray_n,     // falling edges, Gray
  output logic             lost_f      // confirmed loss, a flop
);
  logic rst_n;
  logic tog_s, tog_d, seen;
  logic [$clog2(LOSS_FCNT+1)-1:0] gap;

  pll_rst_sync u_rst (.clk(fcnt), .arst_n(enable), .rst_n(rst_n));

  // counters on both edges: ck / 4
  pll_gray_cnt #(.NEG(1'b0)) u_cnt_p (.clk(fcnt), .rst_n(rst_n), .gray(gray_p));
  pll_gray_cnt #(.NEG(1'b1)) u_cnt_n (.clk(fcnt), .rst_n(rst_n), .gray(gray_n));

  // loss monitor
  pll_sync u_tog (.clk(fcnt), .rst_n(rst_n), .d(ref_tog), .q(tog_s));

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
