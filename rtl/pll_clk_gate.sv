// Standby clock gate: the ref domain's clock stops in standby; one flop on the free clock sees the exit.
module pll_clk_gate (
  input  logic       ref_clk,     // free-running reference
  input  logic       rst_n,       // enable, synchronised release
  input  logic       standby,     // pin, asynchronous
  input  logic       stby_st,     // the sequencer is in STBY
  input  logic       reg_we,      // register port: a write, or a new read address, wakes the clock
  input  logic [1:0] reg_addr,
  output logic       gclk,        // the gated ref clock: every other ref-domain flop
  output logic       standby_s    // standby after two flops (the first free-running, the second gated)
);
  logic s1, s2, idle, idle_q, cg_en;
  logic [1:0] addr_q;

  // first synchroniser stage: the only flop on the free clock in standby. It samples on the falling edge:
  // half a period (10 ns) to settle before the second stage and the gate's latch take it at the rising
  // edge; it changes while the latch is open and gclk is low, so no gated flop takes a value it set at the
  // same edge, whatever the clock tree's delay (the netlist bench simulates without delays)
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) s1 <= 1'b0;
    else        s1 <= standby;
  end

  // quiet: in STBY, standby still seen by both stages, no write, the read address unchanged
  assign idle  = stby_st && s1 && s2 && !reg_we && (reg_addr == addr_q);
  // stop after two quiet cycles, so the last edge registers the STBY state (read data, M pins)
  assign cg_en = !(idle && idle_q);

  // second stage and the gate's own state, on the gated clock
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      s2     <= 1'b0;
      idle_q <= 1'b0;
      addr_q <= 2'd0;
    end else begin
      s2     <= s1;
      idle_q <= idle;
      addr_q <= reg_addr;
    end
  end
  assign standby_s = s2;

  // the kit's integrated clock gate: its latch holds cg_en while ref_clk is high, so gclk has no glitch
  sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(ref_clk), .GATE(cg_en), .GCLK(gclk));
endmodule
