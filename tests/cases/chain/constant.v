// s2 has its output on a constant and its inputs on two nets.
module small (a, z);
  input a;
  output z;
  wire x;

  sky130_fd_sc_hd__inv_1 s1 (.A(a), .Y(x));
  sky130_fd_sc_hd__nand2_2 s2 (.A(x), .B(z), .Y(1'b0));
endmodule
