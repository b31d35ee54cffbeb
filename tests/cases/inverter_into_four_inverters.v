module inverter_into_four_inverters (in, out);
  input in;
  output out;
  wire fanout, open1, open2, open3;

  sg13g2_inv_1 driver (.A(in), .Y(fanout));
  sg13g2_inv_1 last (.A(fanout), .Y(out));
  sg13g2_inv_1 open_1 (.A(fanout), .Y(open1));
  sg13g2_inv_1 open_2 (.A(fanout), .Y(open2));
  sg13g2_inv_1 open_3 (.A(fanout), .Y(open3));
endmodule
