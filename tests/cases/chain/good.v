// Three stages, the nets out of file order.
module small (a, z);
  input a;
  output z;

  wire x, y;

  sky130_fd_sc_hd__nand2_2 s2 (.B(1'b1), .A(x), .Y(y));
  sky130_fd_sc_hd__inv_1 s1 (.A(a), .Y(x));
  sky130_fd_sc_hd__nor3_1 s3 (.A(y), .B(1'b0), .C(1'b0), .Y(z));  // last
endmodule
