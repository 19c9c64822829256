module adder_rows #(
  parameter WIDTH = 4
) (
  input  wire             clk,
  input  wire             rst_n,
  input  wire [WIDTH-1:0] a,
  input  wire [WIDTH-1:0] b,
  input  wire             ci,
  output wire [WIDTH-1:0] aoi,
  output wire [WIDTH-1:0] oai,
  output wire             co
);

  // input registers
  wire [WIDTH-1:0] a_q, b_q;
  wire ci_q;

  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : in_reg
      sg13g2_dfrbp_1 a_reg (.CLK(clk), .RESET_B(rst_n), .D(a[i]), .Q(a_q[i]), .Q_N());
      sg13g2_dfrbp_1 b_reg (.CLK(clk), .RESET_B(rst_n), .D(b[i]), .Q(b_q[i]), .Q_N());
    end
  endgenerate

  sg13g2_dfrbp_1 ci_reg (.CLK(clk), .RESET_B(rst_n), .D(ci), .Q(ci_q), .Q_N());

  // row cells, one set for each bit
  wire [WIDTH:0] carry;
  wire [WIDTH-1:0] aoi_d, oai_d;

  assign carry[0] = ci_q;

  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : stage
      carry_direct_x1 carry_cell (.A(a_q[i]), .B(b_q[i]), .CI(carry[i]), .CO(carry[i+1]));
      aoi21_x1 aoi_cell (.A1(a_q[i]), .A2(b_q[i]), .B1(carry[i]), .Y(aoi_d[i]));
      oai21_x1 oai_cell (.A1(a_q[i]), .A2(b_q[i]), .B1(carry[i]), .Y(oai_d[i]));
    end
  endgenerate

  // output registers
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : out_reg
      sg13g2_dfrbp_1 aoi_reg (.CLK(clk), .RESET_B(rst_n), .D(aoi_d[i]), .Q(aoi[i]), .Q_N());
      sg13g2_dfrbp_1 oai_reg (.CLK(clk), .RESET_B(rst_n), .D(oai_d[i]), .Q(oai[i]), .Q_N());
    end
  endgenerate

  sg13g2_dfrbp_1 co_reg (.CLK(clk), .RESET_B(rst_n), .D(carry[WIDTH]), .Q(co), .Q_N());

endmodule
