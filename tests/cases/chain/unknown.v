// The kit has inv_2 and inv_4 but no inv_3.
module small (a, z);
  input a;
  output z;
  wire x;

  sky130_fd_sc_hd__inv_1 s1 (.A(a), .Y(x));
  sky130_fd_sc_hd__inv_3 s2 (.A(x), .Y(z));
endmodule
