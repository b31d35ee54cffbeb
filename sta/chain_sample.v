module chain_sample (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4;

  sg13g2_inv_1 u1 (.A(in), .Y(n1));
  sg13g2_nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
  sg13g2_a22oi_1 u3 (.A1(n2), .A2(1'b1), .B1(1'b1), .B2(1'b0), .Y(n3));
  sg13g2_xnor2_1 u4 (.A(n3), .B(1'b0), .Y(n4));
  sg13g2_buf_8 u5 (.A(n4), .X(out));
endmodule
