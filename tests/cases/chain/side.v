// s4 hangs on x and its output v goes nowhere.
module small (a, z);
  input a;
  output z;
  wire x, y, v;

  sky130_fd_sc_hd__inv_1 s1 (.A(a), .Y(x));
  sky130_fd_sc_hd__xnor2_1 s2 (.A(x), .B(1'b1), .Y(y));
  sky130_fd_sc_hd__nor3_1 s4 (.B(x), .A(1'b0), .C(1'b0), .Y(v));
  sky130_fd_sc_hd__inv_1 s3 (.A(y), .Y(z));
endmodule
