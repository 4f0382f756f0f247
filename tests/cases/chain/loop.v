// s2 and s3 close a loop through y and x.
module small (a, z);
  input a;
  output z;
  wire x, y;

  sky130_fd_sc_hd__nand2_2 s1 (.A(a), .B(1'b1), .Y(x));
  sky130_fd_sc_hd__inv_1 s2 (.A(x), .Y(y));
  sky130_fd_sc_hd__inv_1 s3 (.A(y), .Y(x));
  sky130_fd_sc_hd__inv_1 s4 (.A(y), .Y(z));
endmodule
