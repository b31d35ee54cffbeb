module nand2_into_inverter (in, out);
  input in;
  output out;
  wire open;

  sg13g2_nand2_1 driver (.A(in), .B(1'b1), .Y(out));
  sg13g2_inv_1 receiver (.A(out), .Y(open));
endmodule
