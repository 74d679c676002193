// Gray counter on one edge of clk (pll_fcnt_dom gates its clock outside calibration: it holds its count).
module pll_gray_cnt #(
  parameter int WIDTH = pll_pkg::CNT_W,
  parameter bit NEG = 1'b0          // 1: falling edge
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray     // registered: one bit an edge
);
  logic [WIDTH-1:0] bin;            // binary count
  logic [WIDTH-1:0] all1;           // bit i: the bits of bin below i all 1, registered a count ahead
  logic [WIDTH-1:0] all1_nx, tg;

  // No carry chain between the flops (Design review, G2: one fcnt period at the ring's top). Bit i of bin
  // toggles when the bits below it are all 1; that condition is registered with the count, computed from
  // the present count for the next (bin + 1 has bits i-1..0 all 1 when bin has bit 0 low and bits i-1..1
  // high). So an edge's only logic is the enable of each flop; the AND tree has the whole period.
  assign all1_nx[0] = 1'b1;
  assign all1_nx[1] = ~bin[0];
  for (genvar i = 2; i < WIDTH; i++) begin : g_all1
    assign all1_nx[i] = ~bin[0] & (&bin[i-1:1]);
  end
  // Gray bit i (bin[i] ^ bin[i+1]) toggles when bit i does and bit i+1 does not: bit i low
  for (genvar i = 0; i < WIDTH - 1; i++) begin : g_tg
    assign tg[i] = all1[i] & ~bin[i];
  end
  assign tg[WIDTH-1] = all1[WIDTH-1];

  // one counter, on either edge
  generate
    if (NEG) begin : g_neg
      always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
          bin  <= '0;
          gray <= '0;
          all1 <= WIDTH'(1);               // count 0: only bit 0 toggles
        end else begin
          all1 <= all1_nx;
          for (int i = 0; i < WIDTH; i++) begin
            if (all1[i]) bin[i] <= ~bin[i];
            if (tg[i])   gray[i] <= ~gray[i];
          end
        end
      end
    end else begin : g_pos
      always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
          bin  <= '0;
          gray <= '0;
          all1 <= WIDTH'(1);
        end else begin
          all1 <= all1_nx;
          for (int i = 0; i < WIDTH; i++) begin
            if (all1[i]) bin[i] <= ~bin[i];
            if (tg[i])   gray[i] <= ~gray[i];
          end
        end
      end
    end
  endgenerate
endmodule
