module inverter_into_inverter (in, out);
  input in;
  output out;
  wire open;

  sg13g2_inv_1 driver (.A(in), .Y(out));
  sg13g2_inv_1 receiver (.A(out), .Y(open));
endmodule
