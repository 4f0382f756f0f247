// Pin A of s2 is connected twice.
module small (a, z);
  input a;
  output z;
  wire x;

  sky130_fd_sc_hd__inv_1 s1 (.A(a), .Y(x));
  sky130_fd_sc_hd__nand2_2 s2 (.A(x), .A(1'b1), .Y(z));
endmodule
