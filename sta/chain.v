// Six ring stages in a row, each side input tied to its non-controlling value.
module chain (in, out);
  input in;
  output out;

  wire n1, n2, n3, n4, n5;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand2_2 u2 (.A(n1), .B(1'b1), .Y(n2));
  sky130_fd_sc_hd__nor3_1 u3 (.A(n2), .B(1'b0), .C(1'b0), .Y(n3));
  sky130_fd_sc_hd__a21oi_2 u4 (.A1(n3), .A2(1'b1), .B1(1'b0), .Y(n4));
  sky130_fd_sc_hd__xnor2_1 u5 (.A(n4), .B(1'b0), .Y(n5));
  sky130_fd_sc_hd__clkinv_8 u6 (.A(n5), .Y(out));
endmodule
