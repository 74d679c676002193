// The cosim bench's top: pll_logic as one d_cosim instance, one input vector and one output vector.
// ngspice's vlnggen builds it; the d_cosim instance lists each vector's nodes MSB first (benches/cosim.py,
// LOGIC_IN and LOGIC_OUT, in this order). Neither vector may pass 31 bits: the shim that ngspice compiles
// in tests bit i with (1 << i) on an int, which reads another bit from bit 32 up (Failures).
module pll_cosim (
  input  wire [26:0] din,
  output wire [29:0] dout
);
  wire [15:0] rdata;
  wire        en, hold, frc, frcb, p2, p1, p0, div_rst, pfd_rst, arm, clr, lock, ref_lost;
  wire [3:0]  band;
  wire [5:0]  code;
  wire [1:0]  sel;
  wire        rsel = din[0];

  pll_logic u_logic (
    .ref_clk(din[26]), .fcnt(din[25]), .win(din[24]), .late(din[23]), .enable(din[22]), .standby(din[21]),
    .rst_n(din[20]), .reg_we(din[19]), .reg_addr(din[18:17]), .reg_wdata(din[16:1]), .reg_rdata(rdata),
    .en(en), .band(band), .code(code), .hold(hold), .frc(frc), .frcb(frcb), .sel(sel),
    .p2(p2), .p1(p1), .p0(p0), .div_rst(div_rst), .pfd_rst(pfd_rst), .arm(arm), .clr(clr),
    .lock(lock), .ref_lost(ref_lost)
  );

  // bench probes, not pins: the first cycle of each counting window (the calibration's start sample), and
  // six bits of the register read data (rsel low: bits 5:0, high: bits 13:8), which is how the bench reads
  // the code back; lock is the arm pin itself, ref_lost is not read
  wire       win_start = u_logic.u_cal.first;
  wire [5:0] rfield    = rsel ? rdata[13:8] : rdata[5:0];

  assign dout = {en, band, code, hold, frc, frcb, sel, p2, p1, p0, div_rst, pfd_rst, arm, clr, win_start, rfield};
endmodule
