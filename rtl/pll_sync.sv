// Multi-flop synchroniser of a level or a Gray count.
module pll_sync #(
  parameter int WIDTH = 1,
  parameter int STAGES = pll_pkg::SYNC_STAGES,   // settles within one period
  parameter logic [WIDTH-1:0] RST_VAL = '0      // held in reset
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,     // asynchronous to clk
  output logic [WIDTH-1:0] q
);
  logic [WIDTH-1:0] s [STAGES];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < STAGES; i++) s[i] <= RST_VAL;
    end else begin
      s[0] <= d;
      for (int i = 1; i < STAGES; i++) s[i] <= s[i-1];
    end
  end

  assign q = s[STAGES-1];
endmodule
