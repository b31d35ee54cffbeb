module inverter_into_nand2 (in, out);
  input in;
  output out;
  wire open;

  sg13g2_inv_1 driver (.A(in), .Y(out));
  sg13g2_nand2_1 receiver (.A(out), .B(1'b1), .Y(open));
endmodule
