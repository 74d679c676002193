// Free-running Gray counter on one edge of clk.
module pll_gray_cnt #(
  parameter int WIDTH = pll_pkg::CNT_W,
  parameter bit NEG = 1'b0          // 1: falling edge
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray     // registered: one bit an edge
);
  logic [WIDTH-1:0] bin, bin_nx;

  assign bin_nx = bin + 1'b1;

  // one counter, on either edge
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
