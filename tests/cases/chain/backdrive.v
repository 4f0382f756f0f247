// s3 drives the input port a.
module small (a, z);
  input a;
  output z;
  wire x;

  sky130_fd_sc_hd__inv_1 s1 (.A(a), .Y(x));
  sky130_fd_sc_hd__inv_1 s2 (.A(x), .Y(z));
  sky130_fd_sc_hd__inv_1 s3 (.A(x), .Y(a));
endmodule
