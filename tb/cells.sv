// Behavioural models of the kit cells the RTL instantiates, for Verilator and Icarus on the RTL (the
// netlist run takes the kit's own models instead).
`timescale 1ns / 1ps

// Integrated clock gate (latch_posedge): GATE latched while CLK is low, GCLK = CLK and the latch.
module sky130_fd_sc_hd__dlclkp_1 (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);
  logic m0;
  always_latch begin
    if (!CLK) m0 = GATE;
  end
  assign GCLK = CLK & m0;
endmodule
