// Register block on the ref clock.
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

  // write strobes, none during a loss
  logic take;
  assign take       = we && !lost_r;
  assign wr_m       = take && (addr == A_CTRL);
  assign wr_band    = take && (addr == A_BAND);
  assign sticky_clr = take && (addr == A_STATUS) && wdata[4];

  // registers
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

  // read data, registered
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
