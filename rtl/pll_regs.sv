// pll_regs: the register block, a synchronous write/read port in the ref domain.
//   addr 0 CTRL   rw  [2:0] MSEL = M - 8 (p2 p1 p0; reset 2: M = 10), [3] BAND_OVR (every calibration
//                     trims the BAND register's band, no search), [4] PUMP_OVR (the pump takes the PUMP
//                     register's code). Any write of CTRL is a write of M: search and trim restart.
//   addr 1 BAND   rw  [3:0] band to trim; a write restarts the trim on it (no search, no band step).
//                 r   [7:4] band in use
//   addr 2 PUMP   rw  [5:0] pump code override (used while PUMP_OVR).
//                 r   [13:8] trimmed code (read-back)
//   addr 3 STATUS r   [0] locked, [1] ref_lost, [2] cal_done, [3] codes_valid, [4] sticky loss of lock,
//                     [5] target out of reach, [11:8] sequencer state;  w  [4] write 1 to clear the sticky bit
// Read data is registered: rdata holds the register at the address presented at the previous edge.
// Writes while a reference loss is seen (lost_r) are not taken. The register block has its own reset
// (rst_n, power-on), so M and the overrides survive enable low.
module pll_regs (
  input  logic        clk,           // ref
  input  logic        rst_n,         // power-on reset, asynchronous, active low
  input  logic        we,
  input  logic [1:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,
  input  logic        lost_r,
  input  logic        lock,
  input  logic        cal_done_st,
  input  logic        codes_valid,
  input  logic        sticky_lol,
  input  logic        no_reach,
  input  logic [3:0]  state,
  input  logic [3:0]  band_now,
  input  logic [5:0]  code_trim,
  output logic [2:0]  msel,
  output logic        band_ovr,
  output logic        pump_ovr,
  output logic [3:0]  band_reg,
  output logic [5:0]  pump_reg,
  output logic        wr_m,          // one cycle, with the write's edge
  output logic        wr_band,
  output logic        sticky_clr
);
  localparam logic [1:0] A_CTRL = 2'd0, A_BAND = 2'd1, A_PUMP = 2'd2, A_STATUS = 2'd3;

  logic take;
  assign take       = we && !lost_r;
  assign wr_m       = take && (addr == A_CTRL);
  assign wr_band    = take && (addr == A_BAND);
  assign sticky_clr = take && (addr == A_STATUS) && wdata[4];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      msel     <= 3'd2;
      band_ovr <= 1'b0;
      pump_ovr <= 1'b0;
      band_reg <= 4'd0;
      pump_reg <= 6'd0;
    end else begin
      if (wr_m) begin
        msel     <= wdata[2:0];
        band_ovr <= wdata[3];
        pump_ovr <= wdata[4];
      end
      if (wr_band) band_reg <= wdata[3:0];
      if (take && addr == A_PUMP) pump_reg <= wdata[5:0];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= '0;
    else begin
      case (addr)
        A_CTRL:  rdata <= {11'b0, pump_ovr, band_ovr, msel};
        A_BAND:  rdata <= {8'b0, band_now, band_reg};
        A_PUMP:  rdata <= {2'b0, code_trim, 2'b0, pump_reg};
        default: rdata <= {4'b0, state, 2'b0, no_reach, sticky_lol, codes_valid, cal_done_st, lost_r, lock};
      endcase
    end
  end
endmodule
