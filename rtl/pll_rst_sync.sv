// Reset synchroniser: asynchronous assertion, synchronous release.
module pll_rst_sync #(
  parameter int STAGES = pll_pkg::SYNC_STAGES
) (
  input  logic clk,
  input  logic arst_n,   // asynchronous, active low
  output logic rst_n
);
  logic [STAGES-1:0] s;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) s <= '0;
    else         s <= {s[STAGES-2:0], 1'b1};
  end

  assign rst_n = s[STAGES-1];
endmodule
