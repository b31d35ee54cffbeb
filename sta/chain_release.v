module chain_release (in, out);
  input in;
  output out;
  wire n1, n2, n3, f1, f2, f3;

  sg13g2_a221oi_1 u1 (.A1(in), .A2(1'b1), .B1(1'b0), .B2(1'b1), .C1(1'b0), .Y(n1));
  sg13g2_mux2_1 u2 (.A0(1'b0), .A1(1'b1), .S(n1), .X(n2));
  sg13g2_nor3_2 u3 (.A(1'b0), .B(n2), .C(1'b0), .Y(n3));

  // fanout of four on n3
  sg13g2_inv_1 u4 (.A(n3), .Y(out));
  sg13g2_inv_1 u5 (.A(n3), .Y(f1));
  sg13g2_inv_1 u6 (.A(n3), .Y(f2));
  sg13g2_inv_1 u7 (.A(n3), .Y(f3));
endmodule
