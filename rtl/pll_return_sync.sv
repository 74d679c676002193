// pll_return_sync: the confirmed reference loss (lost_f, from the fcnt domain) into the ref domain.
// lost_f sets every stage asynchronously, since the ref domain has no clock while the reference is
// gone; once the monitor sees edges again and drops lost_f, the ones shift out and lost_r falls
// RETURN_SYNC ref edges later (the plan (architecture), Logic: "edges return (synchronised, 3 cycles)").
// The first ref edge after a loss therefore always finds lost_r high.
module pll_return_sync #(
  parameter int STAGES = pll_pkg::RETURN_SYNC
) (
  input  logic clk,      // ref
  input  logic rst_n,    // ref domain reset (enable low): no loss recorded (synchronous clear)
  input  logic lost_f,   // asynchronous set, from a flop of the fcnt domain
  output logic lost_r
);
  logic [STAGES-1:0] s;

  // one asynchronous input only (lost_f); the domain's reset clears the stages on the next ref edge
  always_ff @(posedge clk or posedge lost_f) begin
    if (lost_f)      s <= '1;
    else if (!rst_n) s <= '0;
    else             s <= {s[STAGES-2:0], 1'b0};
  end

  assign lost_r = s[STAGES-1];
endmodule
