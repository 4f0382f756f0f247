// The chain ends at y, which no instance takes, and nothing drives z.
module small (a, z);
  input a;
  output z;
  wire x, y;

  sky130_fd_sc_hd__inv_1 s1 (.A(a), .Y(x));
  sky130_fd_sc_hd__inv_1 s2 (.A(x), .Y(y));
endmodule
