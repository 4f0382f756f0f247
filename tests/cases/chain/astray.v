// s3 takes a net that no stage drives, so it does not continue the chain.
module small (a, z);
  input a;
  output z;
  wire x, w, v;

  sky130_fd_sc_hd__inv_1 s1 (.A(a), .Y(x));
  sky130_fd_sc_hd__inv_1 s2 (.A(x), .Y(z));
  sky130_fd_sc_hd__inv_1 s3 (.A(w), .Y(v));
endmodule
