module register_path (clk, din, dout);
  input clk;
  input din;
  output dout;
  wire q_launch, qn_launch, n1, n2, qn_capture;

  sg13g2_dfrbp_1 launch (.CLK(clk), .D(din), .RESET_B(1'b1), .Q(q_launch), .Q_N(qn_launch));
  sg13g2_inv_1 u1 (.A(q_launch), .Y(n1));
  sg13g2_nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
  sg13g2_dfrbp_1 capture (.CLK(clk), .D(n2), .RESET_B(1'b1), .Q(dout), .Q_N(qn_capture));
endmodule
