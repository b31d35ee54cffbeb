module inverter_nor3_into_four_inverters (in, out);
  input in;
  output out;
  wire middle, fanout, open1, open2, open3;

  sg13g2_inv_1 first (.A(in), .Y(middle));
  sg13g2_nor3_2 driver (.A(1'b0), .B(middle), .C(1'b0), .Y(fanout));
  sg13g2_inv_1 last (.A(fanout), .Y(out));
  sg13g2_inv_1 open_1 (.A(fanout), .Y(open1));
  sg13g2_inv_1 open_2 (.A(fanout), .Y(open2));
  sg13g2_inv_1 open_3 (.A(fanout), .Y(open3));
endmodule
