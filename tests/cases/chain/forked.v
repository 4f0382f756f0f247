// Net x reaches s2 and s3, and both go on.
module small (a, z);
  input a;
  output z;
  wire x, y, w;

  sky130_fd_sc_hd__inv_1 s1 (.A(a), .Y(x));
  sky130_fd_sc_hd__inv_1 s2 (.A(x), .Y(z));
  sky130_fd_sc_hd__inv_1 s3 (.A(x), .Y(y));
  sky130_fd_sc_hd__inv_1 s4 (.A(y), .Y(w));
endmodule
