module two_cells (clk, a, d, rst, q, y);
  input clk;
  input a;
  input d;
  input rst;
  output q;
  output y;
  sg13g2_inv_1 u1 (
    .A(a),
    .Y(y)
  );
  sg13g2_dfrbpq_1 u2 (
    .CLK(clk),
    .D(d),
    .RESET_B(rst),
    .Q(q)
  );
endmodule
