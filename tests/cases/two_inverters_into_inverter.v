module two_inverters_into_inverter (in, out);
  input in;
  output out;
  wire middle, open;

  sg13g2_inv_1 first (.A(in), .Y(middle));
  sg13g2_inv_1 second (.A(middle), .Y(out));
  sg13g2_inv_1 receiver (.A(out), .Y(open));
endmodule
