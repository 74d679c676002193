// pll_gray_cnt: a free-running Gray counter on one edge of clk (NEG = 1: the falling edge). The
// registered Gray output changes one bit an edge, so the ref domain can sample it through a plain
// synchroniser and read either the old or the new count, never a mix.
module pll_gray_cnt #(
  parameter int WIDTH = pll_pkg::CNT_W,
  parameter bit NEG = 1'b0
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);
  logic [WIDTH-1:0] bin, bin_nx;

  assign bin_nx = bin + 1'b1;

  generate
    if (NEG) begin : g_neg
      always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
          bin  <= '0;
          gray <= '0;
        end else begin
          bin  <= bin_nx;
          gray <= bin_nx ^ (bin_nx >> 1);
        end
      end
    end else begin : g_pos
      always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
          bin  <= '0;
          gray <= '0;
        end else begin
          bin  <= bin_nx;
          gray <= bin_nx ^ (bin_nx >> 1);
        end
      end
    end
  endgenerate
endmodule
