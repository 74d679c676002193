// Confirmed reference loss into the ref domain.
module pll_return_sync #(
  parameter int STAGES = pll_pkg::RETURN_SYNC
) (
  input  logic clk,      // ref
  input  logic rst_n,    // enable reset, synchronous
  input  logic lost_f,   // asynchronous set, fcnt flop
  output logic lost_r
);
  logic [STAGES-1:0] s;

  // lost_f the only asynchronous input
  always_ff @(posedge clk or posedge lost_f) begin
    if (lost_f)      s <= '1;
    else if (!rst_n) s <= '0;
    else             s <= {s[STAGES-2:0], 1'b0};
  end

  assign lost_r = s[STAGES-1];
endmodule
