// s4 hangs on x, but B at 0 holds its output high.
module small (a, z);
  input a;
  output z;
  wire x, v;

  sky130_fd_sc_hd__inv_1 s1 (.A(a), .Y(x));
  sky130_fd_sc_hd__inv_1 s2 (.A(x), .Y(z));
  sky130_fd_sc_hd__nand2_2 s4 (.A(x), .B(1'b0), .Y(v));
endmodule
